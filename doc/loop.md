# Closed loop

The closed loop in transistors (benches/loop.py) simulates the whole IP, spice/aucqua.spice, with
every analog block in transistors: bias, regulator, ring, divide-by-two, divn, output buffers,
detector, pump and filter. The loop bench of the sign-off configuration runs it through
benches/model_bench.py --loop, after the model's cold start at N = 7, with the band and pump code
that the logic chose there, and then compares the model's step response with it (doc/model.md).
benches/loop.py run on its own chooses the band by its own search and uses code 24. The bench feeds VDD, VBG through 2 kohm and REF through 100 ohm with 20 ps edges, loads each
clock output with a 20 fF stub, and sets the control bits from the sources that the logic will
later replace. It runs at every corner that signoff gives it.

The loop is not powered up from zero. It starts from presets, with every block near its operating
point and the ring and dividers already running, and the pump is enabled a few nanoseconds later
with DIV placed a chosen step behind REF. The first phase error is therefore set by the bench and
not by the dividers' start-up state.

```
 VDD (corner) ---------------------------+
 VBG 0.45 V --- 2 kohm -----------------+|
 REF PULSE, 20 ps edges --- 100 ohm ---+||        +--> CKI, CKIB, CKQ, CKQB, CNT, DIV
 CP_EN PWL, 50 ps edge ---------------+|||        |    each with a 20 fF stub
 BAND, ICP, NSEL, LDO_EN, PRE_SEL ---+||||        |
 PRE_EN low                         [ xip  aucqua  ]--> VCTRL
                                     .ic on the ring and divider nodes, the bias outputs,
                                     VRING, the pass gate and C1
```

## Procedure

1. Band choice. The ring with its divide-by-two load runs at VPRE_MID (0.325 V) for a binary search
   over BAND, the same search that the sequencer will make, and keeps the nearer of the two bands
   that bracket 3.5 GHz (N = 7). Two more runs at VPRE_MID ± 50 mV give the local Kvco and the
   VCTRL that gives 3.5 GHz.
2. VCTRL correction. The ring, divide-by-two, divn and output buffers run for 6 ns on an ideal
   0.55 V rail at that VCTRL, from `.ic` on CKP and CKN with `uic`. The ring frequency over the
   last DIV period corrects VCTRL through the Kvco of step 1, because the band sweep leaves out the
   load of divn and the buffers.
3. Start state. The same ring run at the corrected VCTRL gives the voltage of every node of the
   ring and dividers at its last time point, and the mean VRING current over its last DIV period.
   An operating point of bias, regulator, detector (EN low), pump (CP_EN low) and filter, with the
   ring replaced by a resistor that draws that current at 0.55 V and VCTRL forced, gives IBL, VBP,
   VBN, VPRE, VRING, the regulator's pass gate and the filter's C1 node.
4. Probe. The whole IP runs with `.ic` on every start node, REF low and CP_EN low, for about 10 ns.
   The `.ic` values hold the nodes while ngspice solves the operating point and are released at
   time zero, so the devices' internal nodes agree with their terminals (with `uic` they do not,
   see doc/failures/loop-operating-point.md). Of the static blocks only IBL, VBP, VBN, VPRE,
   VRING, the regulator's pass gate and C1 are held. Their other nodes are left to the operating
   point, because holding two nodes joined by a switch that is on makes the matrix singular
   (doc/failures/loop-held-nodes.md).
   Where the operating point under the held nodes fails, the probe is repeated with VCTRL and C1
   moved together by 1 mV and then 2 mV each way (doc/failures/loop-probe-operating-point.md).
5. Closed loop. The same deck, now with REF running and CP_EN rising with a 50 ps edge. The detector
   is held in reset and the pump steers into its dump node until the enable, so DIV's edges up to
   the enable are exactly those of the probe. REF is placed so that its first rising edge after the
   enable is PHASE_STEP (70 ps) ahead of a DIV edge of the probe, and CP_EN rises at the mid-supply
   crossing of the falling REF edge half a period before, no earlier than 3 ns. The run then lasts
   40 reference cycles, 20 to settle and 20 for the lock window.

All edge times are mid-supply crossings. Because the regulator starts at its loaded operating
point, VRING stays within 0.3 mV of its mean over the lock window from time zero (runs below).

| Figure | Definition |
|---|---|
| lock_err_ps | spread (largest minus smallest) of the DIV-to-REF offset at the rising edges over the lock window |
| count_err | absolute difference of DIV and REF rising edges over the last ten reference cycles, counted between mid-period points |
| sign_ok | 1 when the filter's C1 node (the integral of the pump charge) moves from the enable to the third REF edge after the first one in the direction that cancels the initial offset, and the final offset is below half the initial one |
| power_mw | mean VDD current times VDD over the lock window, every block included (the ring rail is drawn from VDD through the regulator) |
| pass_share_mw | mean power in the regulator's pass device over the lock window |
| loop_vring_v | mean VRING over the lock window |
| loop_initial_offset_ps | DIV minus REF at the first REF edge after the enable (positive when DIV lags) |
| loop_initial_miss_ps | loop_initial_offset_ps minus PHASE_STEP |
| loop_final_offset_ps | DIV minus REF at the last REF edge |

The bench also prints the band (loop_band), the VCTRL of the band sweep (loop_vctrl_preset_v), the
corrected start VCTRL (loop_vctrl_start_v) and its own CPU time. It writes loop_figures.json with
the figures and one entry per REF cycle, which doc/plot_lock.py reads.

## Calling the loop from another bench

