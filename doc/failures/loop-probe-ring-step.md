# Loop: lock probe operating point after a ring run at 3 ps

## Symptom
With the lock probe, the lock run and the ring's start run all at a 3 ps longest step, the lock
probe at ss_cold failed its operating point with "Transient op failed, timestep too small ...
initial timepoint: trouble with node vbg". It started from band 27, code 25 and the lock VCTRL of
0.3323 V of the CI run of 88c0816 (benches/loop.py's lock_run from a small driver with the corner's
header, schematic). The same probe from the ring's start run at 2 ps had converged in that CI run.

## Cause
The probe holds every node of the IP by `.ic` from the block runs, so its operating point solves
only the devices' internal nodes. As in doc/failures/loop-probe-operating-point.md, that solution
fails for a few start states with no node out of its normal range. At 3 ps the ring runs 0.11%
faster and stops in another state at the end of its 6 ns, and its rail current, which sets the
static point's load, moves with it. Which node of that state defeats the solution was not traced.

## Fix
The ring's start run keeps its 2 ps step (RING_STEP in benches/loop.py), and only the lock probe
and the lock run take 3 ps. The probe's held nodes are then those of the CI run, whose operating
point converged at every corner. With it the lock run at ss_cold ran through at 3 ps from the same
start (count_err 0, sign_ok 1, 1.99 mW, step_err_pct 6.76).
