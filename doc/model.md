# Loop model

The loop model is Python with NumPy and SciPy, in the folder model. The plant (model/plant.py) is
everything outside the control logic: the regulator start, the ring, the divide-by-two (CNT), divn
(DIV), the detector, the pump and the filter with its presets. It steps from event to event through
the ring phase, the dividers and the detector, and solves the filter exactly between events. The
control logic's cosimulation and the model bench both drive it. model/analysis.py gives the loop
bandwidth and phase margin of the sampled loop at a lock point, and the step error that compares
two step responses.

## Plant state

| Quantity | Attribute | Unit |
|---|---|---|
| time | `t` | s |
| VCTRL, the voltage on C2 | `vctrl` | V |
| C1 node, between R and C1 | `c1` | V |
| ring phase since the start | `phase` | ring cycles |
| ring running | `ring_on` | |
| next DIV rising edge | `div_next` | ring edge index |
| CNT level | `cnt_level` | |
| detector outputs | `up`, `dn` | |
| control bits | `controls` | dict of codes |
| open-loop frequency | `hold_hz` | Hz, or None |

REF is ideal and internal. It is low for 0 ≤ t < T_ref, rises at k·T_ref for k ≥ 1 and falls at
k·T_ref + T_ref/2, with T_ref = 1/f_ref.

## Ring and dividers

The ring frequency is f = F_b(VCTRL), where F_b is a monotone cubic (PCHIP) through the measured
points of band b. Points given as null are left out. Outside the measured span the curve is
extended along its end slope by at most one grid step. Beyond that, or for a band with fewer than
two measured points, the plant raises PlantError and never extrapolates further.

The phase φ, in ring cycles, follows dφ/dt = f, and the ring has a rising edge wherever φ crosses
an integer k. The dividers count these edges.

| Output | Rises | Falls |
|---|---|---|
| CNT | at every even k, after cnt_delay_s | at the next odd k, after cnt_delay_s |
| DIV | once every 2N ring edges, on an even k, after dividers.div_delay_s | ⌊N/2⌋ CNT cycles after it rose |

N = 6 + NSEL, with NSEL = 3 dividing by 8 as the divider does. A change of NSEL acts from the DIV
edge after the one already due. DIV rising edges carry the optional Gaussian jitter (`jitter_rms_s`,
from a generator seeded by `seed`), which the detector sees as well.

`slip(+1)` splits the DIV cycle that starts at the next DIV edge into two of ⌊N/2⌋ and N − ⌊N/2⌋ CNT
cycles, so exactly one DIV edge is added and later edges keep their places. `slip(−1)` makes that
cycle 2N CNT cycles long, which removes one edge.

`hold(f)` opens the loop. While the regulator is up, the ring then runs at exactly f whatever
VCTRL and the band are, until `hold(None)`. While it holds, the pump stops when VCTRL leaves the
pump's curve, as it would at a rail, so a long off-frequency case does not end in PlantError. Note
that VCTRL must be back inside the ring's curve when the hold is released.

## Regulator

The ring stands still until LDO_EN has been high for ldo.start_s, and from then on follows its band
curve at once. The rail's time constant and the ring's rail sensitivity are carried in the
parameters but not used. LDO_EN also enables the bias, so the pump and the presets act only while
it is high. LDO_EN low stops the ring, which then keeps its phase.

## Detector

A rising REF edge sets UP after pfd.ref_delay_s, and a rising DIV edge sets DN after
pfd.div_delay_s. Once both are high they are cleared pfd.reset_s later, and an edge that arrives
during that reset pulse is lost, as in the flip-flops. While CP_EN is low the detector is held in
reset, so the first edges after CP_EN rises start from UP = DN = 0.

## Pump and filter

The pump current into VCTRL is

```
I = ICP · (UP · i_up(VCTRL) − DN · i_dn(VCTRL))
```

with i_up and i_dn the unit currents, interpolated like the ring curve. Where the parameters carry
curves for several codes (pump.by_code, codes 8, 24 and 63 from the model bench), the unit currents
at ICP are interpolated linearly in the code between the two nearest codes measured, because the
pump's current per unit falls at high codes (doc/failures/pump-code-linearity.md). I is taken at the start of
each interval and held over it. Intervals with UP or DN high last at most 50 ps, so the current
follows VCTRL closely during long pulses.

