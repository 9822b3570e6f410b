# Random jitter

The random jitter of the outputs is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so every source is measured as a density with `.noise` at bias
points taken from a transient, or as a timing error per edge, and carried to the output through the
sampled loop at the lock point. The model bench (benches/model_bench.py) makes every measurement at
its own corner from the corner's header and the schematic netlists, then prints `rj_ps` for each
ratio and the worst of them, with each source's share at the worst ratio. No figure on this page
comes from the jitter of a noiseless transient.

## Loop shaping

Every source is written as a one-sided timing density S(f) in s²/Hz at its own point of entry. The
sampled loop at the lock point (model/analysis.py `lock_point_loop`: the local Kvco of the measured
tuning curve, the pump current at the trimmed code, R, C1 and C2 at the corner) gives the open-loop
gain G(z) of the impulse-invariant model read at z = exp(j2πf/f_ref), and the closed-loop timing
transfer H = G/(1 + G) from the detector's input to the output. A source reaches the output through
one of three shapes:

| Point of entry | Shape | Sources |
|---|---|---|
| detector input | \|H\|² | reference, detector, divn with the DIV buffer, pump |
| inside the loop, ahead of the output | \|1 − H\|² | ring, regulator and VBG, filter resistor, div2 |
| after the loop | 1 | output buffers |

The divide-by-two sits inside the loop because I drives both the output buffers and divn, so the loop
cancels its slow timing error through the ring. The densities at the output are added and integrated
from 10 kHz to 100 MHz on a logarithmic grid of 2000 points (model/noise.py `output_jitter`). Note
that reading G at z = exp(j2πf/f_ref) leaves out the aliasing of noise above f_ref/2, so the shape is
least accurate near the top of the band.

| Source | Timing density at its point of entry |
|---|---|
| ring | a/f² + b/f³ from the ring's impulse sensitivity (below) |
| regulator and VBG | S_V(f)·(s_rail/VRING)²/(2πf)², with s_rail the ring's rail sensitivity (fractional frequency over fractional rail) at the lock point, of either sign |
| filter resistor | 4kTR·(C1/(C1+C2))²/(1 + (2πfτ_p)²) on VCTRL, times (Kvco/f_ring)²/(2πf)², with τ_p = R·C1·C2/(C1+C2) |
| pump | S_I,avg(f)/(I_cp·f_ref)², S_I,avg the pump's output density averaged over the REF cycle |
| reference | 2·10^(L/10)/(2πf_ref)² for a stated floor L = −150 dBc/Hz |
| divider, buffer and detector edges | 2σ²/R for a jitter σ on each of R edges a second |

The output's phase noise by source is L(f) = (2πf_out)²·S(f)/2 at the output frequency f_out, half
the ring's. The model bench writes every output density into noise.json in its run folder, and
doc/plot_noise.py draws it (doc/plots/phase_noise_tt.png).

## Results

From the model bench of the `signoff run signoff/aucqua.toml` of `.ci/run` in a fresh clone of
commit 10fffe6, one run a corner, with every source measured on the schematic netlists at that
corner. Each figure is an estimate, in ps rms from 10 kHz to 100 MHz at the output. The sources are
given at the worst ratio, and add in power.

| Corner | rj_ps at N = 6, 7, 8 | Worst | ring | regulator and VBG | pump | filter resistor | divn | reference | detector | div2 | buffers |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.73, 1.72, 1.70 | 1.73 (N = 6) | 1.50 | 0.71 | 0.28 | 0.26 | 0.25 | 0.17 | 0.11 | 0.10 | 0.04 |
| ss_hot | 1.98, 2.03, 2.03 | 2.03 (N = 8) | 1.72 | 0.88 | 0.31 | 0.30 | 0.35 | 0.17 | 0.16 | 0.11 | 0.05 |
| ss_cold | 1.81, 1.87, 1.94 | 1.94 (N = 8) | 1.64 | 0.91 | 0.31 | 0.23 | 0.26 | 0.16 | 0.11 | 0.08 | 0.03 |
| ff_hot | 1.70, 1.82, 1.83 | 1.83 (N = 8) | 1.43 | 1.03 | 0.25 | 0.25 | 0.25 | 0.18 | 0.12 | 0.10 | 0.03 |
| ff_cold | 1.43, 1.51, 1.59 | 1.59 (N = 8) | 1.23 | 0.91 | 0.27 | 0.22 | 0.18 | 0.17 | 0.08 | 0.07 | 0.02 |

