# Duty-cycle adjuster: the mean of OUT lay 0.5 to 1.5% under its duty at mid-rail

## Symptom
The detector's RC filters settle to the mean of OUT, so the calibration nulls OUT's mean over VDD,
not its duty at mid-rail. With the first lvlup_dcc (M5 of 12 fins rising, M11 of 48 fins falling
straight onto OUT) the two differed by 0.54 to 1.47% of duty. One buffer without mismatch, driven
by 0.55 V clocks at 2.0 GHz with 25 ps edges through 200 ohm into 20 fF (hand decks on the netlist
of 5d2fb3b, whole cycles, schematic):

| Corner | Code 0, duty / mean (%) | Code 32 | Code 63 |
|---|---|---|---|
| tt | 53.53 / 52.41 | 51.13 / 50.26 | 48.35 / 47.60 |
| ss_hot | 53.04 / 51.57 | 50.05 / 48.82 (code 36) | 47.28 / 46.14 |
| ss_cold | 53.72 / 52.36 | 50.94 / 49.94 | 47.97 / 47.15 |
| ff_hot | 53.11 / 52.17 | 51.17 / 50.40 | 48.71 / 48.02 |
| ff_cold | 53.62 / 52.69 | 51.49 / 50.83 | 49.00 / 48.46 |

## Cause
OUT rose through the 12-fin M5 into 20 fF and the 48-fin drain of M11, taking about 60 ps from 10 to
90% at ss_hot with a long approach to VDD, while M11 pulled it down in about 25 ps. The missing area
of the slow rise above mid-rail pulls the mean down. The fall also changed shape with the code: at
low codes G rises slowly through the varactors, so M11 turns on gradually, and AB turns M5 off
first, so OUT sags on the 4-fin M6 before the fall. The term therefore moved by 0.3 to 0.4% over
the code at every corner, which no fixed rise can cancel.

## Attempts
Each on the same one-buffer deck at ss_hot, difference of mean and duty at codes 0 and 63 (%):

| Change | Code 0 | Code 63 | Code-63 duty (%) |
|---|---|---|---|
| M5 at 24 fins | -0.85 | -0.59 | 50.07 |
| pull-up of two 40-fin PMOS in series, the second on G (a NOR with M11), M11 at 48 fins | -0.95 | -0.78 | 50.27 |
| the same NOR with M11 at 16 fins | -0.81 | -0.42 | 52.27 |
| the same NOR with M6 and M11 both at 24 fins | -0.64 | -0.69 | 50.55 |

A stronger pull-up halves the term at best and lifts the code-63 duty above 50%, so the range is
lost. A NOR on OUT itself still has the tail of a PMOS output rising against the fast NMOS fall.

## Fix
OUT is driven by an inverter (M39 and M40, 36 and 28 fins) whose input comes through a second
inverter (M37 and M38) from a NOR of AB and G (M5 and M36 in series, 16 fins each, M11 of 20 fins
on G, and a 1-fin M6 on AB that only holds the node). Both edges of OUT are then made by the same
balanced stage from a sharp input, whatever the code, and G alone sets the fall. The first inverter
has a 36-fin pull-up, which passes the trimmed fall quickly, and an 8-fin pull-down, which
delays the rise by a few picoseconds so that code 63 still reaches under 50%. M7 and M9 (32 and 64
fins) drive G harder, since G no longer carries M11's 48 fins. With the sizes as committed (after the
change below), the difference of mean and duty is -0.031 to +0.025% at every corner on the
one-buffer deck, and the divider bench's edge_shape_pct over 20 mismatch seeds at the calibrated
codes is 0.013 to 0.041% at tt, ss_hot, ss_cold and ff_cold (doc/dcc.md).

## The rise waited for G at code 0
The first divider run of the new stage at ss_hot stopped at seed 5: CKIB had a rising-edge interval
of 0.70 periods in the code-0 quadrature run. Its saved waveform showed the rise of the first cycle
inside the window 150 ps late, after which the output ran normally. The one-buffer deck at ss_hot
showed the same cause in steady state: OUT rose 52.9 ps after IN at code 0 and 47.3 ps at code 63.
M36 is in the pull-up, so the rise waits for G to fall, and at code 0 G empties all six varactors
through the 4-fin M10, which OBD (from a 2-fin inverter into M9's 64 fins) turns on late. The rise
therefore moved with the code, and after the uic start the first cycles took longer than the
bench's 0.5 ns of settling. With the last OBD inverter (M16, M17) and M10 at 8 fins, the rise lies
within 0.3 ps of 47.0 ps from code 0 to 63 at ss_hot and within 0.5 ps at every corner, and the
edge-shape figures did not move.

## A code window without a whole pulse
The next divider run at ss_hot stopped at seed 10: CKIB had no whole pulse in the first code window
(0.5 to 1.3 ns). The rerun of that deck with the buffer's nodes saved showed div2's outputs still
settling from their initial conditions until about 0.65 ns. A half-swing glitch on I and IB at
0.56 ns pulled A only to 0.22 V and G to 0.27 V, which no longer reaches OUT through the NOR and
its two inverters (the first lvlup_dcc passed such a glitch straight to OUT through M11), so CKIB
stayed high from 0.46 to 0.85 ns. Every seed run of the bench now settles for 0.8 ns.