With R from VCTRL to the C1 node, C1 from there to ground and C2 on VCTRL, the filter is solved in
two modes, the charge-weighted mean m and the difference d:

```
m = (C1·V1 + C2·V2) / (C1 + C2)        d = V2 − V1
dm/dt = I/(C1 + C2) − g·(m − VPRE)/τ_pre
dd/dt = I/C2 − d/τ_RC − g·d/τ_pre       τ_RC = R·C1·C2/(C1 + C2)
V2 = m + d·C1/(C1 + C2)                V1 = m − d·C2/(C1 + C2)
```

g is 1 while PRE_EN and LDO_EN are high and 0 otherwise. The presets are modelled as a conductance
C2/τ_pre on VCTRL and C1/τ_pre on the C1 node, so both nodes settle toward VPRE(PRE_SEL) with
exactly τ_pre when they start equal. Each mode is a first-order equation with a constant input over
the interval, so its solution is a closed-form exponential (or a ramp, for m without presets), and
VCTRL is known in closed form at any time inside the interval.

## Events and stepping

`advance(t_stop)` repeats the following until it reaches t_stop:

1. The interval ends at the earliest pending event (REF edge, UP or DN set, reset, regulator start,
   DIV edge), at t_stop, or after 1 ns (50 ps while UP or DN is high).
2. The phase gained over the interval is the integral of F_b(VCTRL(t)), by four-point Gauss-Legendre
   quadrature on the closed-form VCTRL.
3. If the phase passes the index of the next DIV edge, the crossing time is solved by Newton's
   method on the same integral to within 0.01 fs, and the interval ends there.
4. CNT edges and DIV falling edges inside the interval are placed by inverting the cubic Hermite
   interpolant of the phase, which uses the phase and the frequency at both ends.
5. The filter is moved to the end of the interval, and the events due then are applied in the order
   they were scheduled.

The returned list holds every CNT and DIV edge in (t, t_stop] as `(time, "cnt" or "div", level)`, in
time order. An edge delayed past t_stop is kept for the next call. A 5 µs cold start at N = 7 (about
17,500 ring cycles, tt test set, controls set from a script at every REF half period) takes about
0.3 s of CPU for the plant alone.

## Controls and start

`set_controls` takes any of LDO_EN, BAND (0 to 31), ICP (0 to 63), NSEL (0 to 3), PRE_EN, PRE_SEL
(0 to 3, with 3 giving VPRE_HI as in the bias) and CP_EN, and applies them from the present time.
Any other name or value raises ValueError.

Without a start state the plant begins with every control low except PRE_SEL = 1, the ring stopped,
and VCTRL and the C1 node at VPRE_MID. The logic presets VCTRL before it counts, so the filter
starts at the preset level. The divider starts a
seeded number of CNT cycles (1 to N) before its first DIV edge.

A start state for step responses is a dict with `vctrl`, `band` and `icp`, and optionally `c1`
(default VCTRL), `nsel`, `phase_s`, `ldo_on` (default True), `cp_en` (default 1 with the regulator
on), `pre_en` and `pre_sel`. The ring phase is set so that at the starting frequency the first DIV
edge lags the first REF edge (at T_ref) by `phase_s`, which must lie within half a reference period.

## History

`history` holds one record per REF rising edge.

| Key | Meaning |
|---|---|
| t | REF edge time, k·T_ref |
| vctrl, c1 | filter voltages at the edge |
| phase_error_s | DIV rising edge minus this REF edge, for the nearest DIV edge within T_ref/2, or None |
| charge_c | net pump charge into VCTRL over the cycle that ends at this edge |
| band | band code at the edge |
| freq_hz | ring frequency at the edge, 0 while the ring stands still |

phase_error_s is filled in when its DIV edge is reached, which can be after the record is written.
It compares the DIV edge as seen by the detector and the logic (after dividers.div_delay_s) with the
ideal REF edge, so the detector's own delays are not in it.

## Parameters

load_params reads a JSON file, and Plant also takes the same structure as a dict. Both raise
PlantError for a missing key, a value that is not a finite number, a grid that does not rise, a
curve whose length differs from its grid, or a band key outside 0 to 31. Other keys are ignored.

