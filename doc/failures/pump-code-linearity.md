# Pump: current per unit of code falls at high codes

## Symptom
The model bench sweeps VCTRL with UP or DN held on at ICP codes 8, 24 and 63. At tt the current
per unit of code at VCTRL = 0.325 V is 6.15 uA at code 8, 5.83 uA at code 24 and 4.51 uA at code
63 (UP, and DN within 1% of it). The block target is Icp = code x I_u, within a few percent. The
largest difference of the per-unit UP or DN current between codes 8 and 63 over VCTRL 0.15 to
0.50 V, as a share of their mean, is printed as model_iu_spread_pct
(`signoff sim signoff/aucqua.toml model --corner NAME`, schematic):

| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| model_iu_spread_pct | 57.6 | 93.1 | 65.1 | 63.1 | 33.2 |

At ss_hot the UP current per unit at 0.325 V is 5.66 uA at code 8 and 2.96 uA at code 63. The
calibration sets ICP anywhere from 8 to 63 on the assumption that Icp follows the code, so a high
code gives less loop gain than the trim expects.

## Cause
An operating point of bias and cp at tt with VCTRL held at 0.325 V and UP on, with the nodes
around the UP source saved, shows where the current is lost:

| Code | VBP diode current | UP current | UP over four times the diode | PS node |
|---|---|---|---|---|
| 8 | 12.2 uA | 49.2 uA | 1.00 | 0.387 V |
| 63 | 90.4 uA | 284 uA | 0.79 | 0.568 V |

The binary copies in the bias deliver 96 to 98% of code x I_u/4 into the VBN and VBP diodes at
code 63, so the reference follows the code. The pump source (two stacked 128-fin devices, four
times the VBP diode) does not. At 284 uA its steering switch NMPU (16 fins) drops 0.24 V, which
leaves only 0.13 V across the source stack, and the stack leaves saturation. The DN sink has
headroom to spare (NS at 0.165 V), but the replica loop trims it to the UP current, so DN follows
the loss (the NMNI feed takes 373 uA from the sink stack at code 63).

## Fix
The pump currents are now trimmed at the operating VCTRL (commit f4b4a00, doc/pump.md). The UP
source is oversized and bled down by a loop that holds a quarter-scale reference branch at VCTRL
with a copy of the bias diode's current, and DN follows UP through the replica loop. The bias
copies are steered into a dump diode while idle, so that their switches do not leak into VBN. The
pump bench prints the per-unit spread of codes 8 and 63 over VCTRL 0.20 to 0.45 V as
iu_spread_pct, with a limit of 5% (`signoff sim signoff/aucqua.toml pump --corner NAME`,
schematic):

| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot, rscale 0.8, cscale 0.9 |
|---|---|---|---|---|---|---|
| iu_spread_pct | 1.98 | 2.81 | 1.62 | 2.86 | 1.57 | 2.93 |

The model bench's model_iu_spread_pct covers 0.15 to 0.50 V and reads 8.5 at the crossing, because
the UP source at code 63 runs out of headroom above 0.45 V (7.59 uA per unit at 0.50 V against
8.27 uA at code 8).

## Attempt
The source stack, the switches, the reference diodes and the replica were resized together so
that the UP source keeps its headroom at 63 units at the largest unit current (ss devices, 125 C,
rscale = 0.8): bias diodes MDNA/MDNB and copies MCNA/MCNB from 24 to 48 fins, MDPA/MDPB from 32 to
96, the UP source from 128 to 384, the DN sink from 136 to 248, the UP and DN switches from 16 to 64
and 48, the replica a quarter of each, MNI and RNI down to 24 and 6, and the amplifier tails
doubled and tripled. Code 47 then gave 0.95 to 1.04 of 47 units on UP at every corner and at the
crossing, the pump bench met every row at all five corners (spur -55.8 to -68.2 dBc, mismatch at
most 0.69%), and the model bench at the crossing had no failed case (`signoff sim
signoff/aucqua.toml pump --corner NAME` and `... model --corner ss_hot --at rscale=0.8 --at
cscale=0.9` on a clone of f690144 with the change).

In the CI run of the change (commit d2e398b) the loop bench lost its operating points. At ss_cold
its static point (bias, regulator, detector, pump and filter, `op`) stopped with "trouble with node
vbg", and the same deck rerun by hand with the earlier bias and pump cells converged. At ff_cold the
probe's operating point failed at every start VCTRL, and by hand it still failed with VBGF held,
where the earlier cells then converged. The model bench's detector deck met a singular matrix at
ff_hot (doc/failures/model-pfd-singular.md). The resize was taken back in commit 28129a0, so the
loss at high codes stands as described above and the crossing's case stays listed. A resize must
come with operating points for the loop bench that do not rest on the wider bias cell's DC solution,
for example a power-up from zero as the model's preset deck now does.

Two later resizes left the bias cell alone and changed only the steering switches and the
replica's switches with them, on clones of commit ce0f9fa (doc/failures/crossing-bandwidth-low-r.md,
runs A and B). With MPU and MPD at 32 fins and RPU at 8, code 47 gave 0.71 of 47 units on UP and DN
at the crossing (ss devices, 125 C, rscale = 0.8), but the pump bench at ss_hot stopped in its
operating point deck on a singular matrix during gmin stepping. With MPU and MPD at 64 fins, RPU at
16, MNU and MND at 32 and RNU at 8, code 47 gave 0.81 on UP and 0.83 on DN, the pump bench met every row at all five corners, and the
loop bench's static point converged at ss_cold and ff_cold. The probe's operating point at ff_cold
failed at every start VCTRL, as it did with the full resize, so neither change was taken. Above
about 0.8 of the code the source stack itself runs out of headroom at 0.665 V, so the switches
alone cannot restore the full code at that crossing.
