# Control logic flow

The control block ctrl (rtl/ctrl.sv) is placed and routed by the stock OpenROAD flow scripts (ORFS)
of the machine, from $FLOW_HOME, on their asap7 platform. The project keeps only the design's
configuration (flow/config.mk), its constraints (flow/constraint.sdc) and flow/run.sh, which runs

    make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=RUN FLOW_VARIANT=base NUM_CORES=4 TMPDIR=/tmp finish

with the absolute paths, so that every result, log and report lands in the run folder RUN
(RUN/results/asap7/ctrl/base and so on) and nothing is written to the flow or to the source tree.
The flow's own `make lvs` fails as installed and is not run.

## Settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys reads the SystemVerilog source with its built-in read_slang, as `make synth` does |
| VERILOG_FILES | rtl/ctrl.sv | |
| CORNER | WC | synthesis maps to the slow (SS) Liberty, where the platform's default is the fast one |
| CORNERS | slow fast | repair and reports see both corners at once |
| SLOW_LIB_FILES | $(WC_NLDM_LIB_FILES) | RVT, SS |
| FAST_LIB_FILES | $(BC_NLDM_LIB_FILES) | RVT, FF |
| ABC_CLOCK_PERIOD_IN_PS | 2000 | ABC would otherwise take the first period in the SDC, and 2 ns is the half REF period between the two ref_clk edges |
| CORE_UTILIZATION | 45 % | |
| CORE_ASPECT_RATIO, CORE_MARGIN | 1, 1 um | |
| PLACE_DENSITY | 0.65 | raised from 0.60 to make room for the padding |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | one free site beside every cell, so that pin access and detailed routing no longer deal with the neighbours' pins (Run time) |
| SETUP_SLACK_MARGIN | 10 ps | |
| HOLD_SLACK_MARGIN | 20 ps | leaves room for a later extraction and timing to differ from the flow's |
| NUM_CORES | 4 | detailed routing takes three quarters of the CPU and runs on threads, and the flow with its fault is the longest chain of CI |
| TMPDIR | /tmp | Yosys's abc writes its scratch files there |

Everything else is the platform's default: the asap7 dont_use list, tie cells, tap cells and power
grid, routing on M2 to M7, and parasitics extracted by OpenRCX with the platform's rules at the end
(6_final.spef). The platform has one set of extraction rules, so both corners use the same SPEF.

## Constraints

The SDC is in ps and fF.

| Clock | Port | Period | Use |
|---|---|---|---|
| ref_clk | ref_clk | 4000 ps | both edges |
| div | div | 4000 ps | rising edge |
| cnt | cnt | 160 ps | rising edge |

