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
Not made in this release. The UP steering switch and the source stack must keep their
headroom at 63 units, or the legal code range must end where the per-unit current is still within
a few percent of code 8. The model bench stores the per-unit curves of all three codes in
params.json (pump.by_code), and the plant takes the current at the trimmed code by linear
interpolation in the code between them, so the model's loop gain follows the loss. The trim sets
codes 21 to 27 at every corner and ratio (doc/model.md), where the per-unit current is within 5%
of code 24's, and the spread is printed as model_iu_spread_pct.