| Key | Unit | Meaning |
|---|---|---|
| f_ref_hz | Hz | reference frequency |
| ring.vctrl_v | V | rising grid of the band curves |
| ring.bands | Hz | one list per band code (as a string), null where not measured |
| ring.rail_sensitivity | | (df/f)/(dV/V) of VRING in the band that the search picks at N = 7, at VPRE_MID |
| pump.vctrl_v | V | rising grid of the pump curves |
| pump.up_unit_a | A | UP current into VCTRL per unit of ICP |
| pump.dn_unit_a | A | DN current out of VCTRL per unit of ICP, positive |
| pfd.reset_s | s | reset pulse, UP and DN both high |
| pfd.ref_delay_s, pfd.div_delay_s | s | REF edge to UP, DIV edge to DN |
| presets.lo_v, mid_v, hi_v | V | VPRE for PRE_SEL 0, 1 and 2 |
| presets.tau_s | s | settling time constant toward VPRE with PRE_EN high |
| filter.r_ohm, c1_f, c2_f | Ω, F | series R and C1 from VCTRL, shunt C2 on VCTRL |
| dividers.cnt_delay_s, div_delay_s | s | ring edge to CNT edge and to DIV edge |
| ldo.start_s | s | LDO_EN high to the ring running |
| ldo.tau_s | s | rail time constant, information only |

## Sampled loop

The continuous open loop, with phase in seconds at the reference and the ring-to-DIV ratio
M = 2N, is

```
L(s) = K·(1 + s·τz) / (s²·(1 + s·τp))
K = Icp·Kvco / (M·(C1 + C2))     τz = R·C1     τp = R·C1·C2/(C1 + C2)
```

The pump delivers its charge once per reference cycle, so the loop is sampled. Its open loop is the
impulse-invariant transform of L(s), with T = 1/f_ref and δ = exp(−T/τp):

```
L(z) = K·T·( T·z/(z − 1)² + (τz − τp)·z/(z − 1) + (τp − τz)·z/(z − δ) )
```

`sampled_loop` returns the unity-gain frequency of |L(e^{j2πfT})| below f_ref/2 as bw_hz and
180° plus its phase there as pm_deg, together with the continuous-time values (bw_ct_hz, pm_ct_deg)
for reference. A loop whose gain is still above 1 at f_ref/2 is unstable, and both sampled figures
are NaN. `sampled_step` gives the phase error at each REF edge after a phase step, with the charge
of every earlier edge acting as an impulse. The plant's own step response at the tt test set agrees
with it to within 0.3% of a 5 to 70 ps step.

`lock_point_figures(params, band, vctrl, icp, nsel)` takes Kvco as the slope of that band's
measured curve at the lock VCTRL, never a straight line over the band, and Icp as the code times the
mean of the UP and DN unit currents at that VCTRL. It raises PlantError for a band or a lock point
that the parameters do not cover.

## Step error

The model and the transistor loop are started from the same state and given the same phase step,
and the phase error (DIV edge minus REF edge) is taken once per REF cycle from both. Each response
is taken relative to its own final value, the mean of its last ten cycles, because the transistor
loop settles to a static offset of a few picoseconds (pump mismatch and leakage) that is no part of
the step response. The step error is

```
r[n] = e[n] − mean(e[last 10 cycles])
step_err_pct = 100 · Σ|r_model[n] − r_transistor[n]| / Σ|r_transistor[n]|
```

over the compared cycles, with the transistor response as the reference. Both responses must have
the same length, at least two cycles, finite values and a reference that is not all zero, otherwise
ValueError is raised. At the tt test set, with a 70 ps step, a loop whose Kvco is scaled by 1.5 about
the lock point gives a step error of 33 to 37%, and one scaled by 1/1.5 gives 39 to 53%, over 10 to
60 cycles. The largest difference over the peak would give only 21 to 23% for either, too close to a
20% limit to catch that error.

## Model bench

The model bench (benches/model_bench.py, bench `model`) measures the blocks at its corner through
the corner's header and netlists (model/blocks.py) and writes them as params.json in its run
folder. No result is shared with another bench. It then runs the logic around the plant from cold
start at N = 6, 7 and 8 (model/cosim.py, Icarus with cocotb), and takes the loop bandwidth and
phase margin of the sampled loop at each lock point, with the local slope of the chosen band's
measured curve at the locked VCTRL and the pump current at the trimmed code.

