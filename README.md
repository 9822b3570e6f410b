# Aucqua

Aucqua is a 1.5 to 2.0 GHz quadrature clock PLL with its own ring-rail regulator, for the physical
layer of a wide stacked-memory interface on a logic base die. It is built in ASAP7 low-threshold
FinFETs (`nmos_lvt`, `pmos_lvt`) for 0.7 V +-5% and -40 to 125 C, and locks to a 250 MHz reference.

A three-stage pseudo-differential ring runs at 3.0 to 4.0 GHz on a 0.55 V rail made by its own
low-dropout regulator from the chip's bandgap voltage, so controller noise on the shared 0.7 V rail
reaches the oscillator only through the regulator's rejection and the ring's own low rail
sensitivity. The ring drives the dynamic-latch divide-by-two of *A novel wideband low phase noise
2:1 frequency divider* (Section 2), which gives the four quadrature phases, and a TSPC divider of 6
to 8 after *A High-Speed Programmable Frequency Divider for a Ka-Band Phase Locked Loop-Type
Frequency Synthesizer in 90-nm CMOS* (Section 2). Level-restoring buffers bring the phases to the
0.7 V rail, each into a 20 fF spine stub.

```
 VDD 0.7 V (shared)                                     VRING 0.55 V (regulated)
 VBG --> ldo ------------------------------------------> ring --CKP,CKN--> div2 --I,IB,Q,QB--> outputs --> CKI CKIB CKQ CKQB
          ^ IBL                                         ^VCTRL ^BAND      |  I                 ^ DCC codes     | CNT (count clock)
 bias ----+- VBP,VBN (ICP) --> cp --> lpf R,C1,C2 ------+                 v                                 v
   +---- VPRE (PRE_SEL) ----------------> lpf presets                   divn /6 /7 /8 --> outputs --> DIV  ddet: RC on each output and on VDD/2,
 REF -------------------------------> pfd <-------------------------------------------------------- DIV    SEL mux, comparator with TRIM and CHOP
  |                                    +- UP,UPB,DN,DNB --> cp                                              |
  +-------------------------------------------------------------------------------------------------------> + --> DCC_CMP
```

## Results

Every figure below comes from the schematic netlists (transistors with junction areas and estimated
wire loads), from the loop model fed by block simulations of those netlists at the same corner, from
the RTL, or from the control logic's routed layout, as the last column says. Each is the worst over
the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold) of the `signoff run signoff/aucqua.toml` of
`.ci/run` in a fresh clone of commit f41936c, unless the row names another run. Random jitter is an
estimate.

