# Bias and filter: preset too slow at VPRE_HI

## Symptom
With the first follower (input pairs of 8 fins, stacked tails of three units) and preset switches
of 48 fins, a step from VPRE_LO to VPRE_HI into the filter took over 150 ns at ss_cold and ended
at 0.423 V instead of 0.446 V.

## Cause
At 0.45 V on a 0.665 V supply the PMOS input pair is cut off and the NMOS pair leaves only about
0.1 V for its stacked tail, so the follower lost most of its gain and slew current. The filter's
NMOS switches, which have only 0.2 V of gate drive at VPRE_HI, added to the delay.

## Fix
The follower now has 32-fin input pairs and single-device tails of eight units. The switch on the
C1 node is 192 fins. At ss_cold the same step crosses 90% after about 60 ns and settles within
6 mV of VPRE_HI. The follower's quiescent current raised the bias power to about 0.12 mW at tt.
