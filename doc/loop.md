# Closed loop

The closed loop is judged in two runs at each corner, because the whole IP in transistors from the
preset took 48 to 50 CPU minutes a corner (the CI run of 863198e, see Run time), over the 30 minutes
within which the specification wants it. Both runs are made by benches/loop.py, called from
benches/model_bench.py --loop after the model's cold start at N = 7, with the band and pump code
that the logic chose there. benches/loop_compare.py then compares the model's step response with
the second run (doc/model.md).

| Run | Ring and dividers | Other blocks | Logic | Start | Length | Figures |
|---|---|---|---|---|---|---|
| settling | behavioural, from the model's curve of the band at the corner | schematic transistors | ctrl in d_cosim, drives PRE_EN and CP_EN | the preset, DIV 70 ps behind REF | 65 REF cycles | lock_err_ps |
| lock | schematic transistors | schematic transistors | none, PRE_EN low, CP_EN from a PWL edge | every node from block runs at the settling run's lock VCTRL, DIV 70 ps behind REF | 10 REF cycles | count_err, sign_ok, power_mw, step_err_pct |

Both runs feed VDD, VBG through 2 kohm and REF through 100 ohm with 20 ps edges. BAND, ICP,
NSEL, LDO_EN and PRE_SEL come from DC sources, and the settling run checks that the logic holds the
same codes. They run at every corner that signoff gives them.

## Settling run

The settling run holds bias, regulator, detector, pump and filter in transistors, wired as in
spice/aucqua.spice, with the ring's rail current drawn by a resistor on VRING. The ring, the
divide-by-two, divn and the output buffers are replaced by a phase node:

    C dθ/dt = C (f(VCTRL) (1 + S (VRING / 0.55 V - 1)) / 2N - F_REF)
    DIV = VDD/2 (1 + tanh(50 sin 2π(F_REF t + θ)))
    CNT = VDD/2 (1 + tanh(7 sin 2πN(F_REF t + θ)))

f is the model's curve of the band, measured at the corner by the model's ring bench (PCHIP through
the measured points, written as a pwl table at 2.5 mV steps), and S its rail sensitivity (relative
frequency over relative rail change) from the same bench. θ is DIV's phase against REF's frequency,
in cycles, so it stays near zero over the run and ngspice's relative tolerance holds on it; C is
1 pF. DIV rises where F_REF t + θ passes a whole cycle, and its edges take about 28 ps. CNT runs at
N times DIV, half the ring frequency, as the output buffer's CNT does. The run uses a 5 ps longest
step: at 10 ps it stopped with a time step too small at 84 ns at tt. DIV's edges for the figures are
the whole cycles of F_REF t + θ, which fall within 0.2 ps of DIV's mid-supply crossings
(tests/test_loop_bench.py).

The run starts from the preset, as the sequencer leaves it at the end of RELEASE_SETTLE: PRE_EN
high, VCTRL and the filter's C1 node at VPRE (VPRE_MID), and every block as its power-up left it.
The logic then releases the loop on a falling REF edge chosen so that DIV lags REF by 70 ps at the
first REF edge. The loop therefore corrects that phase step together with the frequency error of
the chosen band at VPRE_MID.

```
 VDD (corner) ---------------------------+
 VBG 0.45 V --- 2 kohm -----------------+|
 REF PULSE, 20 ps edges --- 100 ohm ---+||
 LDO_EN, ICP, PRE_SEL ----------------+|||
                                      ||||
 ctrl (d_cosim) -- PRE_EN, CP_EN ----+||||
     ^                              [ bias ldo pfd cp lpf ]--> VCTRL, VRING
     |                                    ^         |
     +---- REF, DIV, CNT ---- DIV, CNT ---+-- θ <---+ f(VCTRL), VRING
```

## Control logic in the loop

benches/loop_ctrl.sv is the top-level module that d_cosim loads. It instantiates ctrl and drives
its reset and register port. Its inputs are REF and the settling run's DIV and CNT, and its outputs
are ctrl's pre_en and cp_en. The bench compiles it with rtl/ctrl.sv in the run folder
(`iverilog -g2012 -s loop_ctrl`), with the run's band, pump code, nsel, PRESET_SETTLE and clock
switch time passed as parameters (`-P`).

