# Loop probe operating point at ff_cold with the VBG filter

## Symptom
In the CI run of commit d2e398b the loop bench's probe (the whole IP started from `.ic` on its
rails, bias nodes, VCTRL and the state nodes) failed its operating point at ff_cold from every
start VCTRL that it tried, with "trouble with node vbg".

## Cause
The run folder's probe deck was rerun by hand at ff_cold, only as far as its operating point:

| Cells | `.ic` of VBN, VBP | VBGF held | Operating point |
|---|---|---|---|
| those of the commit | its own | no | fails |
| those of the commit | its own | yes | fails |
| earlier bias and pump, new ldo | the earlier pump's | no | fails |
| earlier bias and pump, new ldo | the earlier pump's | yes | converges |
| earlier bias, pump and ldo | the earlier pump's | no | converges |

With the filter, VBGF hangs on R3 (4.7 Mohm) and the off switches, and the operating point under the
many held nodes does not find it unless it is held too.

## Fix
The loop bench holds VBGF at the start too, from the static point. It now holds every node of the
IP (doc/failures/loop-uic-start.md).
The pump of that commit, which failed even with VBGF held, was taken back
(doc/failures/pump-code-linearity.md, Attempt).
