# Duty-cycle adjuster: legs on the output stage could not reach the range

## Symptom
lvlup's falling edge at ss_hot comes 48.1 ps after IN crosses mid-rail and its rising edge 28.4 ps,
both into 20 fF from the buffer delay drive. The adjuster must shorten the high time by about 28 ps
at ss_hot. Single-buffer runs of the candidate trims (build/dcc decks, one buffer, no mismatch) gave:

| Trim, code off and fully on | Fall (ps) | Rise (ps) | High-time shift (ps) |
|---|---|---|---|
| 12 fins of pull-down in parallel with M6, gated by AB through a code switch | 49.1 to 41.8 | 30.1 to 30.0 | 7.2 |
| 12 fins of pull-up in parallel with M3, gated by A through a code switch | 54.7 to 42.4 | 31.1 to 35.0 | 16.2 |
| 12 fins of pull-down gated by BAL (A inverted) through a code switch | 48.6 to 36.4 | 29.9 to 32.0 | 14.3 |
| M6 at 28 fins and M3 at 8 fins, 16 fins of AB-gated legs on, against lvlup | 48.1 to 36.6 | 28.4 to 34.5 | 17.6 |

None reaches 28 ps, and all but the first move the rising edge, by 2 to 6 ps.

## Cause
A rerun with A, AB, BAL and OUT saved showed where the time goes. After INB rises, A falls within
10 ps, but AB then rises through M3 alone and stalls between 0.4 and 0.6 V for about 25 ps while OUT
falls, because M5 and M6 load it through their gate-drain capacitance. Any pull-down gated by AB
waits for that rise, and a stronger M3 fights M1 on the next rising edge. A pull-down gated by BAL
acts early, but BAL stays high through the start of the next rising edge until M4 has pulled A up,
so those legs fought M5 there as well. The falling path has one stage more than the rising path,
so with AB-timed legs the fall cannot come earlier than about 8 ps after the rise.

## Fix
The pull-down that sets the fall (M11, 48 fins) is driven by G, a NOR of A and OBD, where OBD is OUT
inverted three times. G rises as soon as A falls while OUT is still high, and stays low through the
rising edge because OBD is still high then. With M5 at 12 fins the fastest fall comes 5 to 13 ps
before the rise, and a binary set of varactors on G delays it by the code
(doc/failures/dcc-switched-capacitor-steps.md). The rising edge no longer moves with the code
(within 0.6 ps from code 0 to 63).
