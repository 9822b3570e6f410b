# ldo: offset and lost gain with the ring's real current

## Symptom
The ring draws about 2 mA with its divide-by-two (85 ohm small-signal), not the 5 mA that the pass
device was sized for. With that load the pass gate rose to within 0.2 V of VDD at ss_hot, VRING
settled at 0.560 V (1.8% high) and rejection fell to 24 dB from 1 to 10 MHz.

## Cause
The mirror output (4 fins) left saturation with the gate that high, so the five-transistor amplifier
lost gain and gained a systematic offset.

## Fix
Both mirror devices were widened to 8 fins, which lowers their gate-source voltage in weak
inversion and keeps the output device saturated up to a higher gate voltage. VRING at ss_hot came
back to 0.553 V and rejection rose to 45 dB at 10 MHz in the hand AC deck with the 85 ohm load.
