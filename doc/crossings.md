# Crossings of the corner ranges

The five corners of the limits file move the passives and the supply with the process. Slow
devices meet the low supply with R and C at +20% and +10%, and fast devices meet the high supply
with R and C at -20% and -10%. The ranges of the specification also allow the four crossings below, where one of
those pairings is turned round. Each block's shortest bench was run once at every crossing, outside
CI. Every figure on this page comes from the schematic netlists (build/cells with junction areas and
estimated wire loads), or from the loop model fed by block simulations of those netlists at the same
crossing.

| Crossing | Base corner | Override | Process | VDD | Temperature | R, C |
|---|---|---|---|---|---|---|
| X1 | ss_cold | vdd=0.735 | ss | 0.735 V | -40 C | +20%, +10% |
| X2 | ff_hot | vdd=0.665 | ff | 0.665 V | 125 C | -20%, -10% |
| X3 | ss_hot | rscale=0.8, cscale=0.9 | ss | 0.665 V | 125 C | -20%, -10% |
| X4 | ff_cold | rscale=1.2, cscale=1.1 | ff | 0.735 V | -40 C | +20%, +10% |

Every block works at every crossing. Every row of the specification that the divider, pump and
model benches print is met at every crossing. Of the project's own rows, pump_enable_sign is met
everywhere and model_cases is missed at two crossings: at X1 by the one case that also fails at
ss_cold (doc/failures/bandwidth-band-position.md), and at X3 by eleven cases
(doc/failures/crossing-bandwidth-low-r.md). At X1 and X4 the model bench first stopped in four of
its decks, although the circuits in them work, and its figures there come from the decks as mended
(below).

## Runs

Each run is one `signoff sim` of one bench at one crossing, with the base corner given by
`--corner` and the overrides by `--at`:

```
signoff sim signoff/aucqua.toml BENCH --corner ss_cold --at vdd=0.735 --out build/crossings/BENCH_X1
signoff sim signoff/aucqua.toml BENCH --corner ff_hot --at vdd=0.665 --out build/crossings/BENCH_X2
signoff sim signoff/aucqua.toml BENCH --corner ss_hot --at rscale=0.8 --at cscale=0.9 --out build/crossings/BENCH_X3
signoff sim signoff/aucqua.toml BENCH --corner ff_cold --at rscale=1.2 --at cscale=1.1 --out build/crossings/BENCH_X4
```

`--at` takes several parameters at once. The run's header.spice holds every override together with
the base corner's models and temperature (at X3, the SS models at 125 C with `.param vdd=0.665`,
`.param rscale=0.8` and `.param cscale=0.9`), and the bench's environment follows it
(SIGNOFF_VDD, SIGNOFF_RSCALE, SIGNOFF_CSCALE). SIGNOFF_CORNER keeps the base corner's name, so a
bench that picks its cases by name treats a crossing as its base. The model bench's count-window
sweep, which runs at ss_hot and ss_cold only, therefore runs at X1 and X3.

The runs were made on 2026-12-21 from a clone of commit 9b1156a with its cells netlisted by
`make cells`. At X1 and X4 the model bench failed in its pump, preset, ring and regulator decks
(doc/failures/crossing-pump-sweep.md, doc/failures/crossing-presets-operating-point.md,
doc/failures/crossing-ring-staircase-step.md, doc/failures/crossing-regulator-start-step.md). Its
figures at those two crossings come from a second clone of 9b1156a with the four deck changes in
model/blocks.py that those notes describe: an iteration limit in the pump deck
(`.options itl2=200`) and in the preset deck (`.options itl1=500`), and a rerun at a finer step of
a ring staircase (1 ps) or a regulator start (2 ps maximum) whose time step collapses. Every other
figure comes from the unchanged clone.

## Divide-by-two and buffers

Divider bench (benches/divider.py), 20 mismatch seeds at each crossing. The worst seed is seed 9,
on the CKQ to CKIB step, at every crossing, as at tt and ss_cold.

