# Loop: step response taken from the settling run's offset

## Symptom
With the two runs, the first loop bench at ss_hot gave step_err_pct 20.38 against the limit of
20%, while tt gave 13.11, ff_hot 14.65 and ff_cold 13.99 (`signoff sim signoff/aucqua.toml loop`
on the working tree of 2026-12-21, run folders build/coord/two_CORNER). In that version the lock
run's response was its offset less the settling run's offset in lock, and the model started from
the lock run's first offset, less its own final offset.

## Cause
The lock run's offsets at ss_hot, by REF edge, were 70.0, 50.1, 28.0, 10.9, 0.1, -6.0, -8.8, -9.8,
-9.9, -9.6 and -9.3 ps. They sit near -9.6 ps at the end of the run, while the settling run's offset
in lock was -4.66 ps and the model's 2.55 ps, so the three settle to different static offsets. The
two runs differ in what drives DIV (an ideal source with 28 ps edges against the output buffer) and
in the ring's switching current on VDD and VRING. Which of these sets the difference was not
measured apart. With the same first offset, the transistors' step from their own level was about
79.6 ps and the model's 67.5 ps, so the comparison measured the difference of the static offsets as
well as the dynamics. The same holds in part for the earlier
whole-IP bench, where the model's and the transistors' final offsets differed by 4 to 6 ps.

## Fix
Each response is taken from its own level, the mean of its last three of the eleven REF edges, and
the model starts from its own level plus the lock run's step (benches/loop_compare.py). The model is
run once from the lock run's first offset to find its level and once from the shifted start. On the
same waveforms this gives 9.01 (tt), 4.76 (ss_hot), 10.83 (ff_hot) and 13.72% (ff_cold). The
settling run's offset in lock is printed beside the two levels.
