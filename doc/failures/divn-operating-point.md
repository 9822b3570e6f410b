# divn bench did not start at ss_cold

## Symptom
At ss_cold every divn deck stopped before its first time step. ngspice reported that gmin stepping,
source stepping and the transient operating point had all failed. The same decks ran at tt.

## Cause
While CK is low, the third stage of each TSPC flip-flop leaves its output floating, held only by
leakage. At -40 C on the slow models that leakage is so small that the output settles in the middle
of the rail, where it drives the static inverter of tspc_dff or the counter gates at their highest
gain. A single tspc_dff with its output inverter already failed to converge, while the same cell
without the inverter converged.

## Fix
The bench starts each transient with uic from a preset state, with the second stages precharged and
the flip-flop outputs set to a state of the count loop, so no operating point is needed. The divider
itself is unchanged: in operation the floating outputs are refreshed every clock cycle. Decks of other
blocks that include divn start with uic too.
