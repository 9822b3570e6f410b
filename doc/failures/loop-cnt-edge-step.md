# Loop: time step too small on a CNT edge at ff_hot

## Symptom
In the CI run of 863198e the loop bench stopped at ff_hot in its closed-loop run, 2 ns after the
release, with "Timestep too small; time = 7.16321e-09 ... trouble with node vnsel0#branch"
(`signoff run signoff/aucqua.toml`, loop bench at ff_hot, schematic). The other four corners ran.

## Cause
The run's deck (loop.sp of that run folder) was rerun by hand to 7.17 ns with REF, DIV, CNT, the
enables, UP, DN, NSEL0, NSEL1 and the currents of the NSEL sources saved. REF and DIV are quiet at
7.163 ns, and CNT is rising through 0.348 V, just under the 0.3675 V threshold of the adc_bridge that
feeds the logic, so the stop comes with the bridge's event on CNT. The branch currents of the ideal
code sources NSEL0 and NSEL1 change sign at every time point (about 0.1 nA either way), the
trapezoidal ringing of a source that drives only gate capacitance, and at the short step after the
event the Newton solve does not converge and the step collapses. With a 100 ohm resistance in series
with every code source the deck stopped at the same instant with the trouble on the dac_bridge's
output branch instead, so the ringing sources are where it shows and not its cause. The same deck
with `.options itl4=100`, with the gear method, and with 5 ps bridge delays stopped at the same
point. With a 1.5 ps longest step it ran through to 9 ns.

## Fix
A closed-loop run that stops with a time step too small is repeated at a 1.5 ps longest step
(benches/loop.py, FINE_TMAX), as the pump bench's runs are at 1 ps. A whole loop bench at ff_hot with
this change was started but had not finished when this was written (doc/loop.md).

The whole-IP run at 1.5 ps then met benches/ngspice.py's limit of 3600 s on one ngspice run. The
loop bench was replaced by the specification's two runs (doc/loop.md): the settling run bridges CNT
from a behavioural source, and the lock run of the whole IP has no bridges. At ff_hot both ran
through at their first step, 5 ps and 2 ps (build/coord/two_ff_hot, working tree of 2026-12-21). The
root of the step collapse at the CNT bridge event in the whole IP was not found.