| Row of the specification | Limit | Worst figure | Bench, view |
|---|---|---|---|
| 1, ring range: lowest frequency | at most 3.0 GHz | 2.546 GHz (ff_hot) | ring, schematic |
| 1, ring range: highest frequency | at least 4.0 GHz | 4.428 GHz (ss_hot) | ring, schematic |
| 1, overlap of adjacent bands | at least 20% of a step | 247.4% (ss_hot) | ring, schematic |
| 2, lock from cold start, N = 6, 7, 8 | at most 5 us | 3.40 us (ss_hot) | model with the logic |
| 3, bandwidth after trim, every ratio | 12 to 25 MHz | 14.82 (ss_cold) to 19.41 MHz (ff_hot) | model |
| 3, phase margin after trim, every ratio | at least 45 degrees | 60.0 degrees (ff_cold) | model |
| 4, random jitter, 10 kHz to 100 MHz (stretch 3 ps) | at most 4 ps rms | 2.00 ps (ss_hot), an estimate | model from ISF and `.noise` |
| 5, reference spur | at most -35 dBc | -46.2 dBc (ff_cold) | pump, schematic |
| 6, supply-induced jitter, 5 mV peak on VDD, worst of 1 to 100 MHz (stretch 6 ps) | at most 12 ps pk-pk | 1.81 ps (ss_hot) | model fed by block benches |
| 7, quadrature error at 2.0 GHz, four buffered phases, worst of 20 seeds | at most 3 degrees | 1.983 degrees (ss_cold) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851 |
| duty at code 0, four outputs, 20 seeds (duty_cki_pct and the like, before calibration) | for information | 51.88 to 53.13% (ff_hot to ss_cold) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851 |
| duty error at the calibrated codes, four outputs, 20 seeds (duty_err; goal 0.5%, duty_err_goal) | at most 1.0% | 0.123% (ff_cold) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851, the codes from the logic on each seed's means over VDD and comparator |
| quadrature error at the calibrated codes, worst of 20 seeds (quad_cal) | at most 3 degrees | 1.929 degrees (ss_cold) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851 |
| mean over VDD less duty at mid-rail at the calibrated codes, 20 seeds (edge_shape) | at most 0.15% | 0.042% (ss_hot) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851 |
| I-Q skew sigma at code 0, 20 seeds (iq_skew) | at most 1.1 ps | 0.954 ps (ss_cold) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851 |
| divide-by-two, lowest input | at most 3.0 GHz | below the 0.25 GHz search floor at every corner, printed as 0.25 GHz, an upper bound (0.075 GHz at tt in the search down to 0.05 GHz of 88c0816) | divider, schematic |
| divide-by-two, highest input | at least 4.0 GHz | 10.31 GHz (ss_hot) | divider, schematic |
| divide-by-two range from its time constants (stretch) | at most 20% | 45.1% (ff_hot); missed also at ff_cold (34.2%) and tt (21.5%) | model against its own range search |
| 8, power from VDD in lock | at most 20 mW at tt | 2.59 mW, of which 0.35 mW in the pass device | loop (lock run), schematic |
| lock at tt and at every corner (lock_typical, lock_corners) | spread at most 10 ps | 0.093 ps at tt, 1.93 ps (ss_hot) | loop (settling run), schematic with behavioural ring and dividers |
| edge count in lock (lock_count) | 0 | 0 at every corner | loop (lock run), schematic |
| correction of the right sign (lock_sign) | 1 | 1 at every corner | loop (lock run), schematic |
| model against transistors after a phase step (model_agreement) | at most 20% | 8.24% (ff_cold) | loop (lock run), model and schematic |
| logic testbench (logic_bench, logic_calibration_fault, logic_reset) | 0 failures, CAL_FAIL raised, 0 unknown bits | 0, 1, 0 | logic, RTL |
| start-up after a 1 us supply ramp, LDO_EN raised after it (startup_enable) | at most 400 ns | 13.1 ns (ss_cold) | startup, schematic with the ring as its measured current |
| start-up from a 1 us supply ramp with LDO_EN high (startup_ramp) | at most 400 ns | 0 ns at every corner | startup, schematic with the ring as its measured current |
| recovery after a 1 us dip of VDD to 0.5 V (startup_dip) | at most 400 ns | 3.43 ns (ss_hot) | startup, schematic with the ring as its measured current |
| pump current per unit, code 63 against code 8, VCTRL 0.20 to 0.45 V (pump_iu_spread, and at ss_hot with low R and C) | at most 5% | 2.86% (ff_hot), 2.93% at the crossing | pump, schematic |
| model cases at ss_hot with low R and C (model_cases_crossing) | 0 | 6 failed cases (signoff/pending) | model |
| duty adjuster range over the need at 2.0 GHz, 20 seeds (dcc_range) | at least 0 ps | 1.74 ps (ff_cold) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851 |
| duty adjuster's largest step (dcc_step) | at most 0.6 ps | 0.380 ps (ss_hot) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851 |
| duty falls with the code at every code and seed (dcc_monotonic) | 1 | 1 at every corner | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851 |
| comparator residual after trim and chopping, 20 seeds with mismatch (ddet_threshold) | at most 0.1% of duty | 0.0104% (ff_hot) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851, the comparator and its trim at each seed |
| nominal detector threshold on the four filtered outputs (ddet_threshold_nominal) | at most 0.1% of duty | 0.0142% at tt | ddet, schematic, `signoff sim signoff/aucqua.toml ddet --corner tt` on 1fbc125 |
| detector decisions driven by lvlup_dcc at 50.25% and 49.75% duty, both CHOP states (ddet_edge) | 0 wrong | 0 at tt, ss_hot, ff_hot and ff_cold; not measured at ss_cold (signoff/pending) | ddet_edge, schematic, `signoff sim signoff/aucqua.toml ddet_edge --corner CORNER` on 5ec9851 |
| mean of the two CHOP thresholds with the VDD/2 halves 2.13% apart (ddet_divider_chop) | at most 0.05% | 0.00001% at tt | ddet, schematic, the same run |
| detector trim range over the worst seed's offset (ddet_trim_range) | at least 0 mV | 9.57 mV (ss_cold) | divider, schematic, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851 |
| detector current at tt (ddet_current) | at most 20 uA | 10.4 uA | ddet, schematic, the same run |
| added power of the adjusters at code 0 and the detector at tt (dcc_power) | at most 0.3 mW | 0.233 mW | ddet, schematic, the same run |
| routed logic (flow_route) | 0 violations | 0 | flow, layout |
| setup slack at the slow and fast corners, 5% derate | at least 0 | 0.0108 ns (slow), 0.0934 ns (fast) | flow, layout |
| hold slack at the slow and fast corners, 5% derate | at least 0 | 0.0508 ns (slow), 0.0222 ns (fast) | flow, layout |

