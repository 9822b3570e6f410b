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
and code 64 does not balance the ladders (0.335 mV rather than 0). With mismatch on (seed 6) the
same table moved by under 5 uV, so the carry is systematic.

The ladder rail VDDT, switched by the 4-fin MH, sits 12 mV higher at code 64 than at 63, because
the ladders draw a current from it that depends on the code (11.9 uA at code 64, 18.6 uA at 63).
That alone does not lose the step, since both gates scale with VDDT and their difference at code
64 is zero at any rail. With MH at 64 fins VDDT moved by under 1 mV and the step from 63 to 64 was
still 0.037 mV. The bit drivers are the cause. XT0 to XT6 and XU0 to XU6 were 2-fin inverters,
whose on-resistance lies in series with each 125 k leg, a PMOS for a bit at one and
an NMOS for a bit at zero, while the fixed legs and the terminations have none. At the carry every
bit changes, and the weights of bits 0 to 5 against bit 6 are off by that resistance. With the
drivers at 16 fins and MH as it was, the step from 63 to 64 grew to 0.570 mV and code 64 read
0.042 mV. The rail's drop still matters away from code 64, where it scales a difference of up to
43 mV by up to 1%. Deck build/dev/diag/op.sp (the trim and comparator of commit 5ea5c83, cut by
hand from the flat ddet netlist), outside signoff.

## Fix
The bit drivers are 32-fin inverters, the ladders' resistors are doubled to 250 k and 125 k, which
halves the drivers' share again and the ladders' current with it, and MH has 16 fins. The hold
capacitors CA and CB went from 100 to 50 fF, so the gates still settle with 6 ns after a code
change (125 k from the ladder's output). Operating points of ddet_trim alone at tt, without
mismatch, on commit f8c0608 (deck build/study/trimop_tt.sp, outside signoff):

| Code | 60 | 61 | 62 | 63 | 64 | 65 | 66 |
|---|---|---|---|---|---|---|---|
| vtrim - vmid (mV) | 2.710 | 2.027 | 1.350 | 0.670 | 0.011 | -0.669 | -1.349 |
| Step from the code before (mV) | | -0.683 | -0.678 | -0.680 | -0.659 | -0.680 | -0.680 |
| VDDT (V) | 0.6958 | 0.6949 | 0.6957 | 0.6956 | 0.6972 | 0.6956 | 0.6957 |
| Current from VDD (uA) | 9.6 | 11.5 | 9.7 | 9.8 | 6.2 | 9.8 | 9.7 |

The step from 63 to 64 is now 3% short of the others, and code 64 sits 0.016 of a step from
balance. The trim's current is about half of what it was.
