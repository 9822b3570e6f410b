# ddet: the trim loses a step at the carry from code 63 to 64

## Failure
While the ddet_seeds bench was written, one seed's thresholds with CHOP low read +0.68, +0.82,
+1.21, +0.82 and +1.59 mV at trim codes 61 to 65 (decisions from the operating point), where a
step of about 0.3 mV a code was expected, and a slow ramp gave +0.79 mV at code 61 and +0.89 mV at
code 64. No row fails on it, but the null search can then end two codes from the best one.

## Cause
An operating point of ddet_trim alone at tt, without mismatch, gives the gate difference
vtrim - vmid of the trim pair at each code:

| Code | 60 | 61 | 62 | 63 | 64 | 65 | 66 |
|---|---|---|---|---|---|---|---|
| vtrim - vmid (mV) | 2.364 | 1.671 | 1.023 | 0.350 | 0.335 | -0.342 | -1.008 |
| VDDT (V) | 0.6672 | 0.6608 | 0.6666 | 0.6663 | 0.6786 | 0.6664 | 0.6667 |

The difference steps by 0.65 to 0.69 mV a code except from 63 to 64, where it moves by 0.015 mV,
and code 64 does not balance the ladders (0.335 mV rather than 0). The ladder rail VDDT, switched
by the 4-fin MH, sits 12 mV higher at code 64 than at 63, because the ladders draw a current from
it that depends on the code. With mismatch on (seed 6) the same table moved by under 5 uV, so the
carry is systematic. The figures come from an operating point at each code of a deck of the
bench's own circuit (the trim and comparator of commit 5ea5c83, cut by hand from the flat ddet
netlist before the split), run outside signoff.

## Fix
Not made here. A rail switch whose drop does not depend on the code (wider MH, or the ladders'
current made independent of the code), or a termination of ladder A that does not follow VDDT,
would be the places to look. The detector's own bench measures the step only from code 48 to
80, across the carry, so it averages the carry into its step.
