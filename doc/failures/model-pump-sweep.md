# Model: pump sweep lost its operating point at the slow and fast corners

## Symptom
With the pump sweep extended to the rails (0 V to VDD), the model bench stalled at ss_cold and
ff_cold in the pump deck for over three minutes, and once it stopped with "Timestep too small,
vsw = 0.525: trouble with node vbg". At tt the same sweep took 8 s.

## Cause
Two legs of the ss_cold deck were run by hand with a time-out. A sweep from 0.30 V down to 0 V
finished in 12 s and sweeps from 0.30 V up to 0.50, 0.60, 0.625 and 0.65 V in 7 to 9 s each, but
a sweep up to 0.6775 V, past the 0.665 V supply, did not finish in 120 s. A sweep that starts at
0 V and climbs lost its operating point at 0.525 V, where a sweep from the middle did not.

## Fix
The pump is swept in two legs from 0.30 V, one down to 0 V and one up to the supply, and the legs
are joined. The bench finished at every corner with this deck.