| Figure | Limit | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|
| quad_err_deg, worst of 20 seeds (deg) | at most 3 | 2.138 | 1.663 | 2.016 | 2.035 |
| quad_err_deg, best of 20 seeds (deg) | at most 3 | 0.255 | 0.224 | 0.237 | 0.297 |
| f_min_ghz (GHz) | at most 3.0 | 2.0 | 2.0 | 2.0 | 2.0 |
| f_max_ghz (GHz) | at least 4.0 | 7.875 | 12.0 | 10.375 | 12.0 |
| iq_skew_sigma_ps (ps) | none | 0.932 | 0.691 | 0.786 | 1.199 |
| duty_cki_pct, duty_ckq_pct, duty_ckib_pct, duty_ckqb_pct (%) | none | 53.6 to 53.7 | 53.9 to 54.0 | 54.8 to 54.9 | 52.7 to 52.8 |
| tau_sample_rise_ps (ps) | none | 10.18 | 6.74 | 9.84 | 6.76 |
| tau_sample_fall_ps (ps) | none | 12.85 | 8.66 | 12.51 | 8.70 |
| tau_hold_ns (ns) | none | 8061 | 4.27 | 4.88 | 7007 |
| lvlup_rise_ps (ps) | none | 25.7 | 20.0 | 28.3 | 19.4 |
| lvlup_fall_ps (ps) | none | 42.1 | 34.2 | 47.9 | 31.1 |
| lvlup_vdd_ua (uA) | none | 53.1 | 52.9 | 47.6 | 59.1 |
| div2_ring_rail_ua (uA) | none | 142.8 | 216.6 | 137.4 | 219.2 |
| outputs_vdd_ua (uA) | none | 275.7 | 337.7 | 267.4 | 313.3 |
| quad_ring_band, quad_ring_vctrl_v (V) | none | 30, 0.312 | 18, 0.310 | 23, 0.390 | 31, 0.313 |
| quad_output_ghz (GHz) | none | 1.991 | 1.998 | 1.997 | 1.992 |
| bench CPU time (s) | | 256 | 267 | 255 | 242 |

An f_min of 2.0 GHz and an f_max of 12.0 GHz are the bounds of the search, so the divider still
divides there. The I-Q skew sigma at X4 (1.20 ps) is above the 1.1 ps that the quadrature budget of
the architecture allows, while the worst error stays 0.97 degrees inside the row.

## divn

divn bench (benches/divn.py). The configuration holds no row for divn, so its figures are judged
against the block's own aims: every ratio counts right from 1.0 to 3.0 GHz, within 0.4 mA.

| Figure | Aim | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|
| divn_ratio_error | 0 | 0 | 0 | 0 | 0 |
| divn_f_max_ghz (GHz) | at least 3.0 | 10.0 | 10.0 | 10.0 | 10.0 |
| divn_f_min_ghz (GHz) | at most 1.0 | 0.5 | 0.5 | 0.5 | 0.5 |
| divn_current_ua, ratio 6 at 3 GHz (uA) | at most 400 | 14.2 | 14.2 | 13.1 | 15.0 |
| bench CPU time (s) | | 238 | 244 | 225 | 246 |

Both sweeps counted right to their last stage at every crossing, so the true limits lie beyond
10.0 and 0.5 GHz.

## Pump

Pump bench (benches/pump.py), code 24. spur_dbc is row 5 and enable_sign_ok is the project's row
pump_enable_sign.

| Figure | Limit | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|
| spur_dbc (dBc) | at most -35 | -65.82 | -57.56 | -57.48 | -62.84 |
| enable_sign_ok | at least 1 | 1 | 1 | 1 | 1 |
| kvco_used_ghz_per_v (GHz/V) | none | 1.867 | 2.030 | 1.134 | 4.521 |
| up_dn_mismatch_pct (%) | none | 0.48 | 2.51 | 9.03 | 0.15 |
| icp_ua (uA) | none | 113.9 | 179.5 | 152.4 | 116.8 |
| reset_pulse_ps (ps) | none | 44.18 | 39.98 | 55.96 | 32.28 |
| iu_ua (uA) | none | 4.813 | 7.809 | 7.807 | 4.849 |
| vpre_lo (V) | none | 0.2041 | 0.2079 | 0.2144 | 0.2030 |
| vpre_mid (V) | none | 0.3252 | 0.3245 | 0.3244 | 0.3252 |
| vpre_hi (V) | none | 0.4473 | 0.4415 | 0.4379 | 0.4477 |
| bias_power_mw (mW) | none | 0.1035 | 0.1598 | 0.1445 | 0.1149 |
| bias_start_ns (ns) | none | 7.064 | 3.583 | 3.595 | 6.181 |
| cp_enable_step_mv (mV) | none | 0.0099 | 0.1082 | 0.0072 | 0.0093 |
| enable_c1_move_mv (mV) | none | 2.437 | 5.753 | 4.931 | 2.407 |
| enable_vctrl_move_mv (mV) | none | 20.55 | 17.24 | 14.81 | 20.25 |
| bench CPU time (s) | | 234 | 227 | 224 | 253 |

