# Bandwidth: the target's place in its band at ss_cold

## Symptom
At ss_cold the model bench's case with the target a quarter of a band step below the centre of
band 27 (N = 7, 3.4387 GHz) locked at VCTRL = 0.296 V with a local Kvco of 1.18 GHz/V and a
bandwidth of 10.51 MHz, under the 12 MHz of row 3, so model_cases is 1 there
(`signoff sim signoff/aucqua.toml model --corner ss_cold`, schematic). At the three ratios at
250 MHz the bandwidth is 14.56 to 16.9 MHz, and at the other four corners every case of the sweep
stays within 14.0 to 18.2 MHz.

## Cause
The trim measures the chord of the tuning curve between VPRE_LO and VPRE_HI, but the loop locks
wherever the chosen band meets the target, up to half a band step plus one search count from
VPRE_MID. At ss_cold the bands of the loop bend twice between 0.25 and 0.45 V. Over the dense
curve of band 27 the slope per 25 mV step falls from 2.3 GHz/V at 0.15 V to 1.0 GHz/V at 0.275 V,
rises to 2.5 GHz/V at 0.40 V and falls again, while the chord is 1.78 GHz/V. The half band step at
the top of the ss_cold range is 85 MHz, which is 60 mV of VCTRL on the flat part of the curve. The
cold starts of `make target-sweep` (nine targets across one band step at each ratio, logic and
plant with the ss_cold parameters of the same model bench run) give locked VCTRL of 0.253 to
0.368 V and a local Kvco of 0.88 to 2.63 GHz/V, a ratio of 3.0. The window of row 3 spans a ratio
of 25/12 = 2.08, so no single trim constant can hold every target inside it.

## Attempts
All three are runs of `make target-sweep` on the same params.json, logic and plant (outputs in
build/target_sweep).

| Attempt | Change | Bandwidth over the 27 targets | Cases outside 12 to 25 MHz |
|---|---|---|---|
| design | A = 182, search window 16 cycles | 8.91 to 20.09 MHz | 5 |
| 1 | search window 64 cycles, which halves the search count's share of the lock offset | 8.91 to 19.99 MHz | 7 |
| 2 | A = 210, 15% more loop gain for every code | 10.13 to 22.53 MHz | 4 |
| 3 | a quadratic through the three preset counts (LO, MID, HI) to take the slope at the predicted lock point (analysis only) | at 0.296 V it gives 0.89 of the chord against a true 0.66 | not built |

The longer search count does not help, because the lock offset is mostly the half band step and
not the count. A larger A moves the whole spread up, and its top would reach 25 MHz before its
bottom reaches 12 MHz. The quadratic correction follows only a third of the bend, because the
curve bends twice inside the preset span.

## Fix
Not made in this release. The design keeps A = 182 and a 16-cycle search. What would fix it is a
ring whose local Kvco stays within about 30% of its chord over VPRE_MID ± 70 mV at ss_cold (the
footers' weak-to-strong-inversion transition now falls inside that span), or presets centred on
the lock point that the search predicts, which needs a programmable preset level in the bias
block. The case stays listed as a miss of model_cases at ss_cold in signoff/pending.
