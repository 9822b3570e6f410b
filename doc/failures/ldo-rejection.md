# ldo: supply rejection short at ss_hot

## Symptom
The first cut (pass PMOS of 1000 fins, error amplifier tail of 24 uA with pairs of 4 fins, 300 pF of
decoupling) regulated at every corner but gave only 12 dB of rejection at ss_hot from 1 to 30 MHz
with a 30 ohm load. At 0.665 V and 125 C the pass gate sat at 0.26 V, close to the amplifier's
floor, so the input pair left saturation and the loop gain collapsed.

## Cause
The pass device was too small for 5 mA with 115 mV of headroom, and the decoupling put the output
pole near 30 MHz, where the gate pole of the amplifier already lagged. Above the gate pole the pass
device's output conductance (23 mS against the load's 33 mS) let VDD through almost unattenuated.

## Fix
The pass device was doubled to 2000 fins, the pair widened to 16 fins in weak inversion with a 36 uA
tail, and the decoupling cut to 50 pF so that the output pole sits above the loop crossover. A 5 fF
capacitor from VDD to the feedback node feeds the supply forward into the amplifier input, whose
90 degree lead cancels the lag of the gate pole, so the pass gate keeps following VDD by the
factor (1 + gds/gm) that holds the pass current constant. With the ring's real load (about 2 mA,
85 ohm) the regulator bench gives 34.7 dB at 30 MHz at ss_hot (doc/regulator.md). With a 5 mA,
30 ohm load the final cell still gives only 22 to 23 dB at ss_hot from 1 to 30 MHz in hand AC decks,
so a ring grown to its 5 mA budget would need this note reopened.