Two figures leave the aims of their blocks. At X2 and X3 the unit current is 7.81 uA, above the
5 to 7.5 uA of the bias, because the resistors are low and RX raises the current at the low supply.
At X3 UP and DN part by 9.0% over 0.15 to 0.50 V against the pump's 5%, because the UP switch leaves
the source stack too little headroom at 1.5 times the ss_hot current. The reset pulse stays inside
30 to 60 ps, from 32.3 ps at X4 to 56.0 ps at X3. The ring's gain at the carrier spans 1.13 GHz/V at
X3 to 4.52 GHz/V at X4, against 1.85 to 2.12 GHz/V over the five corners, which moves the spur
little but sets the trim codes in the model.

## Model

Model bench (benches/model_bench.py), block measurements at the crossing, then the logic around the
plant from cold start at N = 6, 7 and 8, the target swept across one band step at N = 7, and at X1
and X3 the count window swept at N = 8. Figures of X1 and X4 are from the mended decks.

| Figure | Limit | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|
| lock_us (us), worst of N = 6, 7, 8 | at most 5 | 2.986 | 2.982 | 2.982 | 3.062 |
| bw_mhz (MHz), N = 6, 7, 8 | 12 to 25 | 16.42, 15.29, 13.65 | 17.73, 18.08, 18.44 | 12.17, 12.02, 12.63 | 15.78, 16.79, 13.86 |
| pm_deg (deg), N = 6, 7, 8 | at least 45 | 61.97, 62.54, 63.2 | 60.33, 60.33, 60.31 | 58.44, 58.32, 58.78 | 62.3, 61.77, 63.13 |
| case_failures | 0 | 1 | 0 | 11 | 0 |
| trim_code_n6, search_band_n6, vctrl_lock_n6_v (V) | none | 23, 23, 0.3467 | 25, 4, 0.3237 | 47, 13, 0.3356 | 10, 23, 0.3303 |
| trim_code_n7, search_band_n7, vctrl_lock_n7_v (V) | none | 23, 27, 0.3370 | 25, 12, 0.3162 | 47, 19, 0.3337 | 10, 27, 0.3400 |
| trim_code_n8, search_band_n8, vctrl_lock_n8_v (V) | none | 23, 30, 0.3252 | 25, 18, 0.3083 | 47, 24, 0.2717 | 10, 31, 0.3109 |
| lock_us_n6, lock_us_n7, lock_us_n8 (us) | none | 2.986, 2.726, 2.982 | 2.982, 2.982, 2.982 | 2.726, 2.982, 2.726 | 2.982, 2.726, 3.062 |
| model_ring_rail_sensitivity | none | 0.328 | 0.345 | 0.621 | -0.6899 |
| model_ring_current_ma (mA) | none | 1.807 | 3.062 | 1.978 | 2.847 |
| model_ring_edge_ps (ps) | none | 56.42 | 61.55 | 62.31 | 55.48 |
| model_iu_ua (uA) | none | 4.745 | 7.479 | 6.351 | 4.865 |
| model_iu_spread_pct (%) | none | 34.95 | 88.56 | 111.5 | 15.04 |
| model_reset_ps (ps) | none | 44.06 | 40.65 | 55.25 | 33.82 |
| model_ref_delay_ps (ps) | none | 27.84 | 24.81 | 32.66 | 21.67 |
| model_div_delay_ps (ps) | none | 26.09 | 23.41 | 30.96 | 20.61 |
| model_vpre_lo (V) | none | 0.2041 | 0.2079 | 0.2144 | 0.203 |
| model_vpre_mid (V) | none | 0.3252 | 0.3245 | 0.3244 | 0.3252 |
| model_vpre_hi (V) | none | 0.4473 | 0.4415 | 0.4379 | 0.4477 |
| model_tau_pre_ns (ns) | none | 23.75 | 11.91 | 14.63 | 21.11 |
| model_preset_offset_mv (mV) | none | 4.73 | 0.1325 | 0.7747 | 1.969 |
| model_r_kohm (kohm) | none | 7.08 | 4.72 | 4.72 | 7.08 |
| model_c1_pf (pF) | none | 8.36 | 6.84 | 6.84 | 8.36 |
| model_c2_ff (fF) | none | 418 | 342 | 342 | 418 |
| model_cnt_delay_ps (ps) | none | 59.21 | 47.34 | 60.55 | 47.46 |
| model_divider_delay_ps (ps) | none | 170.3 | 128.8 | 177 | 125.4 |
| model_ldo_start_ns (ns) | none | 5.268 | 3.405 | 4.175 | 3.858 |
| model_ldo_settle_ns (ns) | none | 17.83 | 9.124 | 9.851 | 13.85 |
| model_ldo_tau_ns (ns) | none | 5.456 | 2.484 | 2.465 | 4.338 |
| model_ring_band_n6, n7, n8 | none | 23, 27, 30 | 4, 12, 18 | 13, 19, 24 | 23, 28, 31 |
| bench CPU time (s) | | 342 | 294 | 286 | 380 |

