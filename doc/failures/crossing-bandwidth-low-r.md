# Bandwidth at ss_hot with R and C at their low ends

## Symptom
At the crossing of ss devices at 125 C and VDD = 0.665 V with R and C at their low ends
(`signoff sim signoff/aucqua.toml model --corner ss_hot --at rscale=0.8 --at cscale=0.9`, model fed
by schematic blocks, commit 9b1156a), model_cases is 11 against a limit of 0. The three cold starts
lock in 2.73 to 2.98 us with code 47 at every ratio, and give 12.17, 12.02 and 12.63 MHz with 58.3
to 58.8 degrees of margin, just inside row 3. Three targets of the band-step sweep lock at 10.97 to
11.56 MHz, and every point of the window sweep lies under its 13 MHz floor (12.63 MHz in band 24
and 9.96 MHz in band 23). At ss_hot itself the same cases give 15.4 to 16.2 MHz with codes of 25 to
27 (CI run of 4d3c478).

## Cause
Three effects add up at this crossing.

The ring's gain halves. Each stage's pull-down is the always-on resistor R1 (200 ohm × rscale)
beside the VCTRL footer. At 160 ohm with slow, hot devices R1 carries a larger share of the stage
current, and the share that VCTRL controls shrinks. The model bench's curves give a local Kvco of
0.86, 0.98 and 1.14 GHz/V at the three lock points, against 1.51, 1.73 and 1.95 GHz/V at ss_hot.
The pump bench at the same crossing reads 0.93 GHz/V for band 16 and 1.06 GHz/V for band 21 at
VCTRL = 0.325 V.

The trim answers with code 47, because the count difference between VPRE_LO and VPRE_HI falls to
23, 27 and 31 counts against 42, 50 and 54 at ss_hot. The unit current follows the resistor as
designed (IBL is 7.81 uA here and 5.20 uA at ss_hot, and its product with the filter resistor is
36.9 mV against 36.8 mV).

The pump does not deliver that code. The model bench's pump deck was rerun as an operating point
with UP on at VCTRL = 0.325 V and the nodes VBN, VBP, the weight outputs, PS, NS and VNX printed,
here and at ss_hot with the netlist of the CI run of 4d3c478:

| Code | UP current, this crossing | share of code × I_u | UP current, ss_hot | share of code × I_u |
|---|---|---|---|---|
| 24 | 152 uA | 0.81 | 117 uA | 0.94 |
| 47 | 192 uA | 0.52 | 170 uA | 0.70 |

At code 47 PS sits at 0.560 V, so the UP switch NMPU (16 fins) drops 0.235 V and leaves 0.105 V
across the source stack, which is in triode. This is the loss of
doc/failures/pump-code-linearity.md, made worse here by a 50% larger unit current at the low
supply. The replica loop trims DN to the same current, and the pump bench's UP to DN mismatch over
0.15 to 0.50 V reaches 9.0% at this crossing.

The model takes the current at code 47 by linear interpolation between its curves at codes 24 and
63, which gives 4.5 uA per code at 0.325 V against the 4.1 uA of the operating point. Its
bandwidths at this crossing are therefore about 10% high, and the three cold starts would sit near
11 MHz (estimate, not run).

## Attempts
One operating point, with NMPU doubled to 32 fins and nothing else changed, raised UP at code 47 to
259 uA (0.71 of code × I_u) and at code 24 to 173 uA (0.93). DN did not move, because the replica's
RPU (4 fins) was not scaled with it. The mend needs NMPU, the dump switch NMPD and RPU scaled
together, and then the pump bench at every corner for the spur and the enable step, so it was not
made here.

A full resize of the pump and its bias diodes then removed the eleven failed cases at this crossing
(bandwidth 18.72, 19.31 and 19.21 MHz), but it broke the loop bench's operating points at ss_cold
and ff_cold in CI and was taken back (doc/failures/pump-code-linearity.md, Attempt).

## Fix
Not made. The pump's steering switches must keep the source stacks in saturation up to the code
that the trim can ask for at the low-gain end of the ring (47 here, with 1.5 times the unit current
of ss_hot), or the ring's VCTRL share must not fall with R1 at the slow hot corner. The case is listed
in signoff/pending (crossing-ss-hot-low-rc).