| Measurement | Circuit and method |
|---|---|
| ring curves | ring with div2, staircase of BAND and VCTRL in one transient; every band at VPRE_LO, VPRE_MID and VPRE_HI, and the bands a search at VPRE_MID would choose at each ratio, with their neighbours, at 0 to 0.70 V (16 levels), each band started with a point that is thrown away |
| pump | bias and cp with UP or DN held on, VCTRL swept by a source in two legs from 0.30 V to 0 V and to VDD, at codes 8, 24 and 63 |
| detector | pfd with EN high, REF and DIV through 100 ohm with 20 ps edges; reset pulse and edge delays |
| presets | bias, cp with CP_EN low, lpf and the three ring stages on VCTRL, powered up from zero with `uic` and a 1 ns supply ramp (5 ns if the step collapses), no operating point; PRE_SEL stepped from 0 to 2 at 300 ns and back 80 ns later with PRE_EN high; VPRE levels and the settling time constant |
| filter | R, C1 and C2 of lpf read from the netlist with the corner's scales |
| dividers | ring, div2, divn and outputs at N = 7; ring edge to CNT and to DIV |
| regulator | bias and ldo with the ring's mean current as a resistor; LDO_EN to VRING at 10% and 1% |
| ring noise | ring at each lock point, 24 charge kicks in one transient and `.noise` at 16 frozen bias points (doc/noise.md) |
| pump, rail and reference noise | `.noise` of each pump branch on at the lock code and VCTRL, and of the regulator with VBG at VRING (doc/noise.md) |
| edge noise | div2, divn, buffers and detector held at each crossing, `.noise` over the crossing slope (doc/noise.md) |
| supply paths | AC rejection of the ldo with the ring's incremental load, buffer and detector delay and pump mismatch against VDD (doc/supply.md) |
| divider range | latch time constants and a range search on div2 with the divn clock load (doc/divider.md) |

| Figure | Meaning |
|---|---|
| lock_us | cold start to lock, the later of LOCK rising and the phase error staying within 20 ps, worst of N = 6, 7, 8 (the run's length, 8 us, where a ratio never locks) |
| bw_mhz, pm_deg | sampled-loop unity-gain frequency and phase margin after trim, one line for each ratio |
| trim_code_nN, search_band_nN, vctrl_lock_nN_v | the logic's code and band, and the locked VCTRL, at each ratio |
| rj_ps | random jitter from 10 kHz to 100 MHz, worst of N = 6, 7, 8, an estimate (rj_ps_nN for each ratio) |
| sij_pp_ps | peak-to-peak jitter for a 5 mV peak sine on VDD at its worst frequency from 1 to 100 MHz, worst ratio |
| div_range_err_pct | the divide-by-two's range from its time constants against the search, worse end |
| case_failures | cases that fail: no lock, a locked VCTRL outside 0.20 to 0.45 V, a code outside 10 to 50, and in the sweeps a bandwidth outside 12 to 25 MHz (13 to 20 MHz in the window sweep) or a margin under 45 degrees |

The bench keeps two simulations running at once. While the ring staircases run, a second process
measures the pump, the detector, the presets, the dividers and the regulator in the blocks folder
of the run. After the block measurements, the cold starts, the random jitter, the supply paths,
the range prediction and the sweeps are shared between two worker processes, longest first. Every
ngspice run rewrites .spiceinit in its folder, so no two parts simulate in the same folder. Each
part counts the CPU of its own simulations in its own process, and the bench's last line gives its
CPU time (its own and that of every process it waited for) and its wall time.

Each cold start passes the PCHIP fit of every ring band and pump code to the logic simulation in
its config (model.plant.curve_fits), and the plant there takes its curves from these fits. The
simulator's own Python then never loads SciPy, which took about 4 s of CPU for each cold start, and
the fits are those that SciPy gives in the bench's process, so the cold starts are the same to the
last digit.

Two sweeps follow the three cold starts. The target is moved across one band step at N = 7, in
quarter steps about the centre of the band that the search picks at 250 MHz, by moving f_ref
(R2, R12). At ss_hot and ss_cold the count window is moved over one CNT cycle at N = 8, in eighths,
by delaying the ring's start (R5). `make target-sweep` runs a finer sweep (nine targets at each
ratio) outside CI, with the trim constant and the search window as options.

