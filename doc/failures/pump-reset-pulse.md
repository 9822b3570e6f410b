# Detector: reset pulse too long at ss_hot

## Symptom
With a reset chain of a NAND and three 1-fin inverters, the UP pulse in lock was 47 ps at tt,
34 ps at ff_cold and 66 ps at ss_hot, over the 60 ps bound.

## Cause
The pulse is a sum of gate delays, so it spreads by a factor of about 1.95 from ff_cold to ss_hot.
The 30 to 60 ps window allows a factor of 2, which leaves the pulse only one centre.

## Fix
The chain inverters were raised to 2 fins, which speeds the last stage into the reset gates of both
flip-flops. The pump bench now gives reset_pulse_ps of 31.1 at ff_cold and 58.6 at ss_hot, with
41.8 at tt.

The pump's steering gates later lightened the load on UP and DN, and the pulse became 30.7 ps at
ff_cold and 58.3 ps at ss_hot. Its spread of 1.9 over the corners is that of the gate chain
itself, so no sizing of the chain brings it to 35 to 50 ps at every corner.

The enable gate in the last stage of the chain adds a 1-fin drain to RST, and the pulse is now
30.9 ps at ff_cold and 58.8 ps at ss_hot (pump bench at each corner).