`transistor_loop(settings, band, icp, vctrl, ratio, phase_step)` runs steps 3 to 5 for a given
band, pump code, start VCTRL, divide ratio N (6 to 8) and phase step in seconds (positive when DIV
lags REF). `settings` is the corner from `ngspice.corner()`. It makes no VCTRL correction of its
own, so the caller passes the VCTRL at which it wants the loop to start. It returns a dictionary.

| Key | Contents |
|---|---|
| figures | the figures of the table above, in ps, mW and V as named |
| cycles | per REF cycle after the enable: ref_edges_s, offsets_s (DIV minus REF), vctrl_v and c1_v at each REF edge |
| enable_s | time at which CP_EN starts to rise, the start of the closed loop |
| ring_start_ghz | ring frequency on the start run |
| ring_current_ma | mean VRING current on the start run |
| ring_closed_start_hz | ring frequency over the last DIV period of the probe, before the enable |
| vctrl_start_v | the start VCTRL that was used, which can differ from the one passed by 1 or 2 mV |

## Results of benches/loop.py alone

`signoff sim signoff/aucqua.toml loop --corner NAME` with the loop bench still pointing at
benches/loop.py, one corner at a time before the bench was moved into the model bench's script,
schematic netlists, N = 7 (3.5 GHz ring, 1.75 GHz outputs), pump code 24, phase step 70 ps. The CPU time is the bench's
own, with other simulations sharing the 8 cores.

| Corner | Band | lock_err_ps | count_err | sign_ok | Initial offset | Miss | Final offset | power_mw | Pass device | VRING | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22 | 2.33 | 0 | 1 | 70.04 ps | +0.04 ps | -3.86 ps | 2.20 | 0.35 mW | 0.551 V | 1060 s |
| ss_hot | 27 | 4.82 | 0 | 1 | 70.04 ps | +0.04 ps | -6.98 ps | 1.77 | 0.21 mW | 0.553 V | 850 s |
| ss_cold | 27 | 0.32 | 0 | 1 | 70.00 ps | +0.00 ps | -6.19 ps | 1.69 | 0.21 mW | 0.551 V | 980 s |
| ff_hot | 12 | 2.96 | 0 | 1 | 69.99 ps | -0.01 ps | -1.82 ps | 3.07 | 0.57 mW | 0.552 V | 946 s |
| ff_cold | 12 | 1.58 | 0 | 1 | 69.98 ps | -0.02 ps | -0.94 ps | 2.90 | 0.55 mW | 0.551 V | 1054 s |

The pump was enabled at 3.23 to 3.29 ns, and at 5.22 ns at ff_hot, where the DIV edge of the
probe that an enable at 3 ns would have needed came slightly too early. Power is 1.7 to 3.1 mW
against a budget of 6.8 mW, because the ring draws about 2 mA rather than the 5 mA that the plan
allowed.

At ff_cold the detector held UP and DN below 10 uV and RST at VDD until the enable. The first REF
edge after it raised UP for 102 ps and DN for the 31 ps reset pulse, and VCTRL rose by up to
30 mV, the right way for a lagging DIV. The earlier failure at this corner is described in
doc/failures/loop-ff-cold-enable.md.

## Results in the loop bench

The loop bench of the `signoff run signoff/aucqua.toml` of `.ci/run` in a fresh clone of commit
10fffe6, schematic netlists, N = 7, phase step 70 ps, with the band and code from the model's cold
start through the logic. The start holds VBGF, the node of the ldo's VBG filter, beside the other
held nodes (doc/failures/loop-probe-vbg-filter.md).

| Corner | Band, code | lock_err_ps | count_err | sign_ok | Initial offset | Final offset | power_mw | Pass device | VRING | step_err_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22, 22 | 2.52 | 0 | 1 | 70.06 ps | -3.84 ps | 2.17 | 0.35 mW | 0.551 V | 13.26 | 1023 s |
| ss_hot | 27, 27 | 3.87 | 0 | 1 | 70.03 ps | -7.06 ps | 1.80 | 0.21 mW | 0.553 V | 17.20 | 966 s |
| ss_cold | 27, 24 | 1.03 | 0 | 1 | 69.99 ps | -6.35 ps | 1.69 | 0.21 mW | 0.551 V | 14.88 | 1035 s |
| ff_hot | 12, 25 | 2.67 | 0 | 1 | 69.98 ps | -1.85 ps | 3.08 | 0.57 mW | 0.552 V | 12.53 | 962 s |
| ff_cold | 12, 22 | 1.70 | 0 | 1 | 69.94 ps | -0.91 ps | 2.87 | 0.55 mW | 0.551 V | 12.89 | 1045 s |

The CPU time is the whole loop bench's, the model part included. The earlier CI run of commit
3385243, before the VBG filter, gave 0.89 to 4.25 ps and 8.8 to 16.7%.

## Run time

A power-up from zero with the pump released at 16 ns took 1677 to 1792 s a corner. The start from
presets takes 850 to 1060 s. In the tt run the band choice took 42 s, the two start runs and the
operating point 26 s, the probe (10 ns) 72 s and the closed loop (163 ns) 922 s.

Shorter settling was judged from the five runs above by moving the 20-cycle lock window earlier
within the same waveforms. The bench keeps 20 settling cycles, because the loop's undershoot after
the first correction (-7 to -26 ps at the seventh to tenth cycle) decays slowly through the
filter's zero.

| Settling cycles | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 10 | 7.07 | 11.36 | 0.80 | 19.60 | 8.70 |
| 12 | 5.95 | 9.90 | 0.70 | 14.99 | 6.70 |
| 15 | 4.26 | 7.64 | 0.52 | 8.84 | 4.05 |
| 20 | 2.33 | 4.82 | 0.32 | 2.96 | 1.58 |

The table gives lock_err_ps in ps. A larger time step than 2 ps was not tried.