The loop bench (bench `loop`) is the same script with `--loop`. It measures the blocks with dense
curves for N = 7 only, runs the cold start at N = 7, and then runs the closed loop in two runs
(benches/loop.py, doc/loop.md) with the band and code that the logic chose. The settling run takes
the ring as the model's curve of that band at the corner, with the rail sensitivity, and the lock
run holds the whole IP in transistors for ten REF cycles from the settling run's VCTRL in lock,
with DIV 70 ps behind REF when the pump is enabled. The plant is then started from the lock run's
state: the same band and code, and the VCTRL at which its curve gives the frequency that the
transistor ring had over the last DIV period of the probe. The start is matched in frequency and not
in volts, because the transistor ring runs 0.08 to 0.26% slower than the curve at the same VCTRL,
and 1 MHz off the target moves DIV by 1.1 ps a cycle until the integrator has taken it out. Each
response is the offset less its own level, the mean of its last three of the eleven REF edges, and
the plant starts from its level plus the lock run's step, so that the two steps are equal although
their static offsets differ by up to 10 ps (doc/failures/loop-step-reference.md). step_err_pct
compares the two responses over the eleven edges. Started at the model's own VCTRL for the target
instead, the first whole-IP runs at tt and ss_hot gave 28.4% and 22.8%, while the transistor ring
ran 2.1 MHz below and 0.9 MHz above the target at their starts.

## Results

From the model bench of the `signoff run signoff/aucqua.toml` of `.ci/run` in a fresh clone of
commit 10fffe6, one run a corner, with every parameter measured on the schematic netlists at that
corner. Bandwidth and margin are those of the sampled loop at each lock point. The logic of that
commit trimmed from two counts, at VPRE_LO and VPRE_HI, with A = 182, so the codes, bandwidths and
lock times of these tables are those of the earlier trim.

| Corner | Bands N = 6, 7, 8 | Codes | Locked VCTRL (V) | lock_us | bw_mhz | pm_deg |
|---|---|---|---|---|---|---|
| tt | 17, 22, 26 | 22, 22, 22 | 0.317, 0.333, 0.328 | 2.98, 2.73, 2.98 | 15.35, 15.85, 15.59 | 62.4, 62.3, 62.4 |
| ss_hot | 23, 27, 30 | 26, 25, 26 | 0.363, 0.359, 0.357 | 2.98, 2.98, 3.06 | 16.16, 15.70, 15.73 | 62.1, 62.3, 62.3 |
| ss_cold | 23, 27, 30 | 23, 24, 24 | 0.347, 0.336, 0.324 | 2.98, 2.73, 2.98 | 16.83, 16.30, 14.34 | 61.7, 62.0, 63.0 |
| ff_hot | 4, 12, 17 | 25, 24, 26 | 0.324, 0.317, 0.357 | 2.98, 2.73, 2.98 | 17.81, 17.27, 17.41 | 60.3, 60.3, 60.3 |
| ff_cold | 4, 12, 18 | 22, 21, 21 | 0.343, 0.333, 0.320 | 2.73, 2.73, 2.98 | 18.05, 16.44, 15.13 | 60.3, 60.2, 60.0 |

| Corner | Band-step sweep, N = 7: VCTRL (V) | bandwidth (MHz) | Window sweep, N = 8: bandwidth (MHz) | case_failures |
|---|---|---|---|---|
| tt | 0.310 to 0.354 | 14.75 to 17.62 | not run | 0 |
| ss_hot | 0.302 to 0.372 | 15.62 to 16.00 | 15.73 to 16.14 | 0 |
| ss_cold | 0.296 to 0.367 | 10.39 to 20.12 | 13.83 to 14.34 | 1 |
| ff_hot | 0.315 to 0.349 | 17.09 to 17.86 | not run | 0 |
| ff_cold | 0.315 to 0.347 | 14.67 to 18.34 | not run | 0 |

Every cold start locks within 2.7 to 3.1 us with a code of 21 to 26. The one case failure is the
target a quarter step below the centre of band 27 at ss_cold, which locks at 0.296 V, where the
band's curve is flat (1.17 GHz/V), and gives 10.39 MHz
(doc/failures/bandwidth-band-position.md). The finer sweep of `make target-sweep` finds the
bandwidth at ss_cold anywhere from 8.9 to 20.1 MHz with the target's place in its band (run on
commit 3385243).

