# Window-phase bandwidth at ss_hot after the pump resize

## Symptom
In `.ci/run` on a fresh clone of commit 6747e0a (empty HOME, with the session's other simulations
stopped for its first 40 minutes), the model bench at ss_hot gave case_failures = 8. Every phase of
the count window locked at 20.23 to 21.45 MHz, above the 13 to 20 MHz that the window cases allow
at the slow corners. The cold starts gave 20.14 to 20.24 MHz, within row 3. The CI run of 5d2a3c6,
before the pump resize, gave 15.4 to 16.2 MHz at ss_hot with the same codes.

## Cause
TRIM_A = 215 was chosen to centre the bandwidth in the window while the pump delivered 0.70 to 0.94
of its code at ss_hot (doc/failures/bandwidth-band-position.md, doc/failures/crossing-bandwidth-low-r.md).
The resized pump delivers its code within 2.9% at every corner (doc/pump.md), so the same codes of
25 to 27 now give about 25% more current and bandwidth at ss_hot. The trim itself is unchanged and
its counts are the same.

## Fix
TRIM_A is reset to 196, which scales every code by 0.91. Model bench with the logic of this change
(`signoff sim signoff/aucqua.toml model --corner C`, working tree of 6747e0a with the new reset
value, schematic blocks, on a loaded machine):

| Corner | Codes at N = 6, 7, 8 | Bandwidth of the cold starts | case_failures |
|---|---|---|---|
| ss_hot | 27, 26, 27 | 18.23 to 18.96 MHz | 0 |
| ss_cold | 19, 19, 26 | 13.84 to 16.21 MHz | 0 |
| tt | 24, 24, 24 | 17.10 to 17.73 MHz | 0 |
| ff_hot | 27, 26, 28 | 18.70 to 19.39 MHz | 0 |
| ff_cold | 19, 23, 23 | 16.06 to 18.14 MHz | 0 |

At ss_hot with R and C at their low ends the codes stay at the ceiling of 50 (model_cases_crossing,
signoff/pending). The logic bench passes with the new value (failures 0, cal_fail_flagged 1,
reset_x 0, `python3 tb/run.py` on the same tree). The loop bench and the planted faults were not
run again with the new value.