Row 4 (at most 4 ps) is met at every corner with 2.03 ps at worst (ss_hot, N = 8), and so is its
stretch of 3 ps. The ring gives 60 to 75% of the variance and the regulator with VBG 17 to 33%.
The plan's budget gave the ring 1.6 ps and the regulator with VBG 1.2 ps, and the estimate lies
near both. The output's phase noise by source at tt is in doc/plots/phase_noise_tt.png, drawn by
`make noise-plot` from the run's noise.json. The ring's free-running phase noise at 1 MHz is
-80.9 to -86.5 dBc/Hz over the corners and ratios (model_ring_pn_1mhz_dbc_nN), with a figure of
merit of about 154 dB (doc/ring.md).

The regulator term rests on an assumed VBG density of 100 nV/rtHz, white, and the reference on a
floor of -150 dBc/Hz. Without the VBG filter of the ldo (doc/regulator.md) the regulator and VBG
term came to 3.2 ps at tt and 3.4 ps at ss_hot, in an estimate made outside the bench with the same
rail densities, rail sensitivity and loop (doc/failures/ldo-vbg-filter.md).

## Ring

The ring's timing noise is found from its impulse sensitivity function (ISF) and the noise of its
devices. Let h_n(t) be the timing shift of the ring's later crossings per unit charge put into node n
at cycle time t (s/C), so that a noise current i_n(t) into node n moves the crossings at the rate
dτ/dt = Σ_n h_n(t) i_n(t). For a white source with one-sided density S_n(t) (A²/Hz), averaged over
the cycle, this rate is white with density mean_t(h_n² S_n), and τ, its integral, has

```
S_tau(f) = a / f^2 + b / f^3        (one-sided, s^2/Hz)
a = Σ_n mean_t(h_n^2 S_n,white) / (2π)^2
b = Σ_d [mean_t(Σ_n h_n sqrt(K_n,d))]^2 / (2π)^2      S_n,d,flicker(f) = K_n,d / f
L(f) = (2π f_ring)^2 S_tau(f) / 2
```

A flicker source is slow against the cycle, so one device's contributions at every point of the
cycle add in amplitude before squaring, and different devices add in power. The flicker corner is
b/a, the offset where the two terms are equal, and the white term gives a jitter that grows as
κ√Δt with κ = π√(2a).

A device can drive both outputs of its stage at once (a pull-down through the shared source node
SN, for example), so the sum over n is taken inside each device. For each device and bias point
the noise deck gives the power into OUTP, into OUTN and into their sum, which fixes the sign
between the two. The larger of the two is taken positive, which keeps each device's orientation
through the cycle.

### Ring method

1. A short transient of the ring at the band and VCTRL gives its period.
2. One transient of the ring, with its dummy latches and div2 on CKP and CKN as in the model's ring
   runs, takes 24 kicks of 0.05 fC, alternately on CKP and CKN. Each is a Gaussian current pulse
   1.5 ps wide. CKP carries about 46 fF, so a kick is about 0.2% of its swing charge. Consecutive
   kicks lie 1.5 cycles and 1/24 of a cycle apart, so the kicks on the two nodes together cover the
   cycle in steps of 1/24. The transient runs at 200 steps a cycle.
