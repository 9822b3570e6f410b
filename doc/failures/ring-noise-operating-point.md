# Ring noise deck operating point at ss_cold

## Symptom

At ss_cold the `.noise` deck of model/ring_noise.py, 16 frozen copies of a ring stage, stopped on
`singular matrix: check node xs1.bp0`. With a shunt of 1e12 Ω on every node it ran, but its
operating point failed gmin and source stepping and fell back to a transient operating point,
which took 90 s of CPU for the deck alone.

## Cause

Band 27 turns off the switches of BAND0, BAND1, BAND3 and BAND4, so their capacitor nodes (BP0,
BN0 and the rest) connect only to a capacitor and an off PMOS. At −40 C the switch leaks so little
that the nodes are nearly floating in DC.

## Fix

The deck carries `.options rshunt=1e10` and a `.nodeset` on every copy, with SN and the latches' tail
nodes at their values in the transient and the floating band nodes at VRING. Its operating point now
converges directly and the deck takes about 1 s. The shunt adds 4kT/1e10 Ω of noise, far below any
device's, and at most 55 pA at a node.