The three clocks are asynchronous. The crossings follow doc/control.md. Each is held by
`set_max_delay -ignore_clock_latency` (OpenSTA's form of a data-path-only bound) and has
`set_false_path -hold`.

| From | To | Bound | Paths |
|---|---|---|---|
| cnt | ref_clk | 333 ps | Johnson count into its synchroniser |
| div | ref_clk | 4000 ps | Gray count into its sample, watchdog flag into its synchroniser and the recovery check of lock_q |
| ref_clk | div | 4000 ps | REF toggles, cp_en and the acknowledge into the watchdog's synchronisers |
| div | reg_rdata[14] | 4800 ps | watchdog flag read while REF is stopped, 4000 ps on top of the 800 ps output delay |

The cnt bound stays at 333 ps, the period of the fastest cnt in use, when the cnt clock is given a
shorter period. rst_n is asserted
asynchronously and released through two flip-flops in each domain, so its paths are held to 2000 ps
with no removal check.

Every input is driven by a BUFx2_ASAP7_75t_R and every output carries 2 fF. The register inputs
(reg_sel, reg_write, reg_addr, reg_wdata) and all outputs have delays of 800 ps (max) and 0 ps (min)
against ref_clk. A 5% derate applies to cells and nets (`set_timing_derate -early 0.95` and
`-late 1.05`), in the flow and in the measurement. The SDC reads CNT_PERIOD_PS from the environment
when it is set, which only the period search does. `check_setup -verbose` on the routed block of
the results run below (SS Liberty, its SPEF) reports no unconstrained endpoint, loop or unclocked
register, and so does the 333 ps run (build/flow/try333).

## Measurement

The flow bench (`[[bench]] name = "flow"` in signoff/aucqua.toml, benches/flow.py) runs flow/run.sh
in $SIGNOFF_DIR, or in build/flow/run when started by hand, and then times the routed block in one
OpenROAD session for each corner, with only that corner's Liberty loaded. Each session reads
6_final.odb, the platform's WC_NLDM_LIB_FILES (slow) or BC_NLDM_LIB_FILES (fast), flow/constraint.sdc
and 6_final.spef, propagates the clocks and reports the worst slack of every path group
(`report_checks -format slack_only`). The setup and hold figures are the worst over the groups, which
include the recovery and removal checks of the asynchronous resets and the max-delay crossings. The
Liberty lists are read from the platform rather than from the design's CORNERS, so a slip in the
flow's corner setup cannot move the measurement. Report parsing is in benches/flow_measure.py with
tests in tests/test_flow_measure.py.

| Figure | Source | Row |
|---|---|---|
| route_drc | detailedroute__route__drc_errors of logs/.../5_2_route.json | flow_route, max 0 |
| setup_slow_ns, hold_slow_ns | session with the SS Liberty | flow_setup_slow, flow_hold_slow, min 0 |
| setup_fast_ns, hold_fast_ns | session with the FF Liberty | flow_setup_fast, flow_hold_fast, min 0 |
| area_um2, cells | finish__design__instance__area__stdcell and __count__stdcell of 6_report.json | information |
| core_area_um2, utilization | finish__design__core__area and __instance__utilization__stdcell | information |
| cnt_period_ps | period of the cnt clock as read in both sessions | information |
| flow_cpu_s, flow_wall_s | CPU (user and system of all children) and wall time of flow/run.sh | information |

The bench fails when the flow fails, when a report or metric is missing or garbled, and when the
two sessions read different cnt periods.

## cnt period

`make flow-search` runs benches/flow_search.py, which runs the flow bench at a first round of cnt
periods (140, 150 and 160 ps), three at a time, each in build/flow/search/pPERIOD, and then a second
round of three periods inside the bracket between the longest failing and the shortest met period.
A period is met when all five flow rows pass. The search of 21 December 2026 (working tree of that
date) was run with one round only (`make flow-search FLOW_SEARCH_ROUNDS=1`) for lack of time, so it
is coarse. Two runs by hand at 150 ps and 333 ps (flow/run.sh with CNT_PERIOD_PS, measured with
`benches/flow.py --measure-only`) are added.

| cnt period (ps) | Setup slow (ns) | Hold slow (ns) | Setup fast (ns) | Hold fast (ns) | Route DRC | Met | Run |
|---|---|---|---|---|---|---|---|
| 140 | -0.010 | 0.053 | 0.073 | 0.025 | 0 | no | build/flow/search/p140 |
| 150 | 0.002 | 0.051 | 0.084 | 0.023 | 0 | yes | build/flow/search/p150 |
| 150 | 0.002 | 0.051 | 0.084 | 0.023 | 0 | yes | build/flow/try150, by hand |
| 160 | 0.013 | 0.052 | 0.094 | 0.023 | 0 | yes | build/flow/search/p160 |
| 333 | 0.185 | 0.049 | 0.267 | 0.020 | 0 | yes | build/flow/try333, by hand |

The shortest period met is 150 ps, with the same slack in both runs, so the edge is not noisy. Its
2 ps of slack is less than the difference that an independent extraction can make, so the SDC sets
160 ps, 10 ps above it. At 160 ps the worst setup path at the slow corner is one Johnson step
(build/flow/search/p160/timing_slow.log). It takes 88 ps from clock to output of the
asynchronous-reset flip-flop (DFFASRHQNx1), 24 ps in the inverter and 30 ps of setup time, and the
capture clock arrives 9 ps early. The reset synchroniser's recovery check into the counter comes
next, with 38 ps of slack. The 160 ps period is less than half of the 333 ps that the loop needs.
The search was made before the reference watchdog was added. The watchdog adds nothing to the cnt
domain, and the results run below meets 160 ps with 12.7 ps of setup slack at the slow corner.

## Results

The figures come from `signoff sim signoff/aucqua.toml flow --out build/flow/try3` (run folder
build/flow/try3/spec/flow/tt) on the working tree over commit 7b848cd with the flow/config.mk of
commit f972767, from the routed and extracted layout (6_final.odb with 6_final.spef), with cnt at
160 ps. The RTL of that tree differs from the final one only in comments.

| Figure | Value | Row |
|---|---|---|
| Detailed-route violations | 0 | flow_route, met |
| Worst setup slack, slow | 0.0127 ns | flow_setup_slow, met |
| Worst hold slack, slow | 0.0526 ns | flow_hold_slow, met |
| Worst setup slack, fast | 0.0941 ns | flow_setup_fast, met |
| Worst hold slack, fast | 0.0238 ns | flow_hold_fast, met |
| Standard-cell area | 569.7 um2 | |
| Standard cells | 4665 | |
| Core area | 1146.3 um2 | |
| Utilisation | 49.7% | |
| cnt period | 160 ps | |
| Flow CPU time | 1415 s | |
| Flow wall time | 711 s | |

The standard-cell count and area leave out the fill and decap cells. They include 313 tap and end
cells, 334 tie cells, 582 flip-flops and 186 hold buffers placed after clock tree synthesis. Yosys in
the flow maps the logic to 3817 cells, fewer than `make synth` (4258), because the flow's own ABC
script is used. The worst setup path at the slow corner is still one Johnson step (cnt group,
12.7 ps), and the worst hold path at the fast corner is the synchroniser step of the cnt count from
cnt_sync1 to cnt_sync2 (23.8 ps). `check_setup -verbose` on the routed block (SS Liberty, its SPEF)
reports no unconstrained endpoint, loop or unclocked register.

### With the duty-cycle calibration

The control block with the duty-cycle calibration (rtl/dcc.sv) and the dcc_cmp input constraint
was run by `signoff sim signoff/aucqua.toml flow --out build/flow/sim` on commit 7c9848b, from the
routed and extracted layout, with cnt at 160 ps.

| Figure | Value | Row |
|---|---|---|
| Detailed-route violations | 0 | flow_route, met |
| Worst setup slack, slow | 0.0108 ns | flow_setup_slow, met |
| Worst hold slack, slow | 0.0508 ns | flow_hold_slow, met |
| Worst setup slack, fast | 0.0934 ns | flow_setup_fast, met |
| Worst hold slack, fast | 0.0222 ns | flow_hold_fast, met |
| Standard-cell area | 704.2 um2 | |
| Standard cells | 5844 | |
| Core area | 1418.6 um2 | |
| Utilisation | 49.6% | |
| Flow CPU time | 1673 s | |
| Flow wall time | 762 s | |

The worst setup path at the slow corner is still a Johnson step of the cnt group (10.8 ps), and
the worst hold path at the fast corner a step of the DIV count's synchroniser in the ref_clk domain
(22.2 ps). The ref_clk group, which holds the calibration, has 724 ps of setup slack at the slow
corner.

## Run time

Detailed routing takes about three quarters of the flow's CPU time. Most of it is spent in its
first optimization iterations, which repair the M1 and M2 spacing, short and end-of-line violations
left by the initial route, and in a stubborn-tile iteration when a few M1 violations survive the
others. Global routing runs the pin access of every cell before it routes. Both grow with the
number of cells. Two changes were made, and no constraint or row was touched:

- the 251 flip-flops that are written before they are read have no reset (doc/control.md,
  Registers), so they are mapped to DFFHQx4 without the tie cell that every DFFASRHQNx1 needs for
  its SETN pin, and the flow places 334 tie cells instead of 564;
- every cell is padded by one site in global and detailed placement.

The runs were made on this machine while it carried the simulations of other work (load average 6
to 9 on 8 cores), which inflates the CPU time of the threaded steps. The figures compare runs made
within two hours of each other, and none is that of an idle machine. The step times are the user
and system times that each step's log reports.

| Step | CPU before (s) | CPU after (s) |
|---|---|---|
| synthesis | 20 | 21 |
| floorplan | 34 | 29 |
| placement | 125 | 81 |
| clock tree | 51 | 38 |
| global route with pin access | 204 | 71 |
| detailed route | 1836 | 1106 |
| fill, report and GDS | 59 | 45 |
| flow total (flow_cpu_s) | 2358 | 1415 |
| flow wall time (flow_wall_s) | 1075 | 711 |

Before is `signoff sim signoff/aucqua.toml flow --out build/flow/baseline` on commit d9c410a, the
logic without the watchdog and the old settings (4887 cells). After is the results run above. Its
detailed route left 910 violations after the first iteration against 952 before, so that count is
set by the cells themselves. The saving came in the later iterations. Before, five M1 violations
survived to a stubborn-tile iteration of 505 s, and after, none were left after the third
iteration. Two intermediate runs with a sparser core (35%) were slower. Without padding
(build/flow/try1, density 0.45, the logic of commit 7b65b3f, 4764 cells) the flow took 1879 s of
CPU and 800 s of wall, with 158 s in its stubborn-tile iteration. With padding (build/flow/try2,
density 0.55, commit 3e4c45f, 4732 cells) it took 1840 s and 847 s, mostly in a longer placement.
The final logic with the old settings (the same signoff command in a copy of commit f972767 with
the flow/config.mk of d9c410a, 4680 cells) took 2150 s of CPU and 897 s of wall, of which 234 s in
global and 1636 s in detailed routing. The padding therefore accounts for most of the saving, and
the tie cells for about a tenth of it. With a free site beside every cell, pin access no longer
depends on the neighbours: it took 28 s in global routing and 31 s in detailed routing of the
results run, against 192 s and 190 s in the run without padding (163 s and 146 s before). The flow still runs on four threads.

## Layout

![ctrl routed on asap7](plots/logic_layout.png)

The routed block from the results run above (build/flow/try3/spec/flow/tt, 6_final.gds), drawn by
doc/plot_layout.py with the platform's layer properties (asap7.lyp). Only M2 to M7 and the die
outline are shown. `make layout-plot FLOW_RUN=build/flow/try3/spec/flow/tt` redraws it, and without
FLOW_RUN it draws the flow bench's run of `make test`.

## Fault

tests/faults/flow-crossing-unit.patch is a deliberate unit slip in flow/constraint.sdc. It writes
the cnt crossing's bound as 0.333, as in an SDC in ns, so every path from the Johnson counter to its
synchroniser is held to 0.333 ps. The `[[fault]]` entry flow_crossing_unit expects the row
flow_setup_slow to fail. It was run once in a clone of the repository at 088ebc3 with the flow files
of the working tree copied in and the patch applied (build/flow/faultcopy, `signoff sim
signoff/aucqua.toml flow --out build/flow/fault`, working tree of 21 December 2026, the SDC without
its comment on the cnt period, which the final SDC adds).

| Figure | Value | Row |
|---|---|---|
| Detailed-route violations | 0 | flow_route, met |
| Worst setup slack, slow | -0.1379 ns | flow_setup_slow, missed |
| Worst hold slack, slow | 0.0484 ns | flow_hold_slow, met |
| Worst setup slack, fast | -0.0617 ns | flow_setup_fast, missed |
| Worst hold slack, fast | 0.0213 ns | flow_hold_fast, met |

The worst setup slack at both corners is that of the crossing's path-delay group. The cnt group also
falls, to -0.068 ns at the slow corner against 0.013 ns without the fault, in a placement that the
flow made under the impossible bound. Which of its steps moved that path was not analysed. The flow
itself finished without error, so the slip is caught by the slack rows of the measurement. The
fault was not run again with the watchdog logic and the settings of the results run.
