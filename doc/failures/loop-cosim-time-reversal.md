# Loop: the Icarus shim stops on a step taken back at the release

## Symptom
In the CI run of 863198e the loop bench stopped at ff_cold in its closed-loop run with "Error: time
reversal (3.288975e-09->3.288501667e-09) in Icarus Shim VPI!" (`signoff run
signoff/aucqua.toml`, loop bench at ff_cold, schematic). The harness had printed its release at
3288.975 ps with the expected band, code and state.

## Cause
The error comes at the instant of the release. ctrl drops pre_en and raises cp_en on the REF
falling edge, the dac_bridges start their 30 ps edges, the pump is enabled and the detector leaves
reset, and ngspice rejects the time step that carried that event and backs up 0.47 ps. The shim had
already advanced Icarus to the event's time, and it cannot take Icarus back, so it stops the run.
The same deck rerun by hand with a 1.5 ps longest step (the run folder's loop.sp, to 6 ns) passed
the release at 3289.225 ps and ran on.

## Fix
A closed-loop run that stops with "time reversal" is repeated at a 1.5 ps longest step, as one that
stops with a time step too small is (benches/loop.py, RETRIED). This keeps the shim's limit and
only moves the time points. A whole loop bench at ff_cold with the change was started and stopped
unfinished (doc/loop.md). The Verilator form of d_cosim was not tried.

The loop bench was then replaced by the specification's two runs (doc/loop.md). The logic now acts
only in the settling run, with the ring and dividers behavioural and a 5 ps longest step, and at
ff_cold it released the loop on the chosen edge without a time reversal (build/coord/two_ff_cold,
working tree of 2026-12-21). The retry stays for a run that meets it, and whether the shim can stop
this way in the settling run at another start was not studied.
