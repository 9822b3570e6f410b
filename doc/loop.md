# Closed loop

The closed loop in transistors (benches/loop.py) simulates the whole IP, spice/aucqua.spice, with
every analog block in transistors: bias, regulator, ring, divide-by-two, divn, output buffers,
detector, pump and filter. The control logic, rtl/ctrl.sv unchanged, runs beside it in Icarus
Verilog through ngspice's d_cosim and drives PRE_EN and CP_EN. The loop bench of the sign-off
configuration runs it through benches/model_bench.py --loop, after the model's cold start at
N = 7, with the band and pump code that the logic chose there, and then compares the model's step
response with it (doc/model.md). benches/loop.py run on its own chooses the band by its own
search and uses code 24. The bench feeds VDD, VBG through 2 kohm and REF through 100 ohm with
20 ps edges, and loads each clock output with a 20 fF stub. BAND, ICP, NSEL, LDO_EN and PRE_SEL
come from DC sources, and the bench checks that the logic holds the same codes. It runs at every
corner that signoff gives it.

The loop is not powered up from zero. It starts from the preset, as the sequencer leaves it at the
end of RELEASE_SETTLE: PRE_EN high, VCTRL and the filter's C1 node at VPRE (VPRE_MID), every block
at its operating point and the ring and dividers already running. The logic then releases the loop
on a falling REF edge chosen so that DIV lags REF by a set step at the first REF edge. The loop
therefore corrects that phase step together with the frequency error of the chosen band at
VPRE_MID, which the band search keeps near half a band step or below.

```
 VDD (corner) ---------------------------+
 VBG 0.45 V --- 2 kohm -----------------+|
 REF PULSE, 20 ps edges --- 100 ohm ---+||        +--> CKI, CKIB, CKQ, CKQB, CNT, DIV
 BAND, ICP, NSEL, LDO_EN, PRE_SEL ----+|||        |    each with a 20 fF stub
                                      ||||        |
 ctrl (d_cosim) -- PRE_EN, CP_EN ----+||||        |
     ^                               [ xip  aucqua  ]--> VCTRL
     +---- REF, DIV, CNT ------------ .ic on the ring and divider nodes, the bias outputs,
                                      VRING, the pass gate, VBGF, VCTRL and C1
```

## Control logic in the loop

benches/loop_ctrl.sv is the top-level module that d_cosim loads. It instantiates ctrl and drives
its reset and register port. Its inputs are REF, DIV and CNT of the IP, and its outputs are ctrl's
pre_en and cp_en. The bench compiles it with rtl/ctrl.sv in the run folder
(`iverilog -g2012 -s loop_ctrl`), with the run's band, pump code, nsel, PRESET_SETTLE and clock
switch time passed as parameters (`-P`).

| Element | Input | Output | Setting |
|---|---|---|---|
| adc_bridge | REF, DIV and CNT at the IP's pins | ref_in, div_in, cnt_in | threshold VDD/2 both ways, rise and fall delay 1 ps |
| d_cosim, ivlng | ref_in, div_in, cnt_in | pre_en, cp_en | output delay 1 ps |
| dac_bridge | pre_en, cp_en | PRE_EN, CP_EN | 0 and VDD, 30 ps rise and fall, unknown as 0 |

Every delay is set, because the XSPICE bridges and d_cosim default to 1 ns. The adc_bridge sees a
crossing at the first time point past the threshold, so an edge reaches the logic 1 ps after that
point, at most one time step (2 ps) after the crossing. A release on a REF falling crossing
therefore reaches the mid-point of CP_EN 17 to 19 ps later (1 ps, 1 ps, half the 30 ps ramp and up
to one step).

Between reset and RELEASE_SETTLE the sequencer spends two synchroniser cycles, one cycle in OFF and
100 cycles in POWER, which would take 400 ns of REF. POWER_WAIT cannot shorten the first POWER
wait, because the OFF to POWER edge loads the timer before any write can land. The harness
therefore clocks ctrl from its own clock of 2 ps period for the first 0.21 ns. This is legal only
because the RTL has no delays, and it makes no timing statement. On that clock it releases rst_n
after two cycles, writes PRESET_SETTLE and then CONTROL (manual mode, the manual band and pump code,
nsel) during POWER, and runs until STATUS reads RELEASE_SETTLE and pre_en has risen on the falling
edge. At the switch time, the first time at or after 0.5 ns at which REF is low and at least
100 ps from its edges, ref_clk moves from that clock to REF while both are low.

