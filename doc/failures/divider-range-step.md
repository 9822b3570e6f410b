# Range runs that stopped at a held latch

## Symptom
With the longest time step set to 1/250 of the input period (80 ps at 50 MHz), the range run at
50 MHz at tt stopped with `Timestep too small ... trouble with node "ckp"` at 2.1 ns, and the bench
exited with an error. With the clock edges held at 42 ps it stopped at 7.5 ns instead, and with a
20 ps step at 10.8 ns. Once the step was limited to 10 ps, the ff_cold bench stopped in the same way
at 0.447 GHz (an 8.9 ps step, at 10.1 ns), and the light run of the model bench at 0.25 GHz
(10 ps, at 64 ps).

## Cause
The tt run was repeated to 9 ns with a 10 ps step and CKP, CKN, I, IB, Q, QB and the common nodes of
both latches saved. At 7.4 ns the I latch, held with CKP high, flips after its output has drooped
from 0.55 V to about 0.33 V, and that is the moment where the longer runs stop. Nothing in the
waveform moves faster than a few picoseconds, so the stop is numerical. It did not move with gmin,
rshunt, itl4, trtol, xmu, reltol, KLU or the gear method. A slow clock edge (a sixth of the 20 ns
period) stopped it earlier, at 2.1 ns, where the half-open latches first regenerate. At ff_cold the
0.25 GHz run passed with a 5 ps step and stopped with 10 ps, so no single step limit holds at every
corner.

## Fix
The range deck limits the clock edges to a sixth of the period and at most 42 ps, the ring's own edge
at 4.0 GHz, and the step to 1/250 of the period and at most 10 ps. A run that stops with a time step
too small is run again with the step halved, down to 1 ps, and the bench says so on its error
stream. Above 4 GHz the edges and steps are as before. Below it each run costs about 19 s of CPU for
every 100 ns of run, so a run at 50 MHz takes about 40 s at tt.
