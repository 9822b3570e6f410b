# ddet_divider_unequal fault past its time-out

## Symptom
In `.ci/run` on a fresh clone of 88c0816 the faults check failed on ddet_divider_unequal with
"signoff had not finished after 60 minutes". Every other fault was caught, and the spec check
passed but for the pending model_cases_crossing.

## Cause
The fault fails spec:ddet_threshold, so signoff reruns the ddet deck on the patched copy at each of
the row's five corners. The run folders show the corners started one after another, at 16:20 (tt),
16:37 (ss_hot), 16:50 (ss_cold), 17:03 (ff_hot) and 17:15 (ff_cold), 12 to 17 minutes each, about
75 minutes in all against the 60-minute time-out. The tt run had already shown the fault: on a
patched copy at tt the threshold error was 0.206% against the row's 0.1%.

## Fix
signoff/aucqua.toml sets `patience = 2`, which doubles every time-out of the sign-off, so the fault
has 120 minutes. This lengthens CI by the fault's last corners; the CI time stays in
signoff/pending (ci-cpu-aim). No CI run has been made with the change yet.
The ddet deck of ac2c82d runs in four transients and took 211 to 252 s of CPU a corner at the
five corners, the fault at tt included (doc/failures/ci-cpu-aim.md, attempt 17), so the five
corners should take about 25 minutes. No CI run has measured them.