3. The differential crossings of CKP and CKN from the third cycle on are fitted with one cubic in
   the crossing count, an offset between rising and falling crossings, and one step at each kick.
   Crossings within 0.75 of a cycle after a kick are left out. Each step over the kick's charge is
   one sample of h at that node, and the fit's residual is about 0.3 to 0.7 fs.
4. The two outputs of a stage are the same circuit half a cycle apart, so h_OUTN(x) = h_OUTP(x + 1/2)
   and the CKN samples fill in the CKP curve.
5. In the two cycles before the first kick, 16 bias points at even phases (successive phases in
   alternate cycles, so that both states of div2 are taken) freeze the stage's inputs, outputs, the
   latches' data ports, VRING and VCTRL as DC sources. One `.noise` deck holds a frozen copy of the
   stage and its div2 load for each point. The output sources' currents are summed through 1 Ω
   transresistances into three outputs (all OUTP, all OUTN, both), and `.noise` runs once into each
   with the default sparse solver at 1 and 10 MHz.
6. Each device's flicker density is its `_1overf` part at 1 MHz, and its white density the rest
   of its total there. The summed flicker must fall ten times from 1 to 10 MHz within 20%. Every
   device's numbers must be finite and positive.
7. The terms are averaged over the 16 points and multiplied by three for the three stages.

| Quantity | Value |
|---|---|
| kicks | 24, alternately CKP and CKN, 1.5 + 1/24 cycles apart from 6.5 cycles |
| kick | 0.05 fC, Gaussian of 1.5 ps |
| time step | period / 200, trap |
| settling left out after a kick | 0.75 cycle |
| bias points | 16, at phases (k + 0.5)/16 |
| noise frequencies | 1 and 10 MHz |

The kicks are behavioural current sources with smooth pulses, which set no breakpoints. Pulse
sources with corners moved the crossings by up to 15 fs at each breakpoint, even at zero charge,
while the smooth pulses keep the time steps of an unkicked run, so no second, unkicked transient is
needed.

### Ring approximations

- The third stage is measured, since CKP and CKN are the only stage outputs that the ring
  subcircuit brings out to where a kick source can be connected. It drives div2, which has the same
  latches as the dummy pairs on the other stages, and its result is multiplied by three.
- The stage's internal source node SN is not kicked. It is left free in the frozen deck, so the
  footers' noise reaches the outputs through it. Its time constant is a few picoseconds, and the
  frozen SN lies within 10 mV of the transient's.
- The white density is taken at 1 MHz. At one bias point checked it was flat to 1 GHz within 1%
  for the stage devices. At 1 MHz the band capacitors block the band switches' noise, which would
  reach the outputs only near the carrier.
- VRING and VCTRL are ideal sources here. Their noise is the regulator's and the pump's term.

### Ring checks made while developing, at tt unless noted