| Element | Input | Output | Setting |
|---|---|---|---|
| adc_bridge | REF, DIV and CNT | ref_in, div_in, cnt_in | threshold VDD/2 both ways, rise and fall delay 1 ps |
| d_cosim, ivlng | ref_in, div_in, cnt_in | pre_en, cp_en | output delay 1 ps |
| dac_bridge | pre_en, cp_en | PRE_EN, CP_EN | 0 and VDD, 30 ps rise and fall, unknown as 0 |

Every delay is set, because the XSPICE bridges and d_cosim default to 1 ns. The adc_bridge sees a
crossing at the first time point past the threshold, so an edge reaches the logic 1 ps after that
point, at most one time step (5 ps) after the crossing. A release on a REF falling crossing
therefore reaches the mid-point of CP_EN 17 to 22 ps later (1 ps, 1 ps, half the 30 ps ramp and up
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
low, so the logic stays in RELEASE_SETTLE with PRE_EN high and the probe matches the settling run
up to the enable.

The bench fails unless all of these hold in the settling run:

- CP_EN rises exactly once, and PRE_EN falls exactly once, each 16.5 to 22.5 ps after the REF
  falling crossing nearest the chosen enable (17 ps plus one time step, with 0.5 ps for the
  interpolation of the crossings), and that crossing lies within 10 ps of the time the bench chose.
- the harness prints exactly one release line, 0 to 6.5 ps after that REF crossing, and in it ctrl
  holds the state LOOP (11), the band and pump code of the DC sources (a code below 8 as 8), nsel
  of the ratio, pre_sel 1 (VPRE_MID), ldo_en 1 and pre_en 0.
- the harness reports no error (a start-up clock that ends after the switch time, or pre_en not high in
  RELEASE_SETTLE), which the bench's log check catches.

CNT drives ctrl's count domain through its bridge, although no lock check falls within the run.
With CNT held low the settling probe took 11.9 s of CPU at tt, and 14.0 s with CNT running.

## Lock run

The lock run holds the whole IP, spice/aucqua.spice, in transistors: bias, regulator, ring,
divide-by-two, divn, output buffers, detector, pump and filter. No logic acts during it: PRE_EN is
held low, and CP_EN rises by a 50 ps PWL edge half a period before the first REF edge. It starts in
lock, at the VCTRL of the settling run's lock (the mean of C1 over its last REF cycle), with C1 at
the same voltage and DIV 70 ps behind REF at the first REF edge, and runs for ten REF cycles after
it. Each loaded clock output has a 20 fF stub.

The lock probe and the lock run take a longest step of 3 ps. The transistor ring runs 0.11% faster
at 3 ps than at 2 ps (3.9 MHz at tt), so the lock run's start error moves by 3 to 4 MHz against a
run at 2 ps. The model is started from the frequency that the probe measures at the same step, so
step_err_pct compares the two loops from one start (doc/failures/ci-cpu-aim.md).

No DC solution of the IP is made. Every node of the IP is given by `.ic` from two block runs at the
lock VCTRL, both transients from a known start: the ring, dividers and output buffers from a free
run on an ideal rail, and bias, regulator, detector, pump and filter from a power-up with the ring
as a resistor. ngspice holds every node with an `.ic` while it solves its operating point, so that
solution holds only the devices' internal nodes and the sources' currents, and releases them at
time zero. `uic` cannot serve, because the internal drain nodes of the BSIM-CMG devices then start
at zero and kick the regulator's pass gate (doc/failures/loop-uic-start.md).

```
 VDD (corner) ---------------------------+
 VBG 0.45 V --- 2 kohm -----------------+|
 REF PULSE, 20 ps edges --- 100 ohm ---+||        +--> CKI, CKIB, CKQ, CKQB, CNT, DIV
 BAND, ICP, NSEL, LDO_EN, PRE_SEL ----+|||        |    each with a 20 fF stub
 PRE_EN low, CP_EN PWL --------------+||||        |
                                     [ xip  aucqua  ]--> VCTRL
                                      .ic on every node of the IP
```

## Procedure

1. Ring load. The ring, divide-by-two, divn and output buffers run for 6 ns on an ideal 0.55 V rail
   at VPRE_MID, from `.ic` on CKP and CKN with `uic`, at a 2 ps longest step. The mean VRING current over the last DIV
   period sets the resistor that stands in for the ring in steps 2 and 3.
2. Preset. Bias, regulator, detector (EN low), pump (CP_EN low) and filter, with PRE_EN high, PRE_SEL
   at VPRE_MID and the ring as that resistor, power up from zero: VDD ramps up in 1 ns with `uic`,
   the high control bits follow it, and the run lasts 250 ns, so the filter charges to VPRE through
   its own presets. VBGF, the regulator's VBG filter node on 4.7 Mohm, starts at VBG by `.ic`,
   because from zero it would charge over microseconds. Where ngspice reports a time step too
   small, the run is repeated with a 5 ns ramp, and then with a 20 ns ramp
   (doc/failures/loop-static-point-ramp.md). IBL, VBP, VBN, VPRE, VRING, the pass gate, VBGF,
   VCTRL and C1 must each move by less than 0.5 mV over the last 20 ns
   (doc/failures/loop-static-point-power-up.md). Every node is saved over the last 30 ns, and the
   run gives the voltage of every node of these blocks, and VBG, at its last time point.
3. Settling probe. The settling deck runs with `.ic` on every node of step 2 and on the phase node,
   REF low and the logic held in RELEASE_SETTLE, for about 10 ns. PRE_EN is low in the operating
   point, because the bridge starts at 0, and rises at 0.23 ns.
4. Settling run. The same deck with REF running. REF is placed so that its first rising edge after
   the enable is PHASE_STEP (70 ps) ahead of a DIV edge of the probe, and the enable is the falling
   REF edge half a period before, no earlier than 3 ns. PRESET_SETTLE is set so that the logic
   releases the loop on that edge. The detector is held in reset and the pump steers into its dump
   node until the enable, so DIV's edges up to the enable are exactly those of the probe. The run
   then lasts 65 reference cycles, 45 to settle and 20 for the lock window.
5. Start state of the lock run. The ring run of step 1 is repeated at the settling run's VCTRL in
   lock and gives the voltage of every node of the ring, dividers and output buffers at its last
   time point, and its rail current. Step 2 is repeated with that current's resistor, VCTRL forced
   to the lock voltage, PRE_EN low and C1 started at VCTRL, and gives every node of the other
   blocks.
6. Lock probe. The whole IP runs from `.ic` on every node of step 5 with REF low and CP_EN low for
   about 10 ns.
7. Lock run. The same deck with REF placed as in step 4 and CP_EN rising at the enable, for ten REF
   cycles after the first REF edge.

The settling probe and the settling run take a longest step of 5 ps, and the lock probe and the
lock run 3 ps. A settling run that stops with a time step too small, or with a time reversal in the
Icarus shim, is repeated once at a 1.5 ps longest step (doc/failures/loop-cnt-edge-step.md,
doc/failures/loop-cosim-time-reversal.md). Where the lock probe or the lock run stops in that way,
both run again at 2 ps, and then at 1.5 ps, because DIV's edges move with the step and REF must be
placed on edges of the step that the lock run takes. A run whose operating point fails is not
repeated, because the step does not bear on it, and the bench fails. REF's edges are mid-supply crossings, as are DIV's
in the lock run.

| Figure | Run | Definition |
|---|---|---|
| lock_err_ps | settling | spread (largest minus smallest) of the DIV-to-REF offset at the rising REF edges over the last 20 REF cycles |
| count_err | lock | absolute difference of DIV and REF rising edges over the ten REF cycles, counted between mid-period points |
| sign_ok | lock | 1 when the filter's C1 node (the integral of the pump charge) moves from the enable to the third REF edge after the first one in the direction that cancels the initial offset, and the final offset is below half the initial one |
| power_mw | lock | mean VDD current times VDD over the ten REF cycles, every block included (the ring rail is drawn from VDD through the regulator) |
| step_err_pct | lock | the model's step response against the lock run's, below |
| pass_share_mw | lock | mean power in the regulator's pass device over the ten cycles |
| lock_vring_v, settle_vring_v | lock, settling | mean VRING over the ten cycles, and over the settling run's last REF cycle |
| settle_initial_offset_ps, lock_initial_offset_ps | settling, lock | DIV minus REF at the first REF edge after the enable (positive when DIV lags) |
| settle_initial_miss_ps | settling | settle_initial_offset_ps minus PHASE_STEP |
| settle_final_offset_ps, lock_final_offset_ps | settling, lock | DIV minus REF at the last REF edge |
| settle_enable_lag_ps, settle_preset_lag_ps | settling | CP_EN's rising and PRE_EN's falling crossing minus the chosen REF falling crossing |
| settle_preset_settle | settling | PRESET_SETTLE written to the logic |
| settle_vpre_v | settling | VCTRL at the end of the preset power-up, the settling run's start |
| settle_start_error_mhz, lock_start_error_mhz | settling, lock | ring frequency over the last DIV period of the probe minus 3.5 GHz |

The step response of the lock run is its DIV-to-REF offset at each of its eleven REF edges less
its own level, the mean over its last three edges (LEVEL_CYCLES in benches/loop_compare.py), which
holds the static offset of the detector and pump. The model starts from the lock run's ring frequency before the enable,
with the lock run's first step above the model's own level, runs as many cycles as the lock run, and
its response is its offset less the mean of its last three.
step_err_pct is the sum of the absolute differences of the two responses over the eleven edges, as
a share of the sum of the lock run's (model/analysis.py).

The bench also prints settle_cpu_s and loop_cpu_s. It writes loop_figures.json with the figures, one
entry per REF cycle of each run (cycles and lock_cycles) and the model's offsets, which
doc/plot_lock.py reads.

## Calling the loop from another bench

`settling_run(settings, band, icp, ratio, phase_step, ring)` runs steps 1 to 4, where ring is
(table, sensitivity) as benches/loop_compare.py builds it from the model's parameters (`ring_table`).
`lock_run(settings, band, icp, ratio, phase_step, vlock)` runs steps 5 to 7, and
`probe_and_lock(settings, band, icp, ratio, start, phase_step)` steps 6 and 7 from a start state,
both at each step of LOCK_STEPS in turn until both run through. `settings` is the corner
from `ngspice.corner()`, and phase_step is in seconds, positive when DIV lags REF.

| Key | Contents |
|---|---|
| figures | the figures of the table above, of that run |
| cycles | per REF cycle after the enable: ref_edges_s, offsets_s (DIV minus REF), vctrl_v and c1_v at each REF edge |
| enable_s | the chosen REF falling crossing (settling run), or the time at which CP_EN rises (lock run) |
| switch_s | settling run: time at which the logic's clock moves to REF |
| offset_s, c1_lock_v | settling run: the mean offset over the last ten cycles, and C1's mean over the last cycle |
| ring_closed_start_hz | lock run: ring frequency over the last DIV period of the probe, before the enable |
| ring_start_ghz, ring_current_ma | lock run: ring frequency and VRING current on the start run |

`static_point(settings, vctrl, icp, load_ohm)` returns every node voltage at the end of the power-up,
named as inside aucqua. With a VCTRL given it forces it with PRE_EN low and C1 started at VCTRL.
`ring_start(settings, band, vctrl, ratio)` returns the ring's start nodes already named for the whole
IP, with its rail current and frequency. `block_state(state, nets, blocks, ports, prefix)` takes the
nets, the nodes of the blocks (subcircuit prefixes such as `xldo.`) and the ports from such a state,
gives the nets and block nodes the prefix (`xip.` for the whole IP), and fails when a net or a whole
block is missing or a value is not finite. `loop_deck(..., enable, stop, title, logic=None)` puts
`.ic` on every node of its start. Without a compiled harness it holds PRE_EN low and raises CP_EN by
a 50 ps PWL edge at enable.

## Results

Loop bench, `signoff sim signoff/aucqua.toml loop --corner NAME --out build/sims/loop_NAME` on the
working tree of commit 0279cf8 (the start from `.ic` on every node), and of commit 53a8283 (the
20 ns ramp added) at ff_hot, schematic netlists, N = 7, phase step 70 ps, band and code from the
model's cold start through the logic. The corners were run one after another on a machine shared
with other simulations.

| Corner | Band, code | Start error, settling / lock | lock_err_ps | count_err | sign_ok | power_mw | Pass device | step_err_pct | VCTRL in lock | Loop CPU | Bench CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22, 26 | -10.3 / -7.1 MHz | 0.090 | 0 | 1 | 2.23 | 0.35 mW | 9.01 | 0.331 V | 684 s | 914 s |
| ss_hot | 27, 30 | -50.4 / -4.1 MHz | 3.36 | 0 | 1 | 1.84 | 0.21 mW | 4.76 | 0.354 V | 689 s | 965 s |
| ss_cold | 27, 28 | -10.6 / -4.6 MHz | 0.280 | 0 | 1 | 1.73 | 0.21 mW | 5.00 | 0.331 V | 652 s | 908 s |
| ff_hot | 12, 28 | 28.5 / -7.8 MHz | 0.036 | 0 | 1 | 3.14 | 0.57 mW | 10.83 | 0.312 V | 690 s | 878 s |
| ff_cold | 12, 26 | -7.3 / -9.1 MHz | 0.058 | 0 | 1 | 2.94 | 0.55 mW | 13.72 | 0.330 V | 649 s | 871 s |

Loop CPU is that of the two runs with their block runs and the model comparison, and bench CPU the
whole bench's with the model's part. At tt, ss_hot, ff_hot and ff_cold every figure agrees with the CI run of
5d2a3c6 below to the digits given, so holding every node at the start changed neither run. At
ss_cold the lock run now starts at the settling run's lock VCTRL of 0.3313 V, where the CI run's
probe failed its operating point and was moved by 1 mV. The lock run's start error is therefore
-4.6 MHz against -2.9 MHz, and step_err_pct 5.00 against 4.72. The first offsets of the lock runs
were 69.94 to 70.04 ps. No operating point failed and no transient was repeated. At ss_cold both
power-ups stopped with a time step too small on the 1 ns ramp and passed on the 5 ns ramp, as
before. The same bench at ff_cold on the tree of commit d9c410a, whose lock run started from the
held bias nodes and the operating point of the rest, gave the same figures with 730 s of loop CPU
and 933 s for the bench (build/sims/base_ff_cold).

### Lock run at 3 ps

benches/loop.py's lock_run at commit 772a05d, from a small driver with each corner's header, and
with the cells, model parameters, band, code and lock VCTRL of the CI run of 88c0816, schematic
netlists, N = 7, phase step 70 ps. The settling run and the ring's start run are unchanged from that
CI run, so the settling run's figures are those of that run. The whole bench at tt is given below the table.

| Corner | Band, code | VCTRL in lock | Start error | count_err | sign_ok | power_mw | Pass device | step_err_pct | First offset | Last offset |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22, 24 | 0.3307 V | -4.62 MHz | 0 | 1 | 2.588 | 0.35 mW | 4.80 | 70.07 ps | 0.90 ps |
| ss_hot | 27, 27 | 0.3539 V | -0.87 MHz | 0 | 1 | 2.128 | 0.21 mW | 7.31 | 69.98 ps | -5.48 ps |
| ss_cold | 27, 25 | 0.3323 V | -1.20 MHz | 0 | 1 | 1.990 | 0.21 mW | 6.76 | 69.88 ps | -3.13 ps |
| ff_cold | 12, 23 | 0.3304 V | -6.37 MHz | 0 | 1 | 3.394 | 0.55 mW | 8.24 | 70.00 ps | 3.80 ps |
| ff_hot | 12, 25 | 0.3123 V | -6.22 MHz | 0 | 1 | 3.629 | 0.57 mW | 5.30 | 69.94 ps | 1.90 ps |

In the CI run of 88c0816 at 2 ps the same corners gave the same count_err, sign_ok and power_mw
(to 0.04%), start errors of -8.55, -4.17, -5.54, -10.54 and -9.64 MHz and step_err_pct of 3.32,
6.07, 3.09, 5.19 and 5.11. The lock run corrects the smaller frequency error of the faster ring
together with its phase step, and its response ends 1.6 to 4.2 ps lower. The lock runs took 468 to
601 s of CPU with their block runs and the comparison, against 749 to 880 s in the CI run.

The whole bench at tt (`signoff sim signoff/aucqua.toml loop --corner tt --out build/sims/loop_tt`,
commit 772a05d, schematic) printed the settling run's figures of the CI run to every digit
(lock_err_ps 0.0930 ps) and the lock run's figures of the table. It took 953 s of CPU and 879 s of
wall time, against 1490 s of CPU in the CI run. The machine was less loaded than CI's, since the
unchanged settling run took 263 s against 370 s there. A whole bench at tt with the ring's start run
at 3 ps as well took 1227 s on a busier machine, with 370 s for its settling run. Scaled by the
lock run's share, the bench should take about 1230 s a corner in CI, over the 900 s that was aimed
for.

### CI run of 5d2a3c6

The `signoff run signoff/aucqua.toml` of `.ci/run` in a fresh clone of commit 5d2a3c6, schematic
netlists, N = 7, phase step 70 ps, band and code from the model's cold start through the logic:

| Corner | Band, code | Start error, settling / lock | lock_err_ps | count_err | sign_ok | power_mw | Pass device | step_err_pct | VCTRL in lock | Bench CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22, 26 | -10.3 / -7.1 MHz | 0.090 | 0 | 1 | 2.23 | 0.35 mW | 9.01 | 0.331 V | 1318 s |
| ss_hot | 27, 30 | -50.4 / -4.1 MHz | 3.36 | 0 | 1 | 1.84 | 0.21 mW | 4.76 | 0.354 V | 1281 s |
| ss_cold | 27, 28 | -10.6 / -2.9 MHz | 0.280 | 0 | 1 | 1.73 | 0.21 mW | 4.72 | 0.331 V | 1412 s |
| ff_hot | 12, 28 | 28.5 / -7.8 MHz | 0.036 | 0 | 1 | 3.14 | 0.57 mW | 10.83 | 0.312 V | 1293 s |
| ff_cold | 12, 26 | -7.3 / -9.1 MHz | 0.058 | 0 | 1 | 2.94 | 0.55 mW | 13.72 | 0.330 V | 1379 s |

lock_err_ps is from the settling run (behavioural ring and dividers, the rest schematic), and
count_err, sign_ok, power_mw and the transistors' side of step_err_pct from the lock run (schematic).
In every settling run the logic released the loop on the chosen edge, with PRESET_SETTLE 1: CP_EN
rose and PRE_EN fell 19.49 ps after the REF falling crossing, and the logic held the band and code
of the sources. The first offsets were 70.39 to 70.72 ps in the settling runs and 69.94 to
70.04 ps in the lock runs. The start error of the lock run is that of the transistor ring at the
VCTRL where the behavioural ring locked, 0.08 to 0.26% slow, which the lock run corrects along with
its phase step. VRING sat at 0.552 to 0.554 V in both runs. The ss_cold bench repeated its power-up
with the 5 ns ramp and moved its lock probe by 1 mV after the operating point failed, which accounts
for its larger CPU time.

The lock runs' levels over their last three edges were -0.60 (ff_cold) to -9.59 ps (ss_hot), and
the model's -2.36 to 1.88 ps. At ss_hot and ss_cold the transistors' level lay 4.9 and 4.5 ps below
the settling run's offset in lock, and the first version of the comparison, which took the
transistors' response from that offset, gave 20.38% at ss_hot (doc/failures/loop-step-reference.md).
doc/plots/lock_transient_tt.png shows both runs at tt of this CI run.

The working runs of the same tree before the CI run (build/coord/two_CORNER) gave the same figures.
The same bench at ss_cold with the wire load doubled (`-D wireload=spice/wire_doubled.spice`,
build/coord/two_ss_cold_wire2) is given in doc/wireload.md.

## Earlier runs of the whole IP from the preset

Until the two runs replaced it, the loop bench ran the whole IP in transistors from the preset, with
the logic in d_cosim, for 65 REF cycles in one run. Its results are kept here as a record.

### CI run of 863198e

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

### Working runs of 2026-12-21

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

### Before the logic and the preset

The CI run of commit 10fffe6 started the loop at the VCTRL of lock (about 0.33 to 0.36 V) with
PRE_EN held low and CP_EN from a PWL source, 20 settling cycles, and gave lock_err_ps of 1.03 to
3.87 (tt 2.52), count_err 0, sign_ok 1, step_err_pct 12.5 to 17.2, 2.17 mW at tt and 906 to 997 s
of bench CPU a corner.

## Run time

In the runs of the Results table the whole bench took 871 to 965 s of CPU a corner, of which the
settling run with its block runs took 245 to 291 s and the lock run with its block runs and the
model comparison 381 to 421 s. On the same machine the bench of commit d9c410a, whose lock probe
solved the operating point of the free nodes, took 933 s at ff_cold against 871 s. The static point
now saves every node, but only over its last 30 ns. Run alone for the lock run's start at ff_cold,
ss_hot and ss_cold, it took 15 to 22 s.

In the CI run of 5d2a3c6 the whole bench took 1281 to 1412 s of CPU a corner, the model's part
(about 330 s) included, with every bench of the run sharing the eight cores, and the settling run
372 to 398 s of it. That is within the 30 minutes a corner of the specification. The settling run
is about 54,000 time points at its 5 ps step, at about 7 ms a point for bias, regulator, detector,
pump and filter. The lock run is about
50 ns of the whole IP, with its probe 10 ns more. At 2 ps they took about 24,000 and 4,900 time
points at about 28 ms a point, and at 3 ps they take about 16,000 and 3,300.

The whole IP from the preset took 2879 to 3007 s of CPU a corner in the CI run of 863198e: 65 REF
cycles at a 2 ps step after a 250 ns power-up and a probe. At ff_hot, its repeat at 1.5 ps met
benches/ngspice.py's 3600 s limit on one ngspice run (doc/failures/loop-cnt-edge-step.md).