rj_ps, sij_pp_ps and div_range_err_pct are not printed, because the noise estimate, the supply
path and the range prediction are not built yet (signoff/pending). `signoff sim` therefore exits
with 1 at every crossing for those three rows alone.

Every cold start locks within 2.73 to 3.06 us. At X1 the one failed case is the target a quarter
step below the centre of band 27, which locks at 0.295 V on the flat part of the band's curve and
gives 10.18 MHz, as the same case gives 10.51 MHz at ss_cold
(doc/failures/bandwidth-band-position.md). Every other case at X1 lies within 13.65 to 19.65 MHz.

At X3 the ring's gain at the lock points is about half that of ss_hot, the trim sets code 47 at
every ratio, and the pump delivers only about half of 47 units at that code. The bandwidth falls
to 12.02 to 12.63 MHz at the three ratios, to 10.97 to 11.56 MHz at three targets of the band-step
sweep, and to 9.96 to 12.63 MHz over the window sweep, whose floor is 13 MHz
(doc/failures/crossing-bandwidth-low-r.md). The model takes the pump current at code 47 from a
straight line between its curves at codes 24 and 63, which reads about 10% above an operating
point at that code, so these bandwidths are high by about as much.

At X4 the ring's gain is about twice that of ff_cold (3.4 to 4.4 GHz/V at the lock points) and the
trim sets code 10 at every ratio, the lowest code that the cases accept, with 13.3 to 16.8 MHz over
every case. The search takes band 31, the top band, at N = 8, so the ring has no band to spare
there.

The ring's rail sensitivity reads 0.621 at X3, against 0.241 at ss_hot, and -0.690 at X4, against
0.372 at ff_cold. It is information for the supply-jitter estimate and gates nothing yet. The
negative value at X4 comes from the model bench's rail points, which last about two ring cycles
each, and was not investigated further.

With the raised iteration limit the pump deck took 71 s of CPU at X1 and 48 s at X4, against 11 s
for the unchanged deck at X2 and X3. The CPU time at X4 also includes the reruns of the first ring
staircase at a 1 ps step and of the regulator start at a 2 ps step (ring 250 s, regulator 29 s).

## Ring

Ring bench (benches/ring.py) with the loop's next stage on the outputs of div2, run from a clone of
commit 9b1156a with the bench's new load and the ring bench's cell list as they are in the tree
now (commit ff70304).

Limits: f_low at most 3.0 GHz, f_high at least 4.0 GHz, worst overlap at least 20% of a step. No
crossing misses a row. The nominal corner beside each crossing is the run of the same bench at that
corner without `--at`.