The divider's lowest frequency is printed as the 0.25 GHz search floor where the divider still
divides there, as it did at every corner run. That figure is an upper bound, which the row's maximum
can judge, and the bench says so in its log (doc/divider.md). Where the floor fails, the search at
the bottom stops at 15%.

The project's own rows add the pump bench's enable case (the first correction after CP_EN rises,
with DIV's first edge before REF's, has the sign of the phase error: 1 at every corner) and the
model's cases (model_cases). Every cold start of the band-step sweep and of the count-window sweep
must lock with VCTRL inside 0.20 to 0.45 V and a code inside 10 to 50, and at the slow corners the
count window's phases must give 13 to 20 MHz. In the CI run of 6747e0a the window phases at ss_hot
gave 20.23 to 21.45 MHz (model_cases 8), because TRIM_A had been set for a pump that lost a quarter
of its current at high codes. TRIM_A is now 196, and the model bench with it gave model_cases 0 at
every corner (runs of the working tree, doc/failures/trim-constant-full-pump.md). The
resized pump met the loop's rows at every corner in that CI run (model agreement 3.13 to 6.09%,
power 2.47 mW at tt).

Random jitter is estimated from the ring's impulse sensitivity (charge kicks in one transient) and
`.noise` of every block at bias points taken from transients, carried through the sampled loop at
each ratio's lock point (doc/noise.md). The ring gives 60 to 75% of the variance and the regulator
with VBG 17 to 33%, with 100 nV/rtHz assumed on VBG, which the ldo filters with an RC of 0.34 MHz
(doc/regulator.md). Supply-induced jitter adds the regulator's rejection with the ring's
small-signal load, the ring's rail sensitivity and the direct paths through the buffers, the
detector and the pump (doc/supply.md). A closed transistor loop at tt with and without a 5 mV sine
on VDD (`make supply-check`, outside CI) moved CKI by 0.33 ps pk-pk at 100 MHz against the model's
0.28 ps, and by 0.58 ps at 12.5 MHz against the model's 0.17 ps, from a path inside the loop
bandwidth that the model misses (doc/failures/supply-model-loop-band.md).

The closed loop is judged in two runs at each corner (doc/loop.md), because the whole IP in
transistors from the preset took 48 to 50 CPU minutes a corner. The settling run starts from the
preset, as the IP does: the control logic (rtl/ctrl.sv, unchanged) runs inside ngspice through
d_cosim under Icarus, in manual mode with the bench's band and pump code, holds PRE_EN high with
VCTRL at VPRE_MID, and releases PRE_EN and CP_EN on a falling REF edge. Bias, regulator, detector,
pump and filter are transistors there, and the ring and dividers a phase integrator on the model's
curve of the band, measured at the corner. It settles for 45 REF cycles before its 20-cycle lock
window. The lock run then holds the whole IP in transistors for ten REF cycles, from the settling
run's VCTRL in lock with a 70 ps phase step, and gives the edge count, the sign of the correction,
the power and the step response that the model is compared with.

