# Logic: reference watchdog raised in lock with jitter on DIV

## Symptom
The first version of the reference watchdog counted DIV edges while a toggle of the rising REF edge,
sampled by DIV through two flip-flops, had not changed. With it the logic bench's jitter case
(N = 8, 1.5 ps rms on the DIV edges) failed with "lock rises (no LOCK)", and every other case
passed (`python3 tb/run.py`, working tree over commit d9c410a, model).

## Cause
The case was rerun alone in a copy of the tree with the same RTL and a `$display` of the count, the
three sampled toggle bits, the synchronised cp_en and the flag on every DIV edge once the count
reached 3. In LOOP the DIV edges came within a few picoseconds of the rising REF edges (at 2847.999,
2851.997, 2856.001 and 2860.003 ns). A DIV edge just before a REF edge samples the toggle's old
value and one just after samples the new one, so a run of early and late edges in turn sees the same
value each time. The count reached the LOOP limit of 6 at 2.860 us, the flag rose, the sequence
restarted, and it happened again at 4.86 us, so LOCK never held. The cases without jitter on DIV
did not show it.

## Fix
A second toggle on the falling REF edge is sampled the same way, and a change of either resets the
count (rtl/ctrl.sv, ref_seen). In lock the falling edge is half a REF period from every DIV edge, so
its toggle changes cleanly on each DIV edge whatever the phase. The jitter case and the whole
bench then passed (commit ce52a75).
