# Duty-cycle adjuster: uneven steps with switched capacitors on G

## Symptom
The first code load on G was a binary set of PMOS capacitors (2 fins per unit at l=250n), each on
its own node and switched onto G by an NMOS gated by the inverted code bit. The 64-code sweep on one
buffer at ss_hot (no mismatch) gave a range of 31.5 ps, but a largest step of 1.42 ps from code 31 to
32, and steps that alternated between about 0.25 and 0.55 ps from bit 0 to bit 1.

## Cause
Each bit's weight was its capacitor plus what its own node adds: the switch junction, the wire load
that every internal net carries (0.15 fF times cscale), and a switch whose fins were not in
proportion for the two lowest bits (one fin each, the floor). A rerun of codes 0 to 3 and 30 to 33
with the wire load set to zero still gave uneven steps (0.50 and 0.30 ps for bits 0 and 1, 0.37 ps
from 31 to 32 against 0.80 ps on either side), so the fixed parts of each node and the one-fin
switches, not the wire alone, set the error. An LSB of a fraction of a femtofarad cannot carry a
node of its own.

## Fix
The capacitors became varactors with their gate on G and their source and drain on the inverted code
bit, driven by an inverter whose pull-up scales with the weight (1 to 32 fins). No node floats, so
every weight is its own fins, and on and off capacitance both scale with them. With 2 fins per unit
at l=200n the sweep at ss_hot gave 28.8 ps of range with steps of 0.32 to 0.55 ps, and at ff_cold
23.1 ps with 0.27 to 0.44 ps, monotonic at both.