Seven planted faults come with the parts they test. tests/faults/logic-lock-count.patch widens the
lock detector's CNT check to 16 counts, and the logic bench catches it. tests/faults/lpf-c2-decimal.patch
writes 3.8p for the filter's 380f, and the model bench shows the bandwidth at 7.76 to 11.54 MHz at
every corner and ratio. tests/faults/ring-band-bit3.patch enters the ring's bit-3 band capacitors
at bit 4's value, and the ring bench shows the worst band overlap at -16.4 to -41.7% at every
corner. tests/faults/flow-crossing-unit.patch writes the cnt crossing bound of the SDC as 0.333, as
if in ns, and the flow bench shows setup slack of -0.142 ns at the slow corner. These figures are
from the CI run of 5d2a3c6, in which the logic fault gave logic_bench 2. A patched clone run by hand
gave -0.138 ns at the slow corner and -0.062 ns at the fast one (doc/flow.md).
tests/faults/dcc-pair-one-state.patch counts only the CHOP-high window at each output's final pair,
and the logic bench's accuracy cases fail (tb/README.md). tests/faults/ddet-divider-swap.patch drives the
VDD/2 divider's exchange switches from EN instead of CHOP, so the halves are never exchanged, and
the ddet bench's case with the halves 2.13% apart shows a mean shift of 0.531% at tt against the
0.05% of ddet_divider_chop (patched copy of d4f957c, doc/dcc.md).

The control logic is placed and routed by the kit's stock OpenROAD flow (flow/, doc/flow.md) with
the cnt clock at 160 ps, 10 ps above the shortest period met in a search. The analog blocks' area is
estimated from their devices and passives at about 10,200 um2, three quarters of it the regulator's
50 pF (doc/datasheet.md, `make area`).

Plots, each naming its run: the ring's bands at every corner (doc/plots/ring_tuning.png), the two
loop runs at tt, from the preset with PRE_EN and CP_EN from the logic and then ten cycles in
transistors (doc/plots/lock_transient_tt.png),
a cold start through the logic at tt (doc/plots/cold_start.png), the output's phase noise by source
at tt (doc/plots/phase_noise_tt.png), the duty against the adjuster code at every corner
(doc/plots/dcc_duty_code.png), the regulator's rejection at every corner
(doc/plots/regulator_rejection.png) and the routed logic (doc/plots/logic_layout.png).

Each block's shortest bench was run once outside CI at four crossings of the corner ranges (slow
and cold at the highest supply, fast and hot at the lowest, and slow or fast devices with the
opposite passives, doc/crossings.md). Every specification row that they print is met there. With
slow devices at 125 C and low R and C the ring's gain falls and the trim asks for a high pump code.
The pump now delivers its code there (spread 2.93%), and that crossing is kept as two rows of
signoff/aucqua.toml (pump_iu_spread_crossing, met, and model_cases_crossing, which stands in
signoff/pending because the code stops at its ceiling of 50 and the window phases lock above
20 MHz). With fast devices at -40 C and high R and C the trim asks for code 9, under the cases'
window (crossing-ff-cold-high-rc in signoff/pending). With every bench run at every
corner and the wire load doubled (doc/wireload.md), the ring's top frequency falls by 2% and every
other row moves by a few percent or less.

