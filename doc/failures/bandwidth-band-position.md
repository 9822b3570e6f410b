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
Attempts 1, 2 and 4 are runs of benches/target_sweep.py on the params.json of a model bench run at
ss_cold (nine targets across one band step at each ratio, logic and plant). Attempts 1 and 2 used
the design's logic (outputs in build/target_sweep), attempt 4 its own logic.

| Attempt | Change | Bandwidth over the 27 targets | Cases outside 12 to 25 MHz |
|---|---|---|---|
| design | A = 182, search window 16 cycles | 8.91 to 20.09 MHz | 5 |
| 1 | search window 64 cycles, which halves the search count's share of the lock offset | 8.91 to 19.99 MHz | 7 |
| 2 | A = 210, 15% more loop gain for every code | 10.13 to 22.53 MHz | 4 |
| 3 | a quadratic through the three preset counts (LO, MID, HI) to take the slope at the predicted lock point (analysis only) | at 0.296 V it gives 0.89 of the chord against a true 0.66 | not built |
| 4, A = 182 | the chord of the half preset span on the side of the lock point (section below) | 11.56 to 16.37 MHz | 2 |
| 4 | the same with A = 215 | 12.98 to 18.69 MHz | 0 |

The longer search count does not help, because the lock offset is mostly the half band step and
not the count. A larger A moves the whole spread up, and its top would reach 25 MHz before its
bottom reaches 12 MHz. The quadratic correction follows only a third of the bend, because the
curve bends twice inside the preset span.

### Attempt 4: the chord of the half span on the lock side
The trim counts cnt over 64 cycles at VPRE_LO, VPRE_MID and VPRE_HI (c_lo, c_mid and c_hi), each
after PRESET_SETTLE cycles, in two new states between TRIM_LO_COUNT and TRIM_HI_SETTLE
(TRIM_MID_SETTLE and TRIM_MID_COUNT, codes 13 and 14). The VPRE_MID count tells on which side of
VPRE_MID the loop will lock, and the chord of that half of the preset span is taken:

| c_mid against 64·N | Lock point | Δ |
|---|---|---|
| more than 2 counts above | below VPRE_MID | 2·(c_mid − c_lo) |
| more than 2 counts below | above VPRE_MID | 2·(c_hi − c_mid) |
| within ±2 counts | at VPRE_MID | c_hi − c_lo |

The code is round(A·N/Δ) as before, with A = 215, and a code above 50 is set to 50. Within ±2
counts (about 10 mV at ss_cold) the local slope lies between the two half chords, and the whole
chord is nearer to it. The side is taken from the 64-cycle count at VPRE_MID, not from the search
count, because one count of the 16-cycle search is a fifth of a band step at ss_cold, and a
target near the band centre would then take the chord of the wrong side. The half chords follow
the bends of the ss_cold bands, so the spread of the 27 targets falls to a ratio of 1.42 (11.56 to
16.37 MHz at A = 182), and A = 215 centres it in the window. The code ceiling only acts where the
ring's gain is lowest, and there the pump compresses so far that a larger code buys almost no
current (doc/failures/crossing-bandwidth-low-r.md).

The change was run on a clone of commit ce0f9fa with it applied to rtl/ctrl.sv. The model bench at
each corner (`signoff sim signoff/aucqua.toml model --corner NAME`, model fed by schematic blocks)
gave:

| Corner | model_cases | Bandwidth, cold starts | Phase margin | lock_us | Bandwidth, band-step sweep | Codes |
|---|---|---|---|---|---|---|
| tt | 0 | 17.66 to 18.24 MHz | 61.7 to 61.9 deg | 3.32 | 17.44 to 19.51 MHz | 24 to 31 |
| ss_hot | 0 | 17.31 to 17.39 MHz | 61.4 to 61.5 deg | 3.40 | 17.19 to 18.50 MHz | 29 to 32 |
| ss_cold | 0 | 14.53 to 16.16 MHz | 62.1 to 62.9 deg | 3.32 | 15.22 to 18.69 MHz | 21 to 38 |
| ff_hot | 0 | 19.51 to 20.02 MHz | 60.2 deg | 3.32 | 19.81 to 20.54 MHz | 28 to 31 |
| ff_cold | 0 | 17.32 to 19.17 MHz | 60.3 deg | 3.32 | 16.68 to 21.40 MHz | 20 to 34 |

The rows of attempt 4 in the first table come from `python3 benches/target_sweep.py
PARAMS --trim-a 215` and `--trim-a 182` on the params.json of the ss_cold run above. The count
window's phase sweep gave 15.72 to 16.16 MHz at ss_cold and 17.31 to 18.02 MHz at
ss_hot, inside 13 to 20 MHz. With the design's logic the same ss_cold bench gives model_cases 1
(10.39 MHz at a quarter step below the band centre) and lock_us 2.98. The extra count adds 84
cycles to every cold start, so lock times rise by 0.34 us. `make synth` gives 4418 cells and
604 um2 against 3991 cells and 554 um2, and the logic bench (`python3 tb/run.py`) passes every case,
with lock times of 3.06 to 3.32 us. These corner runs were made without the code ceiling, which
does not act below a code of 50, and no code in them exceeded 41.

At the crossing of doc/failures/crossing-bandwidth-low-r.md the change does not help. The cases of
the model bench rerun through the logic on the params.json of the design's run at that crossing
(logic and plant only) give 11 failed cases with the ceiling, every one a bandwidth of 10.11 to
12.84 MHz, the same count as the design. Without the ceiling A = 215 asks for codes 54 to 63 there,
which adds 16 failures of the code window (10 to 50).

## Fix
Attempt 4 is taken in rtl/ctrl.sv with the code ceiling at 50: three trim counts, the chord of the
half span on the side where the loop locks, and A = 215 (doc/control.md). The model bench judges
it at every corner in CI. A ring whose local Kvco stays within about 30% of its chord over
VPRE_MID ± 70 mV at ss_cold would remove the cause itself.