PRESET_SETTLE is the number of rising REF edges between the switch and the chosen enable. The
last of them ends RELEASE_SETTLE, and on the following falling edge, the enable, ctrl raises
cp_en and drops pre_en. The probe uses the same harness with PRESET_SETTLE at 1000 and REF held
low, so the logic stays in RELEASE_SETTLE with PRE_EN high and the probe matches the closed loop
up to the enable.

The bench fails unless all of these hold in the closed-loop run:

- CP_EN rises exactly once, and PRE_EN falls exactly once, each 16.5 to 19.5 ps after the REF
  falling crossing nearest the chosen enable (17 ps plus one time step, with 0.5 ps for the
  interpolation of the crossings), and that crossing lies within 10 ps of the time the bench chose.
- the harness prints exactly one release line, 0 to 3.5 ps after that REF crossing, and in it ctrl
  holds the state LOOP (11), the band and pump code of the DC sources (a code below 8 as 8), nsel
  of the ratio, pre_sel 1 (VPRE_MID), ldo_en 1 and pre_en 0.
- the harness reports no error (a start-up clock that ends after the switch time, or pre_en not high in
  RELEASE_SETTLE), which the bench's log check catches.

CNT drives ctrl's count domain through its bridge, although no lock check falls within the run.
It costs nothing measurable: at tt the probe took 131.8 s of CPU with the logic and 132.7 s with
the former sources, run side by side, with the same number of time points.

## Procedure

1. Band choice. The ring with its divide-by-two load runs at VPRE_MID (0.325 V) for a binary search
   over BAND, the same search that the sequencer will make, and keeps the nearer of the two bands
   that bracket 3.5 GHz (N = 7). Two more runs at VPRE_MID ± 50 mV give the local Kvco and the
   VCTRL that would give 3.5 GHz, which is only printed (loop_vctrl_lock_v). In the loop bench the
   band and code come from the model's cold start instead.
2. Ring load. The ring, divide-by-two, divn and output buffers run for 6 ns on an ideal 0.55 V rail
   at VPRE_MID, from `.ic` on CKP and CKN with `uic`. The mean VRING current over the last DIV
   period sets the resistor that stands in for the ring in step 3.
3. Preset. Bias, regulator, detector (EN low), pump (CP_EN low) and filter, with PRE_EN high, PRE_SEL
   at VPRE_MID and the ring as that resistor, power up from zero: VDD ramps up in 1 ns with `uic`,
   the high control bits follow it, and the run lasts 250 ns, so the filter charges to VPRE through
   its own presets. VBGF, the regulator's VBG filter node on 4.7 Mohm, starts at VBG by `.ic`,
   because from zero it would charge over microseconds. Where ngspice reports a time step too
   small, the run is repeated with a 5 ns ramp. Each held node must move by less than 0.5 mV over
   the last 20 ns. The run gives IBL, VBP, VBN, VPRE, VRING, the pass gate, VBGF, VCTRL and C1
   (doc/failures/loop-static-point-power-up.md).
4. Start state. The ring run of step 2 is repeated at the VCTRL of step 3 and gives the voltage of
   every node of the ring and dividers at its last time point.
5. Probe. The whole IP runs with `.ic` on every start node, REF low and the logic held in
   RELEASE_SETTLE, for about 10 ns. The `.ic` values hold the nodes while ngspice solves the
   operating point and are released at time zero, so the devices' internal nodes agree with their
   terminals (with `uic` they do not, see doc/failures/loop-operating-point.md). PRE_EN is low in
   that operating point, because the bridge starts at 0, so VCTRL, C1 and VPRE are not joined by a
   switch that is on (doc/failures/loop-held-nodes.md), and PRE_EN rises at 0.23 ns. Where the
   operating point under the held nodes fails, the probe is repeated with VCTRL and C1 moved
   together by 1 mV and then 2 mV each way (doc/failures/loop-probe-operating-point.md).
6. Closed loop. The same deck with REF running. REF is placed so that its first rising edge after
   the enable is PHASE_STEP (70 ps) ahead of a DIV edge of the probe, and the enable is the falling
   REF edge half a period before, no earlier than 3 ns. PRESET_SETTLE is set so that the logic
   releases the loop on that edge. The detector is held in reset and the pump steers into its dump
   node until the enable, so DIV's edges up to the enable are exactly those of the probe. The run
   then lasts 65 reference cycles, 45 to settle and 20 for the lock window.

