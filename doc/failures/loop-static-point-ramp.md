# Loop static point: bias start-up with the resized pump at ff_cold

## Symptom
With the pump and bias cells of the pump resize (branch pump at 49d2ee0, merged onto commit 0279cf8
in a scratch worktree), the lock run's static point at ff_cold (band 12, code 26, VCTRL forced to
0.3299 V) stopped on both supply ramps. The 5 ns ramp stopped with "Timestep too small; time =
3.78888e-09 ... trouble with node vbg". With code 22 and 0.3349 V the same power-up passed on the
5 ns ramp. The loop bench itself could not be run on that tree, because the model bench's pump
measurement stops first at ff_cold ("at code 8 the current reverses near a rail").

## Cause
The failing deck was rerun from 3.0 ns to the stop with every node saved, once as it was and once
with a 10 ps longest step, which runs through. Up to 3.7 ns the two agree within 1 mV. The bias
cell's start-up kick lets go at that point: as IBL rises through 0.34 V, the kick node (KICK_M)
falls from 81 mV to zero within about 150 ps, KX rises by 150 mV and KG falls by 140 mV. At the
static point's 50 ps longest step the Newton solve fails on that edge and the step collapses. The
circuit is not at fault, since the 10 ps run passes the same edge and settles. The same deck passes
with a 10 ns or a 20 ns ramp at the 50 ps step, where the supply is still lower when the kick lets
go. The gear method does not help. This is the failure of
doc/failures/model-presets-operating-point.md at the static point's coarser step.

## Fix
The static point is repeated with a 20 ns ramp when the 5 ns ramp stops with a time step too small
(STATIC_RAMPS in benches/loop.py). Each held node must still come to rest within the 250 ns run.
With it, the lock run alone at ff_cold on the merged tree ran through from band 12, code 26 and
0.3299 V, the codes and lock VCTRL of the loop bench on this tree, because the merged tree's model
gave none (benches/loop.py's lock_run from a small driver with the corner's header, schematic). It
gave count_err 0, sign_ok 1, 3.27 mW, a first offset of 69.94 ps, a last offset of 4.62 ps and a
start error of -8.0 MHz. With the pump branch at f4b4a00 the model's part passes at ff_cold, and the whole
loop bench at ff_cold on the merged tree took the 20 ns ramp for the lock run's static point and ran
through (`signoff sim signoff/aucqua.toml loop --corner ff_cold`, build/sims/merge3_ff_cold of that
worktree). In the loop bench runs of doc/loop.md the 5 ns ramp sufficed wherever the 1 ns ramp
stopped.
