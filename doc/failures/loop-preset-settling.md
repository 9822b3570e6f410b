# Loop: lock window still in acquisition from the preset

## Symptom
Once the loop started from the preset, the loop bench with 25 settling cycles gave lock_err_ps of
20.3 at ss_hot and 26.9 at ss_cold with the doubled wire load, against the limit of 10 ps, while
count_err was 0, sign_ok 1 and step_err_pct 9.3 and 12.2 (`signoff sim signoff/aucqua.toml loop`
on the working tree of 2026-12-21, run folders build/cosim/ss_hot_settle25 and
build/cosim/ss_cold_wire2). At tt the same bench gave 2.30 ps.

## Cause
The band chosen at VPRE_MID leaves the ring 55 MHz (ss_hot) and 72 MHz (ss_cold, cwire 0.3f) below
3.5 GHz at the preset, against 18 MHz at tt. DIV then drifts by 63 and 83 ps a cycle until the
pump has moved VCTRL (by 32 mV at ss_hot), and the offset peaks at 139 and 190 ps on the third to fifth
cycle. The return to zero is set by the filter's zero (R·C1 = 45 ns, about eleven REF cycles),
and the offsets of each run show the spread of a 20-cycle window falling by about 1.55 times for
every five cycles. The lock window therefore still saw the acquisition, not the locked loop. The
model from the same start shows the same tail (step_err_pct 8.6 to 12.2).

## Fix
The bench settles for 35 cycles instead of 20. At ss_hot this gave 8.80 ps (build/cosim/ss_hot).
The doubled-load ss_cold case was not rerun, and about 11 ps is expected there from the rate
above, so it would still fail with 35 cycles. Each added cycle costs about 23 s of CPU in CI.
