# Divide-by-two and output buffers

The quadrature divide-by-two (div2) halves the ring's 3.0 to 4.0 GHz into I, IB, Q and QB on the
0.55 V ring rail. Six level-restoring buffers in the output stage (outputs) bring the phases,
the count clock and the divided clock to the 0.7 V rail. The four phase outputs use lvlup_dcc, which
adds a duty-cycle code (doc/dcc.md), and CNT and DIV the plain lvlup. Every figure on this page comes from the
schematic netlists (build/cells/*.spice with spice/div2.spice, spice/divn.spice, spice/outputs.spice
and, for the quadrature run, spice/ring.spice).

## Latch

div2 is two dynamic D latches in a loop, after *A novel wideband low phase noise 2:1 frequency
divider* (Section 2, Fig. 1). The I latch is clocked by CKP and samples QB; the Q latch is clocked
by CKN and samples I, so Q lags I by a quarter of the output period. Each latch samples while its
clock is low and holds while it is high, so it needs a single clock phase.

| Device | Role | Fins | Reason |
|---|---|---|---|
| M6, M7 | clocked PMOS loads | 10 | set the rising sampling time constant; the largest I-Q skew term |
| M3, M4 | NMOS input pair | 10 | set the falling sampling time constant |
| M5 | NMOS switch from the clock to the common node of M3 and M4, gate on VRING | 20 | in series with each input device |
| M1, M2 | cross-coupled NMOS hold pair | 5 | half the load, so that sampling overrides it and it fights the rising edge less |

Every device is at the minimum length of 20 nm. The kit's mismatch is a threshold offset per fin, which
a longer channel does not reduce, and the latch needs the speed.

The latch's input-pair current returns through M5 into the clock node, so CKP and CKN sink a DC
current (about 120 uA each at tt) while they are low. The ring's pull-down devices carry it.

The sizes are a balance between matching and ring load. A run with a 10 mV offset on one device at a
time showed that the rising output edge carries most of the skew, because the clocked load turns on
at a clock level set by its own threshold. With 16-fin loads the skew from div2 and the buffers was
0.48 ps sigma from a pulse clock, but the clock load held the ring below 4.0 GHz at ss_cold. With
10 fins the ring reaches 4.0 GHz at every corner, and the skew sigma from the ring, div2 and the
buffers together is 0.70 to 0.93 ps (doc/failures/divider-skew.md).

## Time constants

The sampling and holding time constants follow Section 3 of the same paper (equations 1 to 4).
The divider bench measures them from the admittance of one output node, driven in the state that
each equation assumes and loaded as the phases are in the loop (three buffer inputs, a divn clock
load and the wire). C is taken at 1 GHz and R at low frequency.

| Constant | Equation | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| sampling, Q rising, C_Q (r_on7 ‖ r_on2) | 2 | 8.4 ps | 9.9 ps | 10.2 ps | 6.7 ps | 6.7 ps |
| sampling, QB falling, C_QB (r_on6 ‖ (r_on3 + r_on5)) | 1 | 10.8 ps | 12.6 ps | 12.8 ps | 8.7 ps | 8.6 ps |
| holding, C_Q R_LQ | 3, 4 | 193 ns | 4.9 ns | 8.1 us | 4.3 ns | 7.0 us |
| holding in the loop, C_Q VRING / I_leak | | 62.1 ns | 10.7 ns | 1.32 us | 3.90 ns | 330 ns |

The node capacitance is about 4.8 fF at tt. The holding time constant of equations 3 and 4 takes the
inputs on the side of the held state, as the paper does. In the loop a latch holds while the other
latch samples its output, so its inputs have already turned against the held state. The input
device on the high output (M4) is then on, and the one on the low output (M3) has its gate at the
low level of a sampling latch, 0.135 V at tt, which the clocked PMOS load holds above ground. The
high output leaks through M4 and M3 into the low output (57 nA at tt, 286 nA at ss_hot, 2.4 nA at
ss_cold, 1.04 uA at ff_hot and 13 nA at ff_cold). The bench measures this state separately as
tau_hold_loop, with the other latch's levels taken from a sampling latch at the same corner and R
as the held level over the leakage current. Its entries are from the runs under Range.

## Range

The range is limited at the top by sampling and at the bottom by holding. At the top, the slower
output edge no longer completes while the clock is low. At the bottom, the held output droops
until a level-restoring buffer switches. At tt and 50 MHz, I and Q still divide with the held
difference down to 0.1 V, but CKI and CKQ switch at every input cycle. The droop is not a plain RC
decay, because it feeds itself through the other latch. As I falls, the Q latch, which samples I,
raises its low output, and that output is the gate of M3 in the I latch, so the leakage grows. At
tt the held I falls by about 12 mV in the first nanosecond and flips after 7.4 ns. One latch alone,
held with its inputs fixed at the loop's levels, keeps its state at every corner, with the high
output settling at 0.42 to 0.44 V (a DC operating point of each corner, run outside the bench). The
bottom of the range therefore depends on both latches. At ss_hot and ff_hot the divider still
divides at 50 MHz although the held output leaks 5 to 18 times faster than at tt, and the reason
for that difference was not analysed.

The prediction uses the time constants alone. A latch samples during the flat low part of its
clock, T (1/2 - e), where e = 1/6 is the share of the period taken by each clock edge at the top of
the range. The slower output edge takes ln 9 time constants from 10 to 90%. A latch holds for half
a period, and its output must not decay to half its level, which takes ln 2 holding time constants
in the loop's state. So

```
f_max = (1/2 - e) / (ln 9 max(tau_sample_rise, tau_sample_fall))
f_min = 1 / (2 ln 2 tau_hold_loop)
```

The error of an end is |predicted - bench| / bench in percent, and the range error is the larger of
the two ends. Where the bench value is a bound (the divider still divides at the search limit), a
prediction beyond the bound cannot be judged and that end is left out. A prediction inside the
bound is at least that far off and counts. The model (model/divider_range.py) and the divider
bench use the same formula.

| Corner | f_min bench | f_min predicted | f_max bench | f_max predicted | f_min error | f_max error | range error | search runs, CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0692 GHz | 0.0116 GHz | 11.84 GHz | 14.11 GHz | 83.2% | 19.2% | 83.2% | 17, 318 s |
| ss_hot | divides at 0.05 GHz | 0.0675 GHz | 10.31 GHz | 12.05 GHz | 34.9% at least | 16.8% | 34.9% | 12, 185 s |
| ss_cold | divides at 0.05 GHz | 0.00055 GHz | 11.16 GHz | 11.81 GHz | not known | 5.8% | 5.8% | 12, 150 s |
| ff_hot | divides at 0.05 GHz | 0.185 GHz | 12.32 GHz | 17.52 GHz | 270% at least | 42.2% | 270% | 12, 204 s |
| ff_cold | divides at 0.05 GHz | 0.0022 GHz | 13.07 GHz | 17.54 GHz | not known | 34.2% | 34.2% | 12, 247 s |

These come from `signoff sim signoff/aucqua.toml divider --corner NAME` on the schematic, one run
for each corner, with the search going down to 0.05 GHz. With today's floor of 0.25 GHz the bench
prints f_min_ghz as that bound at tt, ss_cold and ff_cold (commit ccfaae1), and the f_min error is
not known there. The top of the range is predicted within 20% at tt, ss_hot and ss_cold, and 34 to
42% high at the ff corners, which was not analysed further. The bottom is not predicted by
the time constants. At tt the prediction is a factor of 6 low, because the droop speeds itself up
through the other latch and the held output fails after about a sixth of the time that a fixed
leakage would take. With the paper's own holding constant (193 ns) it would be 3.7 MHz, a factor
of 18 low. At the hot corners the prediction says that the divider fails where it still divides,
because tau_hold_loop counts the pull-down at the full level alone, while a held latch settles
where the other currents into the node balance it. At ss_cold the leakage is 24 times smaller than at tt, and a run long enough to reach the predicted
bottom (0.55 MHz) would take about an hour of CPU, so the bottom stays a bound there, as it does at
ff_cold (predicted 2.2 MHz). At ff_cold every run below 0.5 GHz stopped once with a 10 ps step and
was run again with 5 ps.

The model bench runs a cheap version of the same search at its own corner
(`divider_range(settings, folder)` in model/divider_range.py), to stay within 60 s of ngspice CPU.
It uses the divider bench's search code with divn replaced by the copy of its clock load on I,
searches down to the same 0.25 GHz floor, tries it straight after the 4.0 GHz start as the bench
does, and stops at 5% rather than 2% at the top. Its low end is therefore a bound at every corner,
and its figure (div_range_err_pct) judges the top of the range and any predicted bottom above
0.25 GHz. The function was run at each corner outside signoff, with a corner header of the same
form and the same cell netlists:

| Corner | f_max, cheap search | f_max predicted | div_range_err_pct | runs | ngspice CPU |
|---|---|---|---|---|---|
| tt | 11.61 GHz | 14.11 GHz | 21.5 | 9 | 42 s |
| ss_hot | 10.31 GHz | 12.05 GHz | 16.8 | 9 | 32 s |
| ss_cold | 11.16 GHz | 11.81 GHz | 5.8 | 9 | 38 s |
| ff_hot | 12.08 GHz | 17.52 GHz | 45.0 | 9 | 39 s |
| ff_cold | 13.07 GHz | 17.54 GHz | 34.2 | 9 | 51 s |

The ff_cold search ran its 0.25 GHz run twice, the second time with a 5 ps step
(doc/failures/divider-range-step.md). The CPU times were taken with the machine shared by other
runs.

## Level-restoring buffer

lvlup is a differential cascode voltage switch on VDD, with a 24-fin NMOS pair driven by IN and
INB from the ring rail and 6-fin cross-coupled PMOS loads, followed by an inverter of 20 PMOS and
12 NMOS fins that drives the 20 fF spine stub. An equal inverter on the other side of the switch
balances its two nodes. OUT follows IN. The VRING pin is not used inside the cell.

| Corner | OUT rising after IN | OUT falling after IN | VDD current at 2 GHz |
|---|---|---|---|
| tt | 23 ps | 38 ps | 52 uA |
| ss_hot | 28 ps | 48 ps | 48 uA |
| ss_cold | 26 ps | 44 ps | 47 uA |
| ff_hot | 20 ps | 33 ps | 60 uA |
| ff_cold | 19 ps | 31 ps | 59 uA |

The divider bench takes these (lvlup_rise_ps, lvlup_fall_ps, lvlup_vdd_ua) from a differential
pulse input with 25 ps edges from 0 to 0.55 V, through 200 ohm, into 20 fF. The falling
edge passes through both sides of the switch and is the slower one. Every quadrature figure uses
rising edges only, so the difference shows as a duty cycle of about 53% on each output and not as
quadrature error. lvlup_dcc keeps lvlup's input switch but takes the fall from a pull-down timed by A,
delayed by the code (doc/dcc.md).

## Output stage

spice/outputs.spice holds the six buffers and the dummy loads that make the four phases see equal
loads.

| Buffer | Cell | IN | INB | Code | Output |
|---|---|---|---|---|---|
| XCKI | lvlup_dcc | I | IB | DCCI5 to DCCI0 | CKI |
| XCKIB | lvlup_dcc | IB | I | DCCIB5 to DCCIB0 | CKIB |
| XCKQ | lvlup_dcc | Q | QB | DCCQ5 to DCCQ0 | CKQ |
| XCKQB | lvlup_dcc | QB | Q | DCCQB5 to DCCQB0 | CKQB |
| XCNT | lvlup | I | IB | | CNT |
| XDIV | lvlup | DIVR | DIVRB | | DIV |
| XCNTQ (dummy) | lvlup | Q | QB | | local CNTQ |

The code ports follow DIV in the subcircuit's port list, in the order of the table, each MSB first.

The divn clock input on I is copied onto IB, Q and QB by `ckload`, a gate load of 6 PMOS and 6 NMOS
fins, equal to the two tspc_dff_nand clock pins of divn. The count buffer on I and IB is copied onto
Q and QB by XCNTQ. Each phase node then carries three buffer inputs and one divn clock load.

## Divider bench

benches/divider.py runs at one corner through signoff and prints:

| Figure | Meaning |
|---|---|
| f_min_ghz, f_max_ghz | lowest and highest input frequency that divides, searched from 4.0 GHz down to 0.25 GHz and up to 50 GHz, the top to within 2% and the bottom to within 15%. Where the divider still divides at the floor, f_min_ghz is the floor, an upper bound, with a line saying so. f_max_ghz is not printed where it divides at the ceiling |
| range search | runs, resolution and CPU seconds of the range search, for information |
| quad_err_deg | largest departure from 90 degrees of the four phase steps between the buffered outputs, one line for each of the seeds 1 to 20 |
| quad_err_worst_deg, iq_skew_sigma_ps | worst of the 20 seeds and the spread of the CKI to CKQ skew, for information |
| duty_cki_pct, duty_ckq_pct, duty_ckib_pct, duty_ckqb_pct | duty cycle of each buffered output at the seed farthest from 50%, for information |
| tau_sample_rise_ps, tau_sample_fall_ps, tau_hold_ns, tau_hold_loop_ns | the time constants above, for information |
| hold_leak_na, hold_input_low_v | leakage of the held output in the loop's state, and the low level of a sampling latch that it assumes, for information |
| predicted_f_min_ghz, predicted_f_max_ghz | the range predicted from the time constants, for information |
| f_min_err_pct, f_max_err_pct, range_err_pct | the error of each end and the larger of the two, as defined under Range, for information |
| lvlup_rise_ps, lvlup_fall_ps, lvlup_vdd_ua | the buffer delays and current above, for information |
| dcc_step_ps, dcc_range_ps, dcc_code0_duty_pct, dcc_code63_duty_pct | largest change of the high time between adjacent codes, the change from code 0 to 63, and the duty cycle at both ends, from the code sweep on one buffer |
| dcc_buffer_vdd_ua, dcc_buffer_added_ua | VDD current of that buffer at code 63, and its excess over lvlup_vdd_ua |
| dcc_need_ps | worst high-time excess over 50% at code 0 over the 20 seeds and four outputs, plus 0.5 ps for the detector's residual |
| dcc_range_min_ps, dcc_range_margin_ps | smallest high-time change from code 0 to 63 over the same entries, and that less dcc_need_ps |
| dcc_monotonic | 1 when the duty cycle never rises with the code over the sweep and at codes 0, 32 and 63 at every seed |
| dcc_added_ua | VDD current of the output stage at code 63 less that at code 0, mean over the seeds |
| dcc calibrated at ... | one line a seed: the model comparator's offset, the trim and the four codes that the logic picks, each output's duty cycle at code 0 and at its code, and the quadrature error there, for information |
| duty_err_pct | largest distance from 50% of the duty cycle of any output at the calibrated codes over the 20 seeds, with a line naming the seed and output |
| quad_cal_err_deg | worst quadrature error of the 20 seeds at the calibrated codes, with a line naming the seed |
| dcc calibration cpu | CPU seconds of the logic's calibration of the 20 seeds and of the seed runs at the picked codes, for information |
| div2_ring_rail_ua, outputs_vdd_ua | div2 current from VRING (divn has its own copy of the rail) and output stage current from VDD, at 4.0 GHz input from the pulse clock |
| quad_ring_band, quad_ring_vctrl_v, quad_output_ghz | the ring setting found for the quadrature run and its output frequency |
| cpu time | CPU seconds of the bench and its simulations, the last line |

For the range, div2 is driven by a differential pulse clock through 200 ohm, with edges of one sixth
of the period and at most 42 ps, the ring's own edge at 4.0 GHz. It is loaded by divn on I and by the
output stage with 20 fF on each quadrature output. A frequency divides when I, Q, CKI and CKQ each
have one full-swing rising edge for every two clock edges over a window of eight clock cycles, after
two cycles to settle, and CKQ follows CKI by 45 to 135 degrees. The run goes on for one cycle after
the window, so that an edge late in the window is complete (doc/failures/divider-range-window.md).
The time step is at most 1/250 of the period and at most 10 ps, because ngspice stops where a held
latch flips after a longer step (doc/failures/divider-range-step.md). A run that still stops in
that way is run again with the step halved, down to 1 ps, as every run below 0.5 GHz at ff_cold
was. A run costs about 5 s of CPU above 0.5 GHz, and the run at the 0.25 GHz floor took 26 to 58 s of
wall time at tt, ss_cold and ff_cold in the CI run of f41936c.

The search starts at 4.0 GHz and bisects in log frequency towards 50 GHz and towards 0.25 GHz, until
the last frequency that divides and the first that fails differ by at most 2% at the top and 15%
at the bottom. The figure is the last frequency that divides, so f_min_ghz can only read high and
f_max_ghz only low. The ceiling is simulated once the search has come within a factor of 2 of it
without a failure, and the floor straight after the start. If the divider divides there, the limit
is a bound and not a measurement. At the floor the lowest frequency lies below the bound, and the
divider_low row is a maximum, so the bench prints the floor as f_min_ghz after a line that calls it
an upper bound. At the ceiling the bench prints only that line, and the divider_high row has no
value at that corner.

The floor sits at 0.25 GHz, 12 times under the 3.0 GHz of divider_low. With the earlier floor of
0.05 GHz the bottom lay at 0.075 GHz at tt and below 0.05 GHz at the other corners (the table under
Range), and the runs near it took up to 270 s of CPU each, more than half of the bench at tt. The
divider divided at 0.25 GHz at tt, ss_cold and ff_cold at commit ccfaae1, and at ss_hot and ff_hot
it divided down to 0.05 GHz in the runs of that table. f_min_ghz is then the 0.25 GHz bound, and
the bottom is searched only where the floor fails. f_min_err_pct is then known only where the
prediction lies above 0.25 GHz, as in the model bench.

For quadrature, the transistor ring drives div2. The bench finds the band nearest 4.0 GHz at a VCTRL
of 0.325 V by a binary search (with lumped capacitors standing in for the phase loads, which reads
about 0.3% fast), then sets VCTRL within 0.15 to 0.50 V by secant steps on the full circuit to within
10 MHz. It fails if the ring cannot come within 1% of 4.0 GHz. Each seed then runs the whole circuit
for 2.0 ns at a step of at most 2 ps with `.param mm=1`, so every device of the ring, div2, divn and the output stage carries
its offset. The signoff header already sets a seed, and ngspice keeps the first one that it reads, so
the bench writes a copy of the header with the seed replaced (doc/failures/divider-seed.md).

The quadrature error is taken at the buffered outputs from their rising VDD/2 crossings between 0.5
and 2.0 ns, which is three output cycles. An edge counts only when the output swings past VDD/2 by a
quarter of VDD on both sides. The four phase steps are CKI to CKQ, CKQ to CKIB, CKIB to CKQB and
CKQB to the next CKI. Each step is the circular mean over the window of the delay from an edge to the
next edge of the following output, in degrees of the output period (twice the mean ring period in
the window). The four steps add up to 360 degrees, so a skew on one output shows with opposite signs
in the two steps on either side of it. The duty cycle of an output is the time from each rising
crossing to the next falling crossing, as a share of that cycle, averaged over the window.

The adjuster is measured in two parts. The code sweep drives one lvlup_dcc without mismatch as the
buffer delay run drives lvlup (a differential 2.0 GHz pulse with 25 ps edges through 200 ohm, into
20 fF) and runs all 64 codes in one ngspice process, each code a transient of 1.6 ns that starts
from zero (doc/failures/dcc-sweep-singular-matrix.md) with the high time taken from the second pulse.
Its step is at most 1 ps, which moved each code's high time at tt by at most 0.01 ps against a
0.5 ps step. At each seed a second full-path run (ring, div2, divn and the output stage, `.param mm=1`) holds
all four codes at 32 for 0.8 ns after the 0.8 ns settling time, steps them to 63 with a 20 ps edge,
and holds them for 0.8 ns more after a 0.1 ns gap. A window of 1.6 output periods always holds one
whole pulse, and each output's duty cycle there is its mean high time over the output period of the
run. Code 0 comes from the quadrature run, which now also measures the VDD current. The second run
costs about 12 s of CPU a seed, about 250 s a corner, above the 150 s first aimed at. A shorter
window could miss a whole pulse, and the settling time is the ring's. The second run can't simply
go on from the end of the quadrature run, because the duty cycles at codes 32 and 63 then come
from later in the run than the calibrated run's window, which moved the codes that the logic picks
(doc/failures/ci-cpu-aim.md, attempt 16).

The duty cycle after calibration comes last. At each seed the mean over VDD of each output's own
waveform at codes 0, 32 and 63, taken over whole cycles between edges of the same kind in the same
windows, is what the detector's filter settles to. Those means give the detector model of the logic
bench (model/duty_detector.py) its code-0 figure and the steps at both ends of the code range, which
fit the three means exactly, at the seed's output period. The model's comparator is not simulated at the seed. It takes the ddet bench's nominal
figures for the corner (offset and trim step, and each output's sig minus refs at 50%, from the
table in doc/dcc.md, with ss_hot's sig minus refs at ss_cold, where the table has none), plus an
offset drawn from a Gaussian of 4.5 mV sigma by a generator seeded with the mismatch seed. The dcc
module is built once under Icarus and run once for all 20 seeds through cocotb, with the case
dcc_codes_seeds of tb/test_dcc.py. It resets the module before each seed, calibrates from LOCK and
records each seed's four codes and trim, as the case dcc_codes does for one seed. Starting the
simulator took most of a seed's time, about 8 s a seed against 1.6 s in one simulation. The bench
fails unless DCC_DONE rises within 12,000 cycles with DCC_FAIL low at every seed, and unless the
simulation reports every seed in order. Each seed then runs the full path
once more, as the quadrature run does, with each output at its own code, and its duty cycles and
quadrature error are measured in the same way. The bench prints edge_shape_pct there, the largest
distance over seeds and outputs between an output's mean over VDD and its duty cycle at mid-rail.

The bench stops with an error when an output has fewer than two rising edges in the window, when its
edges are out of order, when a cycle holds other than one falling edge, or when an interval between
rising edges departs from the output period by more than 25%. The last check keeps a missing edge
from wrapping into a plausible phase. At tt and ss_cold the steps of every seed moved by at most
0.05 degrees between windows starting at 0.3, 0.5 and 1.0 ns. At ss_hot the outputs of div2 took
up to 0.65 ns to settle from their initial conditions (seed 10), and a buffer that ignored a
half-swing glitch on them left no whole pulse in a code window that started at 0.5 ns, so every
seed run now settles for 0.8 ns.

## Results

With lvlup_dcc on the four phase outputs, all codes at 0 for the quadrature run, the bench gave
(`signoff sim signoff/aucqua.toml divider --corner NAME`, schematic):

| Corner | Commit | worst quadrature error (deg) | I-Q skew sigma (ps) | worst code-0 duty CKI, CKQ, CKIB, CKQB (%) | dcc need, smallest range, margin (ps) | dcc step (ps) | dcc monotonic | outputs from VDD at 4 GHz input, code 0 (uA) | bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 59cf5f4 | 1.657 | 1.022 | 53.5, 53.4, 53.8, 53.5 | 19.68, 28.65, 8.97 | 0.545 | 1 | 449 | 961 |
| ff_cold | 046f6c1 | 1.781 | 1.003 | 54.0, 53.9, 54.2, 53.9 | 21.51, 22.71, 1.20 | 0.437 | 1 | 614 | 1130 |
| tt | 147b1ed | 1.805 | 1.009 | 53.9, 53.8, 54.2, 53.9 | 21.41, 25.62, 4.20 | 0.485 | 1 | 504 | 1203 |
| ss_cold | f1b6bb1 | 2.093 | 1.157 | 54.1, 54.0, 54.3, 54.0 | 22.45, 28.25, 5.80 | 0.520 | 1 | 405 | 708 |

The code-0 duty cycle is lower than with lvlup at ss_hot (54.9% at the worst seed) and higher at
tt (53.6%), ss_cold (54.0%) and ff_cold (52.8%), and the quadrature error is within the limit at
all four. The I-Q skew sigma grew from 0.81 to 1.01 ps at tt, from 0.82 to 1.02 ps at ss_hot, from
0.93 to 1.16 ps at ss_cold and from 0.83 to 1.00 ps at ff_cold, because the rising edge now passes a
12-fin M5 rather than a 20-fin one. The output stage draws more at code 0 than with lvlup (449
against 268 uA at ss_hot), since every varactor then switches with G. The corners not listed were
not run with lvlup_dcc, and the table below still holds lvlup's figures for them.

The output stage of lvlup_dcc was then redrawn as a NOR of AB and G followed by two inverters
(doc/dcc.md), which puts the rising edge through strong stages again. The I-Q skew sigma became
0.807 ps at ss_hot, 0.870 ps at ff_cold, 0.954 ps at ss_cold and 0.842 ps at tt, and the worst
quadrature error 1.684, 1.788, 1.983 and 1.792 degrees (commit b32279a, and 500eb91 for ss_cold
and tt, schematic; figures of every row in doc/dcc.md). ff_hot was not run. The row iq_skew holds the sigma to the plan's 1.1 ps.

The figures below come from `signoff sim signoff/aucqua.toml divider --corner NAME` on the
schematic with lvlup on every output, one run for each corner, with the ring netlist of the same
tree. The quadrature limit is the specification's 3 degrees at the worst seed, and the range limits
are at most 3.0 GHz for f_min and at least 4.0 GHz for f_max.

| Corner | worst quadrature error (deg) | worst seed and step | duty cycle CKI, CKQ, CKIB, CKQB (%) | output (GHz) | bench CPU (s) |
|---|---|---|---|---|---|
| tt | 1.913 | seed 9, CKQ to CKIB | 53.5, 53.4, 53.5, 53.5 | 1.996 | 534 |
| ss_hot | 1.963 | seed 9, CKQ to CKIB | 54.9, 54.8, 54.9, 54.9 | 1.997 | 402 |
| ss_cold | 2.187 | seed 9, CKQ to CKIB | 53.9, 53.8, 53.9, 54.0 | 1.984 | 323 |
| ff_hot | 1.655 | seed 9, CKQ to CKIB | 53.6, 53.5, 53.6, 53.7 | 1.998 | 423 |
| ff_cold | 1.826 | seed 9, CKQ to CKIB | 52.7, 52.7, 52.7, 52.8 | 1.994 | 426 |

Every corner meets the limit. The CKQ to CKIB step of seed 9 sets the worst at every corner. At tt
and ss_cold that step has the widest spread over the seeds (1.08 ps sigma at tt and 1.24 ps at
ss_cold, against 0.57 to 0.93 ps for the other three steps), and the other corners were not
analysed for it. At tt and ss_cold the mean of every step over the 20 seeds lies within 0.2
degrees of 90, so the error comes from mismatch and not from unequal loads. The duty cycle is 52.6 to 53.5% at tt
and 53.0 to 54.0% at ss_cold over all outputs and seeds, and comes from the slower falling edge of
lvlup.

The table below keeps the figures of earlier runs of the bench, which measured CKI to CKQ alone
over 0.5 to 1.5 ns. At tt and ss_cold the four-phase worst is about 1.75 times the CKI to CKQ
worst. The skew sigma of the runs above (iq_skew_sigma_ps) is within 0.02 ps of this table at every
corner.

| Corner | worst CKI to CKQ error (deg) | CKI to CKQ skew sigma (ps) | div2 from VRING (uA) | outputs from VDD (uA) | ring band, VCTRL (V) | output (GHz) |
|---|---|---|---|---|---|---|
| tt | 1.10 | 0.81 | 172 | 279 | 26, 0.328 | 1.996 |
| ss_hot | 1.06 | 0.80 | 137 | 268 | 30, 0.352 | 1.997 |
| ss_cold | 1.25 | 0.93 | 143 | 241 | 30, 0.304 | 1.984 |
| ff_hot | 0.91 | 0.70 | 217 | 385 | 18, 0.310 | 1.998 |
| ff_cold | 1.10 | 0.83 | 219 | 313 | 18, 0.319 | 1.994 |

The range is given under Range. The earlier runs searched it only between 2.0 and 12.0 GHz, and
their f_max of 7.875 GHz at ss_cold was cut short by the counting fault in
doc/failures/divider-range-window.md. The output frequency is the mean over the seeds. The ring is tuned to
4.0 GHz without mismatch, and the offsets move it by up to 0.8%. Without mismatch the CKI to CKQ
phase at ss_hot is 90.07 degrees, so unequal loads add under 0.1 degree to that step.

The earlier CKI to CKQ measurement was also run outside signoff at two crossings of the corner
ranges. With ff devices at 125 C and VDD = 0.665 V (R 0.8, C 0.9), the worst error was 0.89 degrees
with a skew sigma of 0.69 ps. With ss devices at -40 C, VDD = 0.735 V and fast passives (R 0.8,
C 0.9), the worst error was 1.41 degrees with a skew sigma of 0.89 ps. Their range figures came from
the earlier search and are not repeated here.

With lvlup the bench took 5 to 9 minutes of CPU at one corner (323 s at ss_cold, 402 s at ss_hot, 423 s at
ff_hot, 426 s at ff_cold and 534 s at tt), on a machine shared with other runs. The range search
takes 150 to 318 s of it, most of that in the runs below
0.2 GHz, and the 20 seeds, each 2.0 ns of the ring, div2, divn and the output stage at a 1 ps step,
take most of the rest. The adjuster's code sweep adds about 160 s and its seed runs about 230 s
(708 s in all at ss_cold, 961 s at ss_hot, 1130 s at ff_cold and 1203 s at tt).
