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
fins) drive G harder, since G no longer carries M11's 48 fins. The difference of mean and duty fell
to -0.028 to +0.025% at every corner and code on the one-buffer deck, and stayed within 0.002% of
that over six mismatch seeds at ss_hot.