| Check | Result |
|---|---|
| kick charge doubled to 0.1 fC | every h sample within 1.2% of the peak, a within 0.8% |
| 20, 24, 28 and 32 kicks | a from 1.60e-17 to 1.82e-17 s²/Hz, b from 3.16e-12 to 3.61e-12 s³/Hz |
| 8, 12, 16 and 64 even bias points, tt and ss_cold | 16 points within 4% of 64 in a and b, 12 points 10 to 16% low, 8 points 53% high |
| 16 points crowded where h is large | a 20 to 25% and b 40 to 50% high against 64 even points, so not used |
| CKN samples half a cycle on against the CKP samples | consistent (model/ring_noise.py's `isf` output) |
| smooth kicks at 1.4 ps steps against 0.5 ps steps | h within about 4 fs of 50 fs |

## Pump, filter, regulator and reference

The pump, the regulator and the reference enter the random jitter estimate as densities measured
once a corner at the lock point of N = 7, by `noise_sources(settings, params, lock, folder)` in
model/noise_sources.py. It runs two plain decks, benches/noise_pump.sp and benches/noise_rail.sp,
which include a file written beside them (noise_pump.inc, noise_rail.inc) with the corner's header,
its netlist and the deck's parameters, so either deck can be run by hand with `ngspice -b`. Both
use `.noise` with the default sparse solver. The 2 kohm source resistance of VBG is noiseless in
both, because the bandgap's noise is stated separately.

| Source | Circuit | Result |
|---|---|---|
| pump | one bias block and one cp for each branch, that branch switched on alone at the lock code, VCTRL held at the lock voltage by a source whose current is read through a unity-gain CCVS | one-sided current density into VCTRL of each branch while it is on, 1 kHz to 100 GHz, with the bias mirrors' noise included |
| rail | bias and ldo at EN high, the ring replaced by a noiseless resistor of its mean voltage over its mean current (ldo.load_ohm, about three times the ring's incremental resistance that the supply paths measure) | VRING density of the regulator with its VBG filter, and the gain from VBG to VRING, 1 kHz to 1 GHz |
| VBG | stated, 100 nV/rtHz white | carried to VRING by the simulated gain |
| reference | stated, a floor of -150 dBc/Hz | |
| filter resistor | 4kTR at the corner's temperature, `resistor_v2hz(settings, r_ohm)` | |

The pump's branches reach VCTRL only while the detector's reset pulse holds them on, pfd.reset_s in
every REF period. The on-state density is returned as measured, with on_s. Note that a density
scaled by the duty d = on_s·f_ref is exact only for noise that is white far beyond 1/on_s. The
function also returns average_a2hz below f_ref/2, the sum over harmonics of d²·sinc²(k·d) times the
on-state density at |f − k·f_ref|, which gives d·S for white noise and d²·S for noise far below
f_ref. The measured on-state density falls from 31 pA/rtHz at 10 MHz to 5 pA/rtHz at 10 GHz (tt),
so the average of both branches is 1.6 pA/rtHz, against 4.7 pA/rtHz from d·S. The jitter estimate
uses average_a2hz. Each branch has its
own bias block in the deck, so the reference noise shared by UP and DN, which cancels while both are
on, is counted twice over, and the pump term errs high.

Figures at the lock point of N = 7, from `python3 model/noise_sources.py RUN` on the run folder of
`signoff sim signoff/aucqua.toml model --corner NAME`, schematic:

| Figure | tt | ss_hot |
|---|---|---|
| lock point: band, code, VCTRL | 22, 22, 0.3327 V | 27, 25, 0.3588 V |
| UP current noise while on, 1 MHz / 10 MHz | 32.1 / 31.5 pA/rtHz | 24.7 / 24.1 pA/rtHz |
| DN current noise while on, 1 MHz / 10 MHz | 35.2 / 34.4 pA/rtHz | 28.8 / 28.0 pA/rtHz |
| reset pulse (on time) | 40.3 ps | 57.6 ps |
| VRING noise with VBG, 1 MHz / 10 MHz | 116.5 / 26.0 nV/rtHz | 113.7 / 31.7 nV/rtHz |
| VRING noise without VBG, 1 MHz / 10 MHz | 109.8 / 25.6 nV/rtHz | 109.4 / 31.4 nV/rtHz |
| VBG share of the VRING power, 1 MHz / 10 MHz | 11.1 / 2.8% | 7.4 / 1.8% |
| ngspice CPU of both decks | 2.5 s | 2.8 s |

## Dividers, buffers and detector

The dividers, the output buffers and the detector add timing noise at every edge that they pass.
It is found as each output's noise voltage over its crossing slope, σ_t = V_n/S_L, after *A novel
wideband low phase noise 2:1 frequency divider* (Section 4, equation 5), counting every device that
conducts at the crossing. model/edge_noise.py measures it at the model bench's corner through the
corner's header and netlists, with the dividers at N = 7.

### Edge method

1. A transient with real edges and loads gives the crossing of every node on the edge's path and
   its slope, a straight line fitted over ±2 ps about the crossing at half the node's swing
   (VRING/2 or VDD/2).
2. The node and the stack nodes behind it that only device channels and capacitors reach (the
   common node of the latch's input pair, the midpoints of the TSPC stacks) are left free. Every
   device and capacitor that touches a free node is copied from the flattened netlist into a deck
   of its own, and every other node of those devices is held by a source at its transient value at
   the crossing. The free nodes are set through 1 kH inductors, so the operating point is the
   transient's own at the crossing while the noise sees the node's own impedance. This is the
   holding of the divider bench's time-constant deck, with the node left free above a few hertz.
3. `.noise` at the node runs from 10 kHz to 1 THz, 10 points a decade, with the default sparse
   solver. The density squared is integrated over the whole sweep, as a power law between points,
   with a 1/f² tail above 1 THz. This is the integral of the output density over the node's own
   bandwidth, not the closed kT/C form of the paper's equations 9 to 12. The run fails if the tail
   exceeds 5% of the total, or if onoise_total or the sum of the device generators differs from
   the integral by more than 2%.
4. A node gives σ = V_n/|S|. The nodes of a path add in quadrature, and each device's share is its
   share of V_n² weighted by 1/S².

The paper adds the jitter of both outputs of the second latch (equation 19). The same is done for
each pair whose complementary node crosses with the output: IB with I, QB with Q, and the
cross-coupled node A with AB inside each level-restoring buffer.

| Edge | Path, in order | Rate at N = 7 | Acts at |
|---|---|---|---|
| div2 | I rising with IB falling, and Q rising with QB falling; the worse of the two | 1.75 GHz | the output |
| buffer | lvlup AB falling with A rising, then CKI rising; the same for CKQ; the worse of the two | 1.75 GHz | the output |
| divn | Y of the first prescaler flip-flop, Q1B, Q1, PCK, Y and QB of the second counter flip-flop, BB, B, BX, DIVR, then the DIV buffer's AB with A, and DIV | 250 MHz | the detector's input |
| detector | BU, QU, SU, UP, and BD, QD, SD, DN, added | 250 MHz | the detector's input |

For the dividers and buffers, div2, divn at N = 7 and the output stage run for 5 ns at a 1 ps
maximum step, clocked by a differential pulse at 3.5 GHz through 100 Ω with edges of a sixth of the
period, and started from the preset state of the model's divider deck. The four phases drive
20 fF × cscale spine stubs, CNT and DIV drive 2 fF, and the ring-rail nodes carry their wire loads.
The edges taken are the last before 5 ns, which include the second DIV edge. For the detector, pfd
with EN high and cp with its bias block as the load, with wire loads on UP, UPB, DN and DNB, are
driven by aligned REF and DIV with 20 ps edges through 100 Ω. The clocks run at 1 GHz there, which
leaves every node settled before each edge as at 250 MHz and shortens the run, and the second pair
of edges is taken.

### Edge results

From `python3 model/edge_noise.py` run by `signoff sim` at each corner through a study configuration
kept outside the repository (benches/studies.toml with a bench that runs that command), on the
schematic netlists. The model bench now makes the same measurement at every corner and prints it
(model_edge_NAME_sigma_fs).

| Corner | div2 (fs) | buffer (fs) | divn (fs) | detector (fs) | ngspice CPU (s) |
|---|---|---|---|---|---|
| tt | 233.1 | 100.0 | 469.8 | 205.3 | 23.7 |
| ss_hot | 316.1 | 155.8 | 675.6 | 314.9 | 23.6 |
| ss_cold | 238.3 | 99.9 | 518.5 | 223.7 | 26.9 |
| ff_hot | 278.6 | 107.8 | 439.5 | 205.7 | 26.2 |
| ff_cold | 183.9 | 67.4 | 331.9 | 146.2 | 29.7 |

ss_hot is the worst corner for every edge, where the edges are the slowest (16.6 V/ns on I
against 21.8 V/ns at tt). The CPU was taken with other simulations sharing the machine and stays
inside its budget of 40 s a corner. About two thirds of it is the dividers' transient and most of the
rest the detector's. The 31 noise runs take well under a second together.

A white timing noise of σ on each of R edges a second has a one-sided density of 2σ²/R, so the
band from 10 kHz to 100 MHz holds √(2·100 MHz/R) of σ before any shaping by the loop: 0.34 at
1.75 GHz and 0.89 at 250 MHz. At tt that is 79 fs for div2 and 34 fs for the buffers at the output,
and 420 fs for divn and 184 fs for the detector at the detector's input, which the loop passes to
the output only inside its bandwidth.

divn has the largest figure because its edge passes twelve stages, several of them 1- and 2-fin
gates with 3.5 to 10 mV of noise. The evaluate stack of the first prescaler flip-flop (NM8 of
xpre1), the 1-fin output inverter of the second counter flip-flop (NM11 of xcnt2) and the 2-fin BX
driver give 16% each. In div2 the IB falling edge is 2.3 times slower than the I rising edge
(9.6 against 21.8 V/ns at tt), because it discharges through the input device and the switch into
the clock node, and it gives 83% of the variance at tt and 85% at ss_cold. In each buffer the
24-fin input device on AB gives half the variance.

Node noise bandwidths lie between 5 and 46 GHz over both corners, so the nodes' own time constants
(1/4 of the inverse) are 5 to 47 ps, about as long as the edges themselves. The noise therefore has
about one time constant to build up to the stationary value that the integral gives, and the
figures lean to the high side. Flicker noise from 10 kHz up is included and is under 2.5% of any
node's variance at tt and under 4% at ss_cold. The sum over both outputs of a pair follows the
paper and counts more than a differential receiver sees.

The figure also depends on the instant at which the circuit is held. Held 3 ps before and 3 ps
after its crossing at tt, I gave 2.57 and 1.72 mV against 2.12 mV, AB of the CKI buffer 2.95 and
2.94 mV against 3.48 mV, and the dynamic node Y of the first prescaler flip-flop 28.5 and 4.4 mV
against 9.7 mV, because its evaluate stack is only starting to conduct before the crossing and the
node's impedance is high. These holds were run outside the bench, with the module's own
functions on the tt waveform of the run above.

The DN path is taken to DN. The pump switches on DNB, which is two inverters from BD where DN is
three, so the DN figure holds an extra stage. The divide-by-two is clocked by a pulse here, so the
ring's own jitter stays in the ring term.

### Edge tests

tests/test_edge_noise.py checks, on signals with known answers:

- 2 mV over 20 V/ns gives 100 fs, two nodes add in quadrature with shares weighted by 1/S², and a
  doubled slope halves σ,
- the fitted slope of a tanh edge matches its known peak slope within 2% for rising and falling
  edges, and an edge twice as steep reads twice the slope,
- the integral of a single-pole density matches white²·f_c·π/2 within 0.5%, a 1/f segment matches
  its logarithm, and twice the pole frequency gives twice the integral,
- a node's noise, device shares and noise bandwidth come out of a spectrum and a log of known
  content, with a transistor taken from its generators and a resistor from its total,
- the worse of I and Q is picked in both orders,
- crossings are walked back from the last output edge with the right delay, and a swapped edge
  direction or a missing node raises,
- flattening gives ngspice's hierarchical names, the free nodes of an output are the output and its
  own stack node only, and the held deck sets them through inductors,
- a missing column, NaN or zero density, a missing onoise_total, a total that disagrees with the
  spectrum, a garbled generator line, a log that names none of the devices, device sums short of
  the total, a spectrum not band-limited within the sweep, a garbled waveform file, an unknown cell
  and a missing transient value all raise.