Each clock output leaves a duty-cycle adjuster, lvlup_dcc (doc/dcc.md), whose 6-bit code shortens
its high time at 2.0 GHz in steps of at most 0.380 ps. Its output is an inverter driven through a
second inverter from a NOR of the restored clock and the trimmed gate, so both edges of the output
have the same shape and the mean over VDD that the detector's filters settle to lies within 0.042%
of the duty at mid-rail at the calibrated codes. At code 0 the outputs run at 51.9 to 53.1% duty over
the 20 seeds, and the range covers each corner's worst seed with 1.74 to 6.87 ps to spare (divider
bench at every corner, doc/plots/dcc_duty_code.png). The duty detector, ddet, is a level
(spice/ddet.spice) over five leaves: a filter on each output, the VDD/2 reference whose halves CHOP
exchanges, the select, the comparator and its trim. Its StrongARM comparator, clocked by REF with an
offset trim and chopping, leaves a residual of at most 0.0104% of duty over 20 mismatch seeds at
every corner. After LOCK the control logic nulls the comparator and sets each code from a binary
search and a final pair of codes, each judged on both CHOP states' votes together, in 13,813 REF
cycles, and then tracks the codes with a dead band, on by default (rtl/dcc.sv, doc/control.md). The
logic bench checks it on typed-in detector figures. The divider bench runs the same logic at each
seed on the means over VDD of that seed's own output waveforms and the CHOP thresholds of that
seed's comparator in transistors, then simulates the outputs at the codes it picked: the duty error
is 0.062 to 0.123% and the quadrature error 1.528 to 1.929 degrees over the corners (schematic,
commit 5ec9851, doc/dcc.md, doc/plots/dcc_calibrated.png). With the detector enabled and the codes
at 0, the loop bench at tt gave 2.59 mW in lock (run of the tree with the first corrector, commit
34c7a6a), and the model bench at ss_hot gave 1.81 ps of supply-induced jitter and 2.00 ps of random
jitter (an estimate) with the first lvlup_dcc in the output paths (commit 2c6f199). The CI run of
this tree gives both with the new output stage.

The control logic (rtl/ctrl.sv, doc/control.md) calibrates the loop itself: it waits for the
regulator, searches the band with VCTRL preset to VPRE_MID, trims the pump code from counts at
VPRE_LO, VPRE_MID and VPRE_HI, releases the loop on a falling REF edge and flags LOCK and CAL_FAIL.
A watchdog clocked by DIV clears LOCK and sets REF_LOST (STATUS bit 14) when REF stops, and the
sequence restarts from the preset settle when REF returns. The loop model (model/, doc/model.md)
steps the ring, dividers, detector and pump edge by edge around the logic under Icarus, with its
parameters measured at each corner by the model bench.

The bias and regulator are started in the product's order by the startup bench at every corner
(doc/startup.md): LDO_EN raised after a 1 us supply ramp, a 1 us ramp with LDO_EN high, and a 1 us
dip of VDD to 0.5 V. The ring is the regulator's load there as its current against VRING, measured
in transistors at that corner in the same deck. A supply slew detector in the regulator holds the
bypass of its VBG filter after a fast supply change, so VRING does not wait on the filter's 0.47 us
time constant. The 100 us ramp runs outside CI (`make startup-slow`).

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
benches' printed figures. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints.
`make release` runs `signoff run signoff/aucqua.toml --release`, where nothing may stand open
except a row with three recorded attempts that the locked limits name as out of reach. In a fresh
clone of commit 1f9da86 with an empty HOME it printed SIGNOFF PASS (spec 28 of 28, faults 4 of 4,
5403 s). The present tree is not signed off: signoff/pending lists model_cases_crossing, the
project rows crossing-ff-cold-high-rc and ci-cpu-aim, and each with its reason.

## Commands

The Python packages of the benches, the model and the logic testbench (NumPy, SciPy, matplotlib,
pytest and cocotb) are listed in requirements.txt. `make deps` installs them with pip for
`$(PYTHON)`, and `make test` and `make loop` run it first, so either works as the first command on
a fresh machine that has the tools: ngspice with d_cosim, xschem, Icarus Verilog, Yosys, OpenROAD,
KLayout's Python module, signoff, the ASAP7 kit under `PDK_ROOT` and OpenROAD-flow-scripts under
`FLOW_HOME`.