All edge times are mid-supply crossings. Because the regulator starts at its loaded operating
point, VRING stays close to its mean over the lock window from time zero.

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
| loop_enable_lag_ps | CP_EN's rising crossing minus the chosen REF falling crossing |
| loop_preset_lag_ps | PRE_EN's falling crossing minus the chosen REF falling crossing |
| loop_preset_settle | PRESET_SETTLE written to the logic |
| loop_vpre_v | VCTRL at the end of the preset power-up, the loop's start |
| loop_start_error_mhz | ring frequency over the last DIV period of the probe minus 3.5 GHz |

The bench also prints the band (loop_band) and its own CPU time. It writes loop_figures.json with
the figures and one entry per REF cycle, which doc/plot_lock.py reads.

## Calling the loop from another bench

`transistor_loop(settings, band, icp, ratio, phase_step)` runs steps 2 to 6 for a given band, pump
code, divide ratio N (6 to 8) and phase step in seconds (positive when DIV lags REF). `settings`
is the corner from `ngspice.corner()`. The loop always starts from the preset. It returns a
dictionary.

| Key | Contents |
|---|---|
| figures | the figures of the table above, in ps, mW, V and MHz as named |
| cycles | per REF cycle after the enable: ref_edges_s, offsets_s (DIV minus REF), vctrl_v and c1_v at each REF edge |
| enable_s | the chosen REF falling crossing on which the logic releases the loop |
| switch_s | time at which the logic's clock moves to REF |
| ring_start_ghz | ring frequency on the start run at the preset |
| ring_current_ma, load_current_ma | mean VRING current on the start run at the preset and at VPRE_MID |
| ring_closed_start_hz | ring frequency over the last DIV period of the probe, before the enable |
| vctrl_start_v | the start VCTRL that was used, which can differ from the preset by 1 or 2 mV |

`static_point(settings, vctrl, icp, load_ohm)` and `loop_deck(..., enable, stop, title, logic=None)`
keep their former use for benches/supply_check.py: with a VCTRL given, the static point forces it
with PRE_EN low, and without a compiled harness the deck holds PRE_EN low and raises CP_EN by a
50 ps PWL edge at enable.

## Results in CI

The `signoff run signoff/aucqua.toml` of `.ci/run` in a fresh clone of commit 863198e (schematic
netlists, 45 settling cycles, N = 7, phase step 70 ps):

| Corner | lock_err_ps | count_err | sign_ok | power_mw | step_err_pct | Initial offset | Bench CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.285 | 0 | 1 | 2.22 | 9.15 | 70.63 ps | 3000 s |
| ss_hot | 3.90 | 0 | 1 | 1.84 | 8.71 | 70.44 ps | 2879 s |
| ss_cold | 0.911 | 0 | 1 | 1.73 | 6.81 | 70.37 ps | 3007 s |
| ff_hot | stopped | | | | | | |
| ff_cold | stopped | | | | | | |

At ff_hot the closed-loop run stopped with a time step too small on a CNT edge 2 ns after the
release (doc/failures/loop-cnt-edge-step.md), and at ff_cold the Icarus shim stopped on a time step
that ngspice took back at the release (doc/failures/loop-cosim-time-reversal.md). The run is now
repeated at a 1.5 ps longest step when either happens. Each failing deck, rerun by hand at 1.5 ps,
got past the point where it had stopped. The whole loop bench with the repeat was started at ff_hot
and ff_cold after the run. The ff_cold run was stopped unfinished to free the machine. At ff_hot the
repeat at 1.5 ps was stopped by benches/ngspice.py's own 3600 s limit on one ngspice run
(build/coord/loop_ffhot, on a loaded machine), so the repeat as committed does not yet serve.

## Results

Loop bench, `signoff sim signoff/aucqua.toml loop --corner NAME --out build/cosim/NAME` on the
working tree of 2026-12-21 (commit ce0f9fa with the changes described here), schematic netlists,
N = 7, phase step 70 ps, band and code from the model's cold start through the logic. The machine
was shared with other simulations (load average 7 to 14 on 8 cores), so the CPU times are about
1.8 times those of a quieter machine: the probe, 10 ns of the whole IP, took 132 s here, where an
earlier run of the same length took 72 s.

