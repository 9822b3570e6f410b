# Model: cold start stopped at the first pump pulse

## Symptom
A cold start of the logic around the plant, with a tuning curve measured over 0.15 to 0.50 V,
stopped with PlantError in the first reference cycle after the loop release at N = 6, 7 and 8.
VCTRL was 0.125 V at N = 6 and 0.525 to 0.528 V at N = 7 and 8 when the plant stopped.

## Cause
The logic releases the loop on a falling REF edge, so the first comparison can see any phase error
within half a period. The runs started with errors of -0.68, +1.0 and +1.37 ns. A 1 ns pulse of
about 150 uA puts 150 fC on C2 (380 fF), which moves VCTRL by 0.2 V or more before R and C1 take
the charge back. The plant refuses a VCTRL more than one grid step outside its measured curve, so
it stopped, although the loop would have pulled back.

## Fix
The model bench measures the bands of the loop from 0 to 0.70 V and the pump from 0 V to the
supply, with the pump's current falling to zero at the rails as the transistors give it. The cold
starts then lock at every corner in 2.7 to 3.1 us (doc/model.md).