| Command | What it does |
|---|---|
| `make deps` | installs the Python packages of requirements.txt |
| `make test` | netlists the cells, synthesises the logic, runs the measurement code's tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make release` | runs the sign-off with the release bars |
| `make synth` | maps rtl/ctrl.sv to the ASAP7 cells with Yosys and fails on any latch or warning |
| `make flow` | runs the flow bench through `signoff sim` (placement and routing of ctrl, then slack at each corner) |
| `make flow-search` | runs the flow at several cnt periods and prints the shortest met (outside CI) |
| `make loop` | runs the loop bench at tt through `signoff sim` (the model, then the settling run, the lock run in transistors and the comparison) and writes build/lock_transient.png |
| `make target-sweep` | runs the model bench at ss_cold and three sweeps of the target across one band step (outside CI) |
| `make supply-check` | runs the model's supply paths at tt and then the closed transistor loop twice, without and with a 5 mV sine on VDD at the model's worst frequency, and compares the CKI edges (outside CI) |
| `make wireload` | runs every bench at every corner with the wire load doubled and prints the table of doc/wireload.md against a run at the nominal load (outside CI) |
| `make startup` | runs the startup bench at one corner (STARTUP_CORNER, tt by default) |
| `make startup-slow` | runs the 100 us supply ramp with LDO_EN high, the ring as its measured current (outside CI) |
| `make startup-deck` | writes benches/startup.sp and benches/startup_slow.sp from the bias and regulator netlists |
| `make dcc-drift` | runs the divider bench at ss_cold and ss_hot, then each seed at the other corner with the duty-cycle codes that its calibration picked, without tracking (outside CI) |
| `make area` | prints the analog area estimate from the netlists |
| `make datasheet-table` | writes the performance table of doc/datasheet.md from the values of a `make test` run |
| `make noise-plot`, `make rejection-plot`, `make tuning-plot`, `make dcc-plot`, `make coldstart-plot`, `make layout-plot` | draw the plots in doc/plots from the runs of `make test` |
| `python3 tb/run.py` | runs the logic testbench alone |

`.ci/run` installs the Debian tools that the project uses and runs `make test`, which installs the Python packages,
and prints its CPU time and its wall time.

| Bench | CPU a corner | Corners |
|---|---|---|
| ring (with the next stage on div2) | 148 to 197 s | 5 |
| divider (20 seeds, the range search, the duty code sweep, the comparator at each seed and the calibration of the seeds) | 784 to 901 s | 5 |
| pump (with the per-unit sweep) | 117 to 124 s | 5, and the crossing |
| model (two processes, with the jitter, supply and range parts) | 339 to 407 s | 5, and the crossing |
| loop (model at N = 7, then the settling run under the logic and the lock run in transistors) | 564 to 682 s | 5 |
| ddet (deck, four short transients, the power run and the divider sweeps) | 168 to 232 s wall | 5 |
| ddet_edge (the detector driven by lvlup_dcc) | 41 to 54 s | 5 (19 s at ss_cold, where it stops) |
| startup (deck) | 76 to 93 s wall | 5 |
| logic | 150 s | none |
| flow (synthesis, placement, routing and the two timing sessions) | 1056 s | none |

The CPU times are those that each bench printed in `.ci/run` on a fresh clone of commit e95941e,
with an empty HOME, on a machine that ran nothing else (load average 1.13 at the start, decaying
from earlier runs, and 0.04 after). The ddet and startup benches are decks run by signoff, which
print no CPU line, so their figures are the run folder's wall time. In that run ddet_edge printed its CPU
as `ddet_edge cpu: ... all N s`, which `.ci/run`'s list missed, and it now prints a `cpu time:` line. The run passed in 2845 s and 18,001 s of user CPU. Its spec check took
1809 s and passed but for the pending model_cases_crossing and ddet_edge at ss_cold, and its faults
check took 1007 s and caught all seven faults. The whole run is still over the aims of 30 and 40
minutes (signoff/pending, ci-cpu-aim), and `.ci/run` prints its time at its end, with each bench's
CPU line.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells (the detector's as ddet_filter, ddet_reference, ddet_select, ddet_cmp and ddet_trim, drawn by their scripts) and the device symbols, netlisted into build/cells by make |
| spice | hand-written levels above the leaves (ring, div2, divn, outputs, ddet, aucqua) |
| benches | bench scripts run by signoff, their measurement code, and the study configuration |
| model | loop plant, sampled-loop analysis, block measurements and the logic's cosimulation |
| rtl, tb | control logic, its synthesis script and its testbench |
| flow | the control logic's flow configuration, constraints and run script for the kit's OpenROAD flow |
| signoff | aucqua.toml, the locked limits copy, and the pending list |
| doc | datasheet, block notes, design review, failure notes, plots |
| tests | tests of the measurement code, with their cases and the planted faults |
