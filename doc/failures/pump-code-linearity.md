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
The source stack, the switches, the reference diodes and the replica were resized together so
that the UP source keeps its headroom at 63 units at the largest unit current (ss devices, 125 C,
rscale = 0.8). The reference had a share of the loss too. With a 24-fin NMOS diode, VBN rose to
0.46 V at code 63, and the binary copies and the copy into the 32-fin PMOS diode left saturation
(diode current 0.94 and 0.82 of code × I_u/4 at that crossing).

| Device | Before (fins) | After (fins) | Reason |
|---|---|---|---|
| MDNA, MDNB (bias, VBN diode) | 24 | 48 | lower VBN, copies stay saturated |
| MCNA, MCNB (bias, copy to VBP diode) | 24 | 48 | follows the VBN diode |
| MDPA, MDPB (bias, VBP diode) | 32 | 96 | lower overdrive, leaves MCNA headroom |
| MPSA, MPSB (UP source) | 128 | 384 | four times the VBP diode |
| MNSA, MNSB (DN sink) | 136 | 248 | 5.2 times the VBN diode, trimmed by the replica |
| MPU, MPD (UP switches) | 16 | 64 | switch drop at 63 units |
| MNU, MND (DN switches) | 16 | 48 | switch drop at 63 units |
| RPSA, RPSB / RNSA, RNSB (replica source and sink) | 32 / 34 | 96 / 62 | a quarter of the source and sink |
| RPU / RNU (replica switches) | 4 / 4 | 16 / 12 | a quarter of MPU and MNU |
| MNI / RNI (midpoint feeds) | 32 / 8 | 24 / 6 | limit the feed at the rails |
| ATNA, ATNB, BTNA, BTNB / ATPA, ATPB, BTPA, BTPB (amplifier tails) | 4 / 5 | 8 / 15 | same tail currents with the wider diodes |

The switches on VCTRL, the sink and MNI were not made wider because, with VCTRL held at VSS and
DN on, the pump then drives current into VCTRL. With 96-fin and 64-fin switches, a 272-fin sink and
a 64-fin MNI it reached 3.8% of the code-8 current at ff_hot and 5.5% at ss_hot, above the 2% the
model bench allows. With the sizes above it is 1.8% at ff_hot, 1.0% at ss_hot and 0.8% at
rscale = 0.8, cscale = 0.9 (hand deck below). The ff_hot figure has little margin.

A larger MNI also over-trims the sink at code 8 near VCTRL = 0.50 V, which lowers DN there, so MNI
went down to 24 fins.

Current per unit of code at VCTRL = 0.325 V as a share of I_u, UP side, from a hand deck that
sweeps VCTRL from 0 V to VDD with UP or DN on at codes 8, 24, 47 and 63 (bias and cp netlists,
schematic, as in the model bench's pump sweep). The last column is the lowest code-47 UP or DN
share over VCTRL = 0.20 to 0.45 V.

| Corner | code 8 before | code 47 before | code 63 before | code 8 after | code 47 after | code 63 after | code 47 lowest, after |
|---|---|---|---|---|---|---|---|
| tt | 1.03 | 0.86 | 0.75 | 1.06 | 1.00 | 0.98 | 0.98 |
| ss_hot | 1.07 | 0.62 | 0.50 | 1.12 | 0.98 | 0.94 | 0.90 |
| ss_cold | 1.00 | 0.76 | 0.63 | 1.02 | 0.97 | 0.95 | 0.95 |
| ff_hot | 1.16 | 0.94 | 0.86 | 1.21 | 1.04 | 1.02 | 1.02 |
| ff_cold | 1.03 | 0.96 | 0.93 | 1.06 | 1.01 | 1.00 | 1.00 |
| ss_hot, rscale = 0.8, cscale = 0.9 | 1.05 | 0.52 | 0.41 | 1.11 | 0.95 | 0.89 | 0.85 |

model_iu_spread_pct, from `signoff sim signoff/aucqua.toml model --corner ss_hot` and the same
command with `--at rscale=0.8 --at cscale=0.9` (schematic), is now 33.1 at ss_hot and 47.6 at the
crossing, against 93.1 and 111.5 before. Most of what is left is code 8, which runs 2 to 21% above
I_u because its binary copies see the largest drain voltage at the low VBN of a small code, and
the DN side at code 8 near VCTRL = 0.50 V.

The legal code range stays 8 to 63. The model still takes the current at the trimmed code by
interpolation between codes 8, 24 and 63 (pump.by_code), so the remaining loss is followed.
