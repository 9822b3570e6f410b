# supply model: CKI moves three times more than predicted near the loop bandwidth at tt

## Symptom
The supply check at tt (benches/supply_check.py with `--tone 12.5e6`, two closed transistor loops
of 50 reference cycles from the same start, one with a 5 mV peak sine on VDD) moved the CKI rising
edges by 0.58 ps peak-to-peak at 12.5 MHz (sine fit, phase −53 degrees against a cosine ripple),
where the model gives 0.17 ps at −157 degrees. At 100 MHz the same check agrees with the model
within 16% and 5 degrees. Row 6 is not at risk from this alone (0.58 ps against 12 ps), but the
model misses a path inside the loop's bandwidth.

## Cause
Not found yet. Referred to the detector's input through H(f), the missing part is about +59 ps/V,
in phase with VDD, so it acts as a quasi-static delay of DIV against REF that grows with VDD.
What the runs of that check show, from the signals the bench saves (REF, DIV, UP, DN, VCTRL, the C1
node and VRING of both runs):

| Quantity at 12.5 MHz | Result | Bearing |
|---|---|---|
| VRING ripple | 5 uV (60.0 dB, the AC deck's quiet copy gives 59.6 dB) | the ring term is 0.02 ps, as modelled |
| VCTRL ripple | 47 uV, the C1 node following through R | accounts for the CKI movement, so the loop itself moves the ring |
| VDD to VCTRL with the pump off (AC of bias, pump, filter and ring gates) | 0.03% | the direct coupling is 30 times too small |
| DIV-to-DN less REF-to-UP in the loop | +12 ps/V, against −2 ps/V in the detector deck | a fifth of the gap. In the loop DIV comes from the lvlup, whose swing follows VDD, while REF and the deck's DIV have a fixed swing |
| UP's fall less DN's fall in the loop | +7.7 ps/V | widens UP, so it acts against the skew above |
| pump's net charge per cycle, REF and DIV together, VDD ±35 mV (detector deck with i(VCTRL) held at 0.334 V) | +5 to +7 fC/V at 1 GHz, +0.3 fC/V at 250 MHz, UP's side | moves the output the other way. Taken from the loop's DIV motion and H(f), the missing charge would be about −6.5 fC/V on DN's side, so a deck with VCTRL held does not show it |

## Fix
Open. The next step is a detector deck that drives DIV through the DIV lvlup from divn's output
level, measures the net charge per cycle and the skew together, and takes both into the model's
detector and pump paths, then a rerun of the 12.5 MHz check. Until then doc/supply.md gives the
model's figure together with this check.