| Corner | Settling cycles | Band, code | Start error | lock_err_ps | count_err | sign_ok | Initial offset | Final offset | power_mw | VRING | step_err_pct | Loop CPU | Bench CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 22, 22 | -17.9 MHz | 2.30 | 0 | 1 | 70.63 ps | -3.04 ps | 2.18 | 0.552 V | 10.46 | 1990 s | 2338 s |
| ss_hot | 25 | 27, 27 | -55.1 MHz | 20.34 | 0 | 1 | 70.45 ps | -1.08 ps | 1.81 | 0.553 V | 9.28 | 1896 s | 2236 s |
| ss_hot | 35 | 27, 27 | -55.1 MHz | 8.80 | 0 | 1 | 70.45 ps | -4.09 ps | 1.80 | 0.553 V | 8.55 | 2243 s | 2581 s |
| ss_cold, cwire 0.3f | 25 | 27, 24 | -72.0 MHz | 26.91 | 0 | 1 | 70.48 ps | 1.09 ps | 1.70 | 0.552 V | 12.16 | 1968 s | 2324 s |

The start error is the ring's frequency at the preset, over the last DIV period of the probe,
minus 3.5 GHz. Loop CPU is that of the transistor part (preset, probe, closed loop and model
comparison), bench CPU the whole bench's with the model part. In every run the logic released the
loop on the chosen edge: CP_EN rose and PRE_EN fell 17.99 ps after the REF falling crossing, with
PRESET_SETTLE 1, and the logic held the band and code of the sources. The pass device took
0.35 mW at tt and 0.21 mW at ss_hot.

With 20 settling cycles, as before the preset start, a first tt run (static point still an
operating point) gave lock_err_ps 4.91 and step_err_pct 10.94. The frequency error of the preset
adds a slow tail to the phase step, which decays with the filter's zero (R·C1 = 45 ns, about
eleven REF cycles). At ss_hot the band at VPRE_MID runs 55 MHz (1.6%) slow, DIV then drifts by
63 ps a cycle, and the offset peaks at 139 ps on the third cycle after the release. Moving the
20-cycle lock window within the same waveforms gives the spread below (ps). The bench first settled
for 35 cycles, which left 8.80 ps at ss_hot, and now settles for 45, where the same rate predicts
about a third of that.

| Settling cycles | 10 | 15 | 20 | 25 | 30 | 35 |
|---|---|---|---|---|---|---|
| tt | 19.0 | 9.21 | 4.43 | 2.30 | | |
| ss_hot | 78.7 | 49.9 | 31.6 | 20.3 | 13.2 | 8.80 |
| ss_cold, cwire 0.3f | 104 | 64.9 | 41.5 | 26.9 | | |

The ss_hot row up to 25 cycles is the same in both ss_hot runs. At ss_cold with the doubled wire
load the preset ran 72 MHz slow, and the spread falls by about 1.55 times for every five cycles,
so 35 cycles would leave about 11 ps there (an estimate, not run, doc/wireload.md). The tt and
doubled-load ss_cold runs were made with 25 cycles before the ss_hot result was known, and were
not repeated with 35. ff_hot, ff_cold and ss_cold at the nominal wire load were not run.

The model's step response from the same start (the ring's frequency and the first offset of the
probe, VCTRL and C1 equal, as the preset leaves them) follows the transistors within 8.6 to 12.2%.
doc/plots/lock_transient_tt.png shows the loop bench at tt of the CI run of 863198e, with 45 settling cycles: VCTRL, PRE_EN and
CP_EN as the logic drove them, and DIV minus REF with the model's offsets.

## Before the logic and the preset

The CI run of commit 10fffe6 started the loop at the VCTRL of lock (about 0.33 to 0.36 V) with
PRE_EN held low and CP_EN from a PWL source, 20 settling cycles, and gave lock_err_ps of 1.03 to
3.87 (tt 2.52), count_err 0, sign_ok 1, step_err_pct 12.5 to 17.2, 2.17 mW at tt and 906 to 997 s
of bench CPU a corner.

## Run time

In the CI run of 863198e the loop bench took 2879 to 3007 s of CPU a corner, with every bench of the
run sharing the eight cores (the model bench, for comparison, took 703 to 832 s there against 400 to
508 s in the run of 10fffe6). That is over the 30 minutes a corner within which the specification
wants the closed loop in transistors, and the two-run scheme that would stand in is not built; the
case stands in signoff/pending (loop-cpu). The tt run took 60 minutes of wall time, at the bench's
former time-out, which is now 100 minutes. Of the added cost, 25 settling cycles are about 575 s at
the 23 s a cycle of the run of 10fffe6, and the power-up of the static blocks about 30 s. The rest
was not measured apart. The bridges' events on CNT, every 285 ps, each cut the time step and are a
likely share. A larger time step than 2 ps was not tried.
