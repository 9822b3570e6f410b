# Loop: lock run's static point with C1 from zero

## Symptom
The first loop bench with the two runs stopped at tt after the settling run, in the lock run's
static point: "xlpf.c1n moved by 0.707 mV over the last 20 ns of the power-up" (`signoff sim
signoff/aucqua.toml loop --corner tt`, build/coord/two_tt, working tree of 2026-12-21).

## Cause
With VCTRL forced to the lock voltage and PRE_EN low, C1 charges from zero through R alone. R·C1 is
45 ns, so after the 250 ns power-up C1 still sits about 1 mV below VCTRL and moves by 0.7 mV over
the last 20 ns, above the 0.5 mV that the settling check allows. The preset start never met this,
because there the presets charge the filter.

## Fix
With VCTRL forced, the power-up starts C1 at VCTRL by `.ic` (benches/loop.py, static_point), as the
lock run wants it. The rerun at tt passed (build/coord/two_tt2), and so did every corner of the CI
run of 5d2a3c6.

A related waste was found in the same runs: at ss_cold the lock probe's operating point failed, and
the bench repeated it at 1.5 ps before moving its start by 1 mV. A failed operating point does not
depend on the step, so run_retried no longer repeats a run whose log says "transient op failed".