| Crossing | Corner and settings | f_low (GHz) | f_high (GHz) | Worst overlap (%) | Kvco at 3 GHz (GHz/V) | Rail sensitivity (%/%) | Least band span (steps) | Bench CPU (s) |
|---|---|---|---|---|---|---|---|---|
| X1, slow and cold at the highest supply | ss_cold, vdd = 0.735 | 1.482 | 4.649 | 295 | 1.66 | 0.43 | 3.88 | 150 |
| (nominal) | ss_cold | 1.475 | 4.654 | 292 | 1.67 | 0.43 | 3.84 | 171 |
| X2, fast and hot at the lowest supply | ff_hot, vdd = 0.665 | 2.546 | 6.298 | 383 | 1.42 | 0.39 | 4.75 | 89 |
| (nominal) | ff_hot | 2.546 | 6.294 | 385 | 1.42 | 0.39 | 4.76 | 130 |
| X3, slow devices with low R and C | ss_hot, rscale = 0.8, cscale = 0.9 | 2.167 | 5.366 | 138 | 0.78 | 0.67 | 2.36 | 134 |
| (nominal) | ss_hot | 1.466 | 4.427 | 246 | 1.41 | 0.32 | 3.38 | 142 |
| X4, fast devices with high R and C | ff_cold, rscale = 1.2, cscale = 1.1 | 1.382 | 5.065 | 914 | 3.80 | -0.72 | 9.95 | 190 |
| (nominal) | ff_cold | 2.531 | 6.563 | 475 | 1.72 | 0.41 | 5.66 | 124 |

Bands and control voltage for the loop frequencies at the crossings:

| Crossing | 3.0 GHz | 3.5 GHz | 4.0 GHz |
|---|---|---|---|
| X1 | band 23 at 0.351 V | band 27 at 0.342 V | band 30 at 0.334 V |
| X2 | band 4 at 0.330 V | band 12 at 0.322 V | band 18 at 0.314 V |
| X3 | band 13 at 0.349 V | band 19 at 0.343 V | band 24 at 0.277 V |
| X4 | band 23 at 0.335 V | band 28 at 0.311 V | band 31 at 0.319 V |

### What the ring crossings show

The supply alone (X1, X2) moves the ring by a few MHz, because VRING is held at 0.55 V and VDD only
sets the band bits and the buffers.

R and C move it far more than the corner's process does. At X3 the always-on footer R1 (160 ohm)
carries a larger share of the stage current, so Kvco at 3 GHz falls to 0.78 GHz/V, the least band
span to 2.36 steps and the overlap to 138%, and the rail sensitivity about doubles to 0.58 to 0.67 %/%
over bands 0, 15 and 31.

At X4 the ring runs at 0.61 to 0.69 of its ff_cold frequency at VCTRL 0.325 V (bands 0, 15 and 31)
and at 0.55 at the bottom of band 0, where 10% more C alone would slow it by less than 10%, and its
frequency falls as VRING rises (-0.59 to -0.72 %/% over bands 0,
15 and 31). Kvco at 3 GHz is 3.80 GHz/V and 4.0 GHz needs band 31, the top band, at 0.319 V. A rerun
of band 15 at VCTRL 0.325 V with the nodes of the first stage saved (the ring_scale.sp deck of each
run, with band 15 and VCTRL set in the deck, VRING set by alter, 3 ns a run, measured over the last
1.5 ns) gave:

| Run | VRING (V) | Frequency (GHz) | SN mean (V) | SN peak (V) | Ring current (mA) |
|---|---|---|---|---|---|
| ff_cold | 0.55 | 3.712 | 0.058 | 0.162 | 2.74 |
| ff_cold | 0.5555 | 3.724 | 0.060 | 0.166 | 2.83 |
| X4 | 0.55 | 2.341 | 0.067 | 0.185 | 2.62 |
| X4 | 0.5555 | 2.325 | 0.069 | 0.189 | 2.71 |

The stage delay (CKP to P1) grows from 44 to 46 ps to 69 to 76 ps while the ring current falls by
4%, and the footer node SN rises higher on each falling edge. The likely cause is the balance that
the ring page describes under rail sensitivity: the main pull-downs work through SN, the
cross-coupled NMOS do not, and with R1 at 240 ohm the main inverter overcomes the cross-coupled pair
with less margin, which also grows with the rail. This reading was not checked further (for example
by sweeping rscale), and no cell was changed. No row fails, but a Kvco of 3.8 GHz/V and a negative
rail sensitivity at this crossing matter to the trim range of the pump and to the supply-induced
jitter, which the model takes from the nominal corners.

## Not run

The loop bench is the whole IP in transistors with the model and is no
block bench, so it was left out, and so was the logic bench, which has no corners. The deck changes of the model bench are in the tree now (commit 2b64b2b), except the iteration
limit of the preset deck, which was replaced by a power-up from zero
(doc/failures/model-presets-operating-point.md). The crossings were not run again with them.