| Corner | rj_ps, worst ratio (estimate) | sij_pp_ps, worst ratio | Worst frequency | div_range_err_pct | Model bench CPU |
|---|---|---|---|---|---|
| tt | 1.73 | 0.28 | 100 MHz | 21.5 | 347 s |
| ss_hot | 2.03 | 1.18 | 100 MHz | 16.8 | 370 s |
| ss_cold | 1.94 | 0.41 | 100 MHz | 5.8 | 390 s |
| ff_hot | 1.83 | 0.44 | 100 MHz | 45.1 | 330 s |
| ff_cold | 1.59 | 0.42 | 8.9 MHz | 34.2 | 380 s |

The loop bench of the same run compares the model with the transistor loop at N = 7, after a
70 ps step, with the band and code that the logic chose in the model's cold start.

| Corner | Band, code | Ring before the enable | step_err_pct |
|---|---|---|---|
| tt | 22, 23 | 3.49788 GHz | 11.55 |
| ss_hot | 27, 26 | 3.50092 GHz | 16.70 |
| ss_cold | 27, 24 | 3.49641 GHz | 14.71 |
| ff_hot | 11, 25 | 3.50606 GHz | 13.24 |
| ff_cold | 12, 22 | 3.50023 GHz | 8.79 |

The two responses part mostly after the first undershoot, where the transistor loop settles to a
static offset of -0.9 to -7.1 ps (pump mismatch and leakage) along a slower tail than the model's.

The present logic trims from three counts and takes the chord of the half preset span on the side
where the loop will lock, with A = 215 and a code ceiling of 50 (doc/control.md). It was run on a
clone of commit ce0f9fa with the change applied but without the ceiling, which no code of those runs
reached, with the model bench at every corner (`signoff sim signoff/aucqua.toml model --corner
NAME`, model fed by blocks measured on the schematic). No corner had a failed case (model_cases 0),
the cold starts gave bandwidths of 14.53 to 20.02 MHz, lock_us was at most 3.40 us, and the codes
ranged from 20 to 38. `python3 benches/target_sweep.py PARAMS --trim-a 215` on the params.json of
that ss_cold run gives 12.98 to 18.69 MHz over its 27 targets, none outside 12 to 25 MHz. The extra
count adds 84 cycles (0.34 us) to every cold start. The figures of each corner are in
doc/failures/bandwidth-band-position.md.

## Cold-start plot

doc/plots/cold_start.png shows one cold start of the model with the control logic at N = 7, from
the release of rst_n to 50 REF cycles after LOCK rises. It plots VCTRL, the ring frequency with its
target 2N·f_ref, the band and pump codes, and LDO_EN, PRE_EN, CP_EN and LOCK. The sequencer's
phases are shaded from the state in STATUS: POWER (with OFF), SEARCH (states 2 to 4), TRIM (5 to 9, 13 and 14),
RELEASE and LOOP.

doc/plot_coldstart.py runs the cold start itself with the model bench's settings (seed 1, no
jitter, at most 2000 cycles after the release) from the params.json of a model bench run, so its
run is the bench's cold_n7 case with a trace added. The plot in the repository takes its parameters
from the model bench at tt, run with `signoff sim signoff/aucqua.toml model --corner tt` on the
working tree of 2026-12-21 at commit ce0f9fa (every parameter measured on the schematic netlists),
and was drawn with the present logic and its three-count trim (`make coldstart-plot` draws it from
a `make test` run):

```
python3 doc/plot_coldstart.py RUN/spec/model/tt/params.json doc/plots/cold_start.png \
  --run "model bench at tt (schematic), tree of ce0f9fa"
```

The search picks band 22, the trim counts at VPRE_LO, VPRE_MID and VPRE_HI and sets ICP to 26, and
LOCK rises 3.06 us after the release of rst_n, after the lock detector's 256-cycle qualification.
With the earlier two-count trim the same parameters gave ICP 22 and LOCK at 2.73 us, the bench's
lock_us_n7 of that run.

The trace is written only when `cold_start` is given a path as `trace`. It holds one row per REF
half edge, taken 1 ps after the edge once the outputs have been passed to the plant. The recording
only reads the logic's signals and the plant's state.

| Key | Meaning |
|---|---|
| t | REF half edge, s |
| rst_n | reset released |
| state | STATUS[3:0], or null while another register is addressed |
| ldo_en, band, icp, nsel, pre_en, pre_sel, cp_en, lock, cal_fail | the logic's outputs, null with an unknown bit |
| vctrl | VCTRL, V |
| freq_hz | ring frequency, 0 while the ring stands still, Hz |

tests/test_coldstart.py runs the logic testbench's nominal set (tests/cases/logic/nominal.json) at
N = 7 with and without the trace and requires the same history. It checks that the rows at rising
edges carry the REF cycle's own VCTRL and LOCK, that PRE_EN and CP_EN change only on falling edges
and the codes only on rising ones, that CP_EN rises half a cycle after the state reaches LOOP, and
that the ring ends at 2N·f_ref to within 0.01%. The phase spans are checked against a made-up trace
with known boundaries, and a trace with a missing key, times that do not rise, an unknown state or
no release must raise.

## Random jitter

After the cold starts the model bench estimates the random jitter at each ratio's lock point
(doc/noise.md). The ring's phase noise comes from its impulse sensitivity, measured with small
charge kicks in one transient, and `.noise` at bias points frozen from the same transient
(model/ring_noise.py, at each lock point). The pump, the regulator with VBG and the reference are
measured once a corner at the lock point of N = 7 (model/noise_sources.py), and the edges of the
dividers, the buffers and the detector as noise voltage over crossing slope
(model/edge_noise.py). Every source passes through its own transfer of the sampled loop at the
lock point and is integrated from 10 kHz to 100 MHz (model/noise.py). The bench prints rj_ps_nN for
each ratio, rj_ps for the worst of them, and each source's share at the worst ratio
(rj_share_NAME_pct), and writes noise.json for doc/plot_noise.py. The figure is an estimate.

## Supply-induced jitter

model/supply.py measures once a corner the regulator's rejection from VDD to VRING with the ring's
small-signal load, the buffers' and detector's delay change and the pump's mismatch change per
volt of VDD. `supply_jitter` adds them with the ring's rail sensitivity and the sampled loop's
closed-loop transfer H(f) at each lock point, as phasors, for a 5 mV peak sine swept from 1 to
100 MHz, and the bench prints sij_pp_ps_nN, the worst frequency, and sij_pp_ps, the worst ratio
(doc/supply.md). The rail sensitivity is measured at each lock point before both estimates
(model_ring_rail_sensitivity_nN), and the random jitter's rail source takes the same value. The rejection at 1, 10, 30 and 100 MHz is printed for information
(model_ldo_rejection_NMHZ_db).

## Divide-by-two range

The divide-by-two's range is predicted from the latch time constants of the divider bench
(*A novel wideband low phase noise 2:1 frequency divider*, Section 3). The slower sampling edge,
ln 9 time constants, must fit the flat low part of the clock, a third of the period at the top of
the range, and the held output must not decay to half its level, ln 2 holding time constants,
within half a period. The holding constant is taken in the loop's state (tau_hold_loop,
doc/divider.md). The model bench measures the time constants at its corner and runs a cheap
version of the divider bench's range search (divn replaced by its clock load, the low end searched
down to 0.25 GHz, 5% resolution), and prints div_range_err_pct, the larger error of the two ends in
% of the bench value. An end where the bench value is a bound and the prediction lies beyond it is
left out, and one where the prediction lies inside the bound counts. The row is a stretch row, so a
failure of this search leaves its figure unprinted and the bench's other figures standing.

## Tests

tests/test_plant.py and tests/test_analysis.py run under pytest on the typed-in tt stand-in set in
tests/cases/model (not a measurement). They check the following against known answers:

- with `hold(f)` the CNT and DIV periods are 2/f and 2N/f to within 1 fs, for N = 6, 7 and 8,
- `slip(+1)` adds exactly one DIV edge and `slip(−1)` removes one,
- the filter solution matches a fine numerical integration with a pump pulse and with the presets,
- an UP pulse of known width leaves exactly I·t on C1 + C2,
- the detector stays in reset while CP_EN is low, and a leading DIV edge pulls VCTRL down once CP_EN rises,
- a slow loop with a far pole follows the closed-form second-order step response, and the sampled
  loop's bandwidth and margin tend to the closed-form second-order values as f_ref grows,
- the sampled margin is lower than the continuous one at f_c/f_ref = 1/15,
- a loop whose Kvco is scaled by 1.5 or 1/1.5 about the lock point fails a 20% step error limit, in
  both orders, and two identical runs give 0,
- a mirrored tuning curve (the loop's sign swapped) diverges until VCTRL leaves the curve,
- a non-rising grid, a missing key, NaN, an unmeasured band and a VCTRL far outside the curve raise.
