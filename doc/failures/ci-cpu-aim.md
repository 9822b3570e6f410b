# CI CPU time over its aim

## Symptom
`make test` aims at 200 CPU minutes and 30 minutes on eight cores (design review R13). In the CI
run of 10fffe6 it took 13,544 s (226 minutes) of user CPU and 51 minutes. The row ci-cpu-aim stands
in signoff/pending.

## Where the CPU goes
Every bench with corners runs at five corners. The planted faults run the model bench (lpf_c2_decimal)
and the ring bench (ring_band_bit3) at every corner once more, and the logic bench once. The CPU
for each corner is that printed in the CI run of 10fffe6 (README).

| Bench | CPU a corner | Runs in CI | CPU in CI |
|---|---|---|---|
| loop | 906 to 997 s | 5 | about 4,760 s |
| model | 400 to 508 s | 5, and 5 for the fault | about 4,540 s |
| divider | 313 to 481 s | 5 | about 1,990 s |
| pump | 205 to 248 s | 5 | about 1,130 s |
| ring | 99 to 146 s | 5, and 5 for the fault | about 1,230 s |
| logic | 60 s | 1, and 1 for the fault | about 120 s |

Within a bench, the CPU at tt splits as below. These shares come from single runs of
`signoff sim signoff/aucqua.toml BENCH --corner tt` on commit ce0f9fa (schematic), taken from the
CPU that each bench prints for its parts, or from the run times of its decks.

| Bench | Part | Share |
|---|---|---|
| divider | range search (17 runs, 7 of them below 0.09 GHz) | 63% |
| divider | quadrature, 20 seeds of 2.0 ns at a 1 ps step | 27% |
| divider | ring tuning, time constants, buffer | 10% |
| pump | locked ripple run, 25 ns at a 1 ps step | 37% |
| pump | two ring gain runs, 2 ns at a 1 ps step | 28% |
| pump | enable run, 13 ns at a 1 ps step | 23% |
| pump | start-up and operating point | 12% |
| model | ring staircases (coarse and dense) | 39% |
| model | ring noise (kicked runs and device noise at three lock points) | 15% |
| model | cold starts through the logic and the Python model | 9% |
| model | divider range, cheap search | 8% |
| model | presets | 7% |
| model | supply paths | 6% |
| model | pump sweep, edge noise, dividers, detector, regulator | 16% |

The machine was shared with other runs during every measurement here, at a load of 9 to 12 on
eight cores, and a bench took about twice the CPU that CI printed for it (divider at tt 1,183 s,
model at tt 924 s, pump at tt 428 s). Only the ratios carry over to CI. Where a change touches one
deck, that deck was run again alone, before and after, from the same run folder, which gives the
steadier figure.

## Attempts
Each attempt keeps what a bench measures and every gate. The figures that rows judge were compared
against the unchanged bench at the same corner, on the schematic. The before runs are commit
ce0f9fa and the after runs its working tree of 2026-12-21 with the change, each made with
`signoff sim signoff/aucqua.toml BENCH --corner CORNER`.

### 1. Divider range search, coarser at the bottom (kept)
The bottom of the range lies at 0.07 GHz or below at every corner in the runs of doc/divider.md,
40 times under the 3.0 GHz of divider_low, and its runs are the longest of the bench (about 40 s of CI CPU at 0.05 GHz). The
search now stops at the bottom once the last frequency that divides and the first that fails
differ by 15% (2% before), and tries the 0.05 GHz floor once it is within a factor of 10 of it
(2 before). The top keeps 2% and the factor of 2. The printed f_min_ghz is still a frequency that
divides, so it can only read high, which is the safe side of a maximum. Changed files:
benches/divider.py (LOW_RESOLUTION, LOW_NEAR), tests/test_divider_range.py, doc/divider.md.

| Corner | Runs | Range CPU | f_min_ghz | f_max_ghz |
|---|---|---|---|---|
| tt, before | 17 | 740 s | 0.06922 | 11.84 |
| tt, after | 14 | 443 s | 0.0754 | 11.84 |
| ss_cold, before | 12 | 284 s | 0.05 (floor, bound) | 11.16 |
| ss_cold, after | 10 | 217 s | 0.05 (floor, bound) | 11.16 |

The tolerance is +15% on f_min_ghz where the divider fails at the floor (tt only, in the runs of doc/divider.md) and
none at the floor or on f_max_ghz. The after runs include attempt 2.

### 2. Divider quadrature seeds at a 2 ps step (kept)
The 20 seed runs had a longest step of 1 ps. At 2 ps (QUAD_STEP in benches/divider.py), the 20 seed
decks of the tt run took 198 s against 316 s, run one after the other from the same folder.

| Corner | quad_err_worst_deg | largest change of one seed | iq_skew_sigma_ps | duty cycles (%) |
|---|---|---|---|---|
| tt, before | 1.913 | | 0.813 | 53.5, 53.4, 53.5, 53.5 |
| tt, after | 1.911 | 0.010 deg | 0.811 | 53.5, 53.4, 53.5, 53.6 |
| ss_cold, before | 2.187 | | 0.929 | 53.9, 53.8, 53.9, 54.0 |
| ss_cold, after | 2.185 | 0.008 deg | 0.927 | 53.9, 53.8, 53.9, 54.0 |

The tolerance is 0.02 degrees on quad_err_deg. The ring runs 0.1% faster at 2 ps (quad_output_ghz
1.9961 to 1.9978 GHz at tt), which no row judges. The ring is still tuned at 1 ps, so the band and
VCTRL do not move. With attempts 1 and 2 the divider bench took 715 s against 1,183 s at tt and
406 s against 682 s at ss_cold, 40% less at both.

### 3. Pump ring gain runs at a 2 ps step (kept)
The two ring runs that give the gain at the carriers had a longest step of 1 ps. At 2 ps
(KVCO_STEP in benches/pump.py) the two decks took 80 s against 144 s at tt. The gain is the
difference of two runs, and the 0.1% shift of the ring frequency at 2 ps cancels in it.

| Corner | kvco_used_ghz_per_v | spur_dbc |
|---|---|---|
| tt, before | 2.1091 | -60.782 |
| tt, after | 2.1096 | -60.780 |

The tolerance is 0.05 dB on spur_dbc.

### 4. Pump locked and enable runs at 1.5 ps (kept)
At 2 ps the locked ripple run and the enable run both stopped with a time step too small at 7 ns,
on the falling REF edge, and at 5 ps the ripple run finished but moved spur_dbc by 0.89 dB
(-59.90 dBc, with a 43.4 ps reset pulse against 41.8 ps), which is too far. At 1.5 ps (LOCK_STEPS
in benches/pump.py) both runs finish at tt, and a run that stops with a time step too small is
repeated at 1 ps, so a corner where 1.5 ps fails costs the part before the stop and reads as before.
Changed files: benches/pump.py, tests/test_pump_bench.py, doc/pump.md.

| Deck at tt | CPU, 1 ps | CPU, 1.5 ps | Figures, 1 ps | Figures, 1.5 ps |
|---|---|---|---|---|
| locked ripple | 172 s | 120 s | ripple 0.2167 mV, spur -60.78 dBc, reset 41.78 ps | ripple 0.2155 mV, spur -60.83 dBc, reset 41.87 ps |
| enable | 99 s | 61 s | enable_sign_ok 1, C1 +3.758 mV, VCTRL +20.03 mV | enable_sign_ok 1, C1 +3.757 mV, VCTRL +20.02 mV |

The tolerance is 0.1 dB on spur_dbc, and enable_sign_ok unchanged.

With attempts 3 and 4 the whole pump bench took 322 s against 428 s at tt and 316 s against 427 s
at ss_cold, 25% less, and no run had to be repeated at 1 ps.

| Corner | spur_dbc | kvco_used_ghz_per_v | reset_pulse_ps | enable_sign_ok | enable_c1_move_mv |
|---|---|---|---|---|---|
| tt, before | -60.78 | 2.109 | 41.78 | 1 | 3.757 |
| tt, after | -60.83 | 2.110 | 41.87 | 1 | 3.757 |
| ss_cold, before | -62.69 | 1.854 | 49.95 | 1 | 2.572 |
| ss_cold, after | -62.63 | 1.852 | 50.01 | 1 | 2.572 |

### 5. Model ring staircases at a 4 ps step (not kept)
The coarse staircase of the model bench (32 bands at three levels, 2 ps step) was run again at a
4 ps step from the tt run folder. It took 57 s against 97 s, but the 96 frequencies moved by
+0.22% on average and by up to 0.73% at 5.2 GHz. A shift of 0.2% is about 8 MHz at 4 GHz, close to
the 10 MHz reading error that once made the local Kvco noisy (doc/failures/model-ring-staircase.md),
and it grows with frequency, so the step was not changed without a whole model run at every
corner, which was not made. The dense staircase and the ring bench's own
staircase run the same ring at the same step and were not tried. The KLU solver on the same
deck took 100 s against 97 s and moved the frequencies by up to 0.11%, so it was not kept either.

### 6. Model presets and kicked ring runs at longer steps (not kept)
The preset run (460 ns at a longest step of 50 ps, 59 s at tt) stopped with a time step too small
at 1.3 ns, at the end of the supply ramp, with 100 ps and with 200 ps. The kicked ring run at
N = 7 (a step of 1/200 of the ring period, 32 s) took 19 s at 1/100 of the period, but the impulse
sensitivity at the bias points moved by 13% rms, so the random jitter would move with it.

### 7. Model cheap divider search tries its floor first (kept)
The model bench's cheap search (model/divider_range.py) tried its 0.25 GHz floor only after a run
at 1.0 GHz, and the floor divides at every corner. It now tries the floor straight after the
4.0 GHz start (CHEAP_LOW_NEAR = 16), which gives the same bound and drops the 1.0 GHz run. Run
alone with the tt corner header of the model run, the search took 8 runs and 60 s against 9 runs
and 74 s, and div_range_err_pct stays 21.53. Where the floor fails, the search runs the same frequencies in
another order, with the floor added where the edge lies above 1.0 GHz, and the figure does not
change. This change needs the low_near argument of
attempt 1. Changed files: model/divider_range.py, tests/test_divider_range.py, doc/divider.md.

### 8. Closed loop in two runs (kept)
The loop bench of the CI run of 863198e ran the whole IP from the preset for 65 REF cycles at a
2 ps step, 2879 to 3007 s a corner. It now makes the specification's two runs: a settling run with
the ring and dividers behavioural at a 5 ps step (372 to 398 s), and ten REF cycles of the whole IP
from lock (doc/loop.md). In the CI run of 5d2a3c6 the bench took 1281 to 1412 s a corner, the model's
part included, and every loop row was met at every corner. `.ci/run` took 26,857 s of user CPU and
5058 s, against 33,009 s and about 123 minutes for 863198e, whose loop had stopped early at two
corners. Changed files: benches/loop.py, benches/loop_compare.py, benches/loop_measure.py.

### 9. Jitter, supply and range parts in a bench of their own (not possible)
The C2 fault (lpf_c2_decimal, fails = "spec:bandwidth") reruns the bench that prints model.bw_mhz at
every corner, so the random-jitter, supply and range parts of the model bench run again although
the fault is judged on the bandwidth alone. A row names its figure as BENCH.NAME (`signoff help
spec`). The locked limits (signoff/aucqua.limits.toml) hold random_jitter and its stretch on
model.rj_ps, supply_jitter and its stretch on model.sij_pp_ps and divider_prediction on
model.div_range_err_pct, beside bandwidth on model.bw_mhz and phase_margin on model.pm_deg. A bench
of another name would print its figures under that name, which no locked row reads, and two benches
can't both be named model. The split can't be made without changing locked figure names, so it was
not made. The parts now run side by side within the bench instead (attempt 10).

### 10. Model bench in two processes (kept)
The model bench keeps two simulations running at once, each ngspice run on one thread. While the
ring staircases run, a second process measures the pump, detector, presets, dividers and
regulator, which need the coarse staircase at most. After the block measurements, the three cold
starts, and then the random jitter, supply paths, range prediction and the sweeps' cold starts, go
to two worker processes, longest first. Each part that simulates has its own folder, because every
ngspice run rewrites .spiceinit in its folder. The bench's own CPU count takes in every process it
waited for, and it now prints its wall time beside it. JOBS = 2 in benches/model_bench.py, because
CI runs the five corners of a bench side by side on eight cores, so the C2 fault's five reruns
take about the whole machine. Changed files: benches/model_bench.py, model/blocks.py,
doc/model.md.

Each pair of runs is `signoff sim signoff/aucqua.toml model --corner CORNER` (schematic), before in a
copy of commit d9c410a and after in the working tree of this attempt with attempt 12, one bench at a
time. The machine was shared with other runs, and the load is the one-minute average of `uptime` at
the start and end of each run. Wall and CPU (user and system) are those of `/usr/bin/time` around
`signoff sim`.

| Corner | Run | Load | Wall | CPU (time) | Block measurements, wall |
|---|---|---|---|---|---|
| tt | before | 0.8, 9.5 | 510 s | 507 s | 268 s |
| tt | after | 5.6, 7.0 | 322 s | 521 s | 197 s |
| ss_hot | before | 6.9, 8.3 | 614 s | 599 s | 273 s |
| ss_hot | after | 7.6, 10.0 | 346 s | 528 s | 190 s |
| tt, loop bench | before | 5.0, 6.3 | 1111 s | 1064 s | 243 s |
| tt, loop bench | after | 5.9, 6.6 | 825 s | 849 s | 124 s |

Every printed figure is equal before and after at both corners, except those that take the rail
sensitivity at the lock points of attempt 12 (rj_ps and its shares, sij_pp_ps), so the tolerance
on every other figure is zero. The loop bench (`signoff sim signoff/aucqua.toml loop --corner tt`)
measures its blocks through the same code, and every figure it printed is equal before and after.
Its transistor runs are unchanged, and their CPU moved with the load (loop_cpu_s 808 s before,
653 s after). With tests/faults/lpf-c2-decimal.patch applied to a copy of commit 993d2eb and
`make cells` run there, the model bench at tt finished in 374 s of wall time and missed the
bandwidth row at all three ratios (9.638 to 10.05 MHz), so the C2 fault is still caught. The wall time falls by 37% at tt and 44% at ss_hot, where the count
window sweep adds eight cold starts. The CPU stays within the spread of a loaded machine, and the
lock-point staircase of attempt 12 adds about 20 s to it. The C2 fault's five reruns are the
longest part of CI's faults check (README), so the model's wall time is what that check waits for.

### 11. Ring bench in two halves side by side (not kept)
The ring bench is one staircase through every band, and the ring fault (ring_band_bit3) reruns it
at every corner. Bands 0 to 15 and 16 to 31 were run as two transients side by side, the upper half
in a second process and folder, each from its own start. `signoff sim signoff/aucqua.toml ring
--corner tt` (schematic) took 206 s of wall time and 202 s of CPU in a copy of commit d9c410a
(load 8.5 to 7.8), and 102 s and 160 s with the halves (load 5.9 to 7.8).

Bands 0 to 15 read exactly as before, but every band from 16 to 31 read 0.15 to 0.3% faster, 5 to
12 MHz (band 16 at 0.15 V 2.675 GHz against 2.667 GHz, band 31 at 0.50 V 5.317 against 5.304 GHz).
f_high_ghz moved from 5.304 to 5.317 GHz and span_steps of bands 15 and 16 by 7%, while
f_low_ghz, overlap_pct and rail_sensitivity did not move. The offset is the same along the whole
upper half, so it comes from where the upper bands stand in the run (after 16 bands of history or
from a fresh start), not from settling after the start. Which of the two readings is nearer a ring
that has run for a long time was not traced. The split was not kept, because it shifts the upper
bands by 0.2% one way, which attempt 5 did not accept for the model's staircases either.

### 12. Rail sensitivity at the lock points (adds CPU)
The supply and noise estimates now take the ring's rail sensitivity at each ratio's own lock
point, from one short staircase after the cold starts (doc/supply.md,
doc/failures/noise-negative-rail-sensitivity.md). It holds twelve points of at least four ring
periods and took 21 s of ngspice CPU at ff_cold with rscale = 1.2 and cscale = 1.1 at a load of
about 8, and about 20 s of wall time at tt and ss_hot, where it runs alone between the cold
starts and the parts of attempt 10. The runs at tt and ss_hot are those of attempt 10, and those at
ff_cold with rscale = 1.2 and cscale = 1.1 (crossing X4) were made in the same way with `--at
rscale=1.2 --at cscale=1.1`.

| Corner | S of the loop band | S at the lock points, N = 6, 7, 8 | rj_ps before, after | sij_pp_ps before, after |
|---|---|---|---|---|
| tt | 0.2476 | 0.2534, 0.2488, 0.2279 | 1.633, 1.639 | 0.2848, 0.2860 |
| ss_hot | 0.2511 | 0.2945, 0.2775, 0.2794 | 1.954, 1.996 | 1.197, 1.322 |
| X4 | −0.6797 | −0.6528, −0.6468, −0.7468 | none (bench failed), 3.524 | none, 1.067 |

The loop band's value comes from a window of about one ring period at VPRE_MID. At ss_hot the N = 7
lock point lies in the same band (27) at 0.359 V and reads 0.278, 11% more, and sij_pp_ps rises by
10% there. Both rows stay far inside their limits (4 ps and 12 ps). At X4 the bench before the
change stopped at the negative value (doc/failures/noise-negative-rail-sensitivity.md).

### 13. Start-up fine stages end 80 ns after the reference (kept)
Each case of the startup deck ran its fine stage, at 20 ps (10 ps across the enable), through the
whole window of 450 ns after its reference, and each fine stage took about 75 s of the deck's 284 s
at tt. Every case settles within 13.1 ns at every corner (doc/startup.md). The fine stage now ends
80 ns after the reference, six times that, and a tail stage with the supplies held runs the other
370 ns at 2 ns from the state at its end, joined by `.ic` on every net as the coarse and fine stages
are. The window, the 1% band and the reading are unchanged. The settling time is taken from the
tail where VRING or IBL leaves the band there, and from the fine stage otherwise, with IBL held to
the mean of the tail's last 20 ns, so a late excursion still reads in full and no figure becomes a
bound. benches/startup_deck.py (EDGE_SPAN, TAIL, SETTLE) writes both decks, and
tests/test_startup_deck.py checks the reading with each waveform in either stage, an excursion in
the tail, and the waveform that never settles. The 100 us ramp deck (benches/startup_slow.sp) takes
the same tail.

The before runs are commit 4d68360 on the working machine and the CI run of 88c0816, the after runs
commit 2710549, each `signoff sim signoff/aucqua.toml startup --corner CORNER --out DIR` on the
schematic. CPU is the user time of `/usr/bin/time` around `signoff sim`, and deck time is ngspice's
total elapsed time in the run log. The load is the one-minute average of `uptime` at the start and
end.

| Corner | Run | Load | CPU | Deck time | Ring run | Cases a, b, c |
|---|---|---|---|---|---|---|
| tt | before, 4d68360 | 0.0, 1.0 | 285 s | 284 s | 41 s | 74, 80, 83 s |
| tt | after, 2710549 | 3.3, 5.1 | 136 s | 135 s | 60 s | about 25 s each |
| ss_hot | before, CI run of 88c0816 | CI | | 346 s | 54 s | 96, 75, 114 s |
| ss_hot | before, 4d68360 | 6.2, 6.4 | 313 s | 312 s | 44 s | 93, 79, 91 s |
| ss_hot | after, 2710549 | 5.8, 6.6 | 136 s | 135 s | 61 s | about 25 s each |

| Corner | Run | a_time_ns | b_time_ns | c_time_ns | VRING a, b, c (V) | ring_ma | c_vring_dip (V) |
|---|---|---|---|---|---|---|---|
| tt | before | 11.771 | 0 | 1.773 | 0.551399, 0.551399, 0.551824 | 2.2902 | 0.48366 |
| tt | after | 11.771 | 0 | 1.773 | 0.551399, 0.551399, 0.551824 | 2.2902 | 0.48366 |
| ss_hot | before | 11.737 | 0 | 3.434 | 0.553, 0.553, 0.553488 | 1.8719 | 0.47984 |
| ss_hot | after | 11.737 | 0 | 3.434 | 0.553, 0.553, 0.553488 | 1.8719 | 0.47984 |

Every figure is equal before and after at both corners, and IBL's final value moves in its seventh
digit. The deck's CPU falls by 52% at tt and by 57% at ss_hot, where the runs before and after met
about the same load. The ring's current run (44 ns at 5 ps) is now about a third of the deck and was
not changed. No planted fault reads a startup row. The 100 us ramp deck with the tail (`signoff sim
benches/studies.toml startup_slow --corner ss_cold`, commit 2710549) read slow_time_ns 0 and VRING
0.5492 V as before, in 171 s of deck time against 212 s at commit 5dda35d.

### 14. Cold starts without SciPy in the logic simulation (kept)
Each cold start of the model bench runs the logic in Icarus with cocotb, and the plant in the
simulator's own Python loaded SciPy for its PCHIP curves. That import took about 4 s of CPU in
the simulator, against about 1.1 s for the cold start itself, and the bench makes 8 cold starts at
tt, ff_hot and ff_cold and 16 at ss_hot and ss_cold. The bench now fits every ring band and pump
code once in its own process (model.plant.curve_fits) and passes the fits in each cold start's
config, and the plant looks its curves up there before it fits them itself. Changed files:
model/plant.py, model/cosim.py, model/cosim_test.py, tests/test_plant.py, doc/model.md.

The three cold starts of the tt parameters of the CI run of 88c0816 (N = 6, 7, 8), run one after
the other in one process from commit 4d68360 and then from commit bae93e1, took 8.3, 7.0 and 6.2 s
of CPU before and 2.9, 4.0 and 3.2 s after, and wrote the same result files to the byte.

| Corner | Run | Load | CPU | Wall | ngspice CPU of the parts | Rest |
|---|---|---|---|---|---|---|
| tt | before, CI run of 88c0816 | CI | 713 s | 575 s | 654 s | 59 s |
| tt | after, bae93e1 | 6.4, 7.6 | 774 s | 535 s | 749 s | 25 s |
| ss_hot | before, CI run of 88c0816 | CI | 744 s | 604 s | 635 s | 109 s |
| ss_hot | after, bae93e1 | 3.5, 5.3 | 655 s | 388 s | 607 s | 48 s |

The rest is the bench's CPU less the ngspice CPU that it prints for its parts, which is mostly the
cold starts. The tt run is `signoff sim signoff/aucqua.toml model --corner tt`, which also ran the
crossing (R and C low) at tt beside it, so that its ngspice parts read 14% above CI. The ss_hot run
is `python3 benches/model_bench.py` with the corner settings that signoff gives ss_hot
(SIGNOFF_CORNER, VDD, TEMP, RSCALE, CSCALE, VBG, HEADER, NETLIST and DIR), because `signoff sim
--corner ss_hot` runs the crossing beside it as well. Every figure that both runs printed is equal
to the CI run's at both corners, so the tolerance is zero. The saving is about 33 s at tt and 60 s
at ss_hot, 5 to 8% of the bench.

With tests/faults/lpf-c2-decimal.patch applied to a copy of commit bae93e1 and `make cells` run
there, the model bench at tt (run as at ss_hot, with the copy's C2 of 3.8 pF in the netlist)
printed bw_mhz of 9.691, 9.924 and 9.93 at N = 6, 7 and 8, under the bandwidth row's 12 MHz, and 10
case failures, so the C2 fault is still caught. It took 573 s of CPU and 334 s of wall time.

### 15. Ring staircase deck saving four vectors (not kept)
The ring staircase decks keep every node of the ring and divider in memory for the whole run. A
12 ns copy of the tt coarse staircase with `save v(ckp) v(ckn) i(vr) i(vrd)` wrote the same table
to the byte and took 15.6 s of CPU against 14.5 s without it, so the device models and not the
stored vectors set its time.

### 16. Divider floor at 0.25 GHz, one logic simulation, code sweep at 1 ps (kept)
In the CI run of 88c0816 the divider bench took 1361 to 1838 CPU s a corner. At tt the file times
of its run folder show about 650 s for the bottom of the range search, of which the runs at 0.05,
0.066 and 0.086 GHz took about 540 s, and the bench printed 160 s for the logic's calibration of
the 20 seeds. Three changes were kept.

The search floor is 0.25 GHz, 12 times under the 3.0 GHz of divider_low, and the bench tries it
straight after the 4.0 GHz start (LOW_NEAR = 16), as the model bench's cheap search does (attempt
7). The divider divides there at every corner that was run, so f_min_ghz is the floor, printed
after a line that calls it an upper bound. It can only read high, which is the safe side of a
maximum. Where the floor fails, the bottom is searched to 15% as before. f_min_err_pct is not known
where the prediction lies under the floor, which at tt drops it from range_err_pct. No row judges
either figure.

The logic calibrates all 20 seeds in one cocotb simulation (case dcc_codes_seeds of
tb/test_dcc.py), which resets the dcc module before each seed. Starting the simulator took about
7 of the 8 s that each seed took alone. On the detector figures that the CI run of 88c0816 wrote
at tt, ss_cold and ff_cold, the one simulation picked the same four codes and trim at all 20 seeds
of each corner as that run's 20 simulations, in 31 to 34 s of CPU.

The code sweep runs at a step of at most 1 ps (SWEEP_STEP), against 0.5 ps. The tt sweep deck of
the CI run, run again with the longer step in a folder of its own, took 77 s against the 139 s
that CI printed. It moved each code's high time by at most 0.01 ps, and every step between codes
stayed negative.

One change was not kept. At commit 4ca35b8 each seed's code-step run went on from the end of its
quadrature run, with the codes stepping from 0 to 32 at 2.0 ns and to 63 at 2.9 ns, in one run of
3.8 ns in place of runs of 2.0 and 2.2 ns. The code-0 figures were equal, but the duty cycles at
codes 32 and 63 moved by -0.04 to +0.04%, and the logic picked one code more or less on one output
at 12 of the 20 seeds at tt, 11 at ss_cold and 10 at ff_cold. duty_err_pct moved from 0.106 to
0.111% at tt, from 0.104 to 0.089% at ss_cold and from 0.153 to 0.151% at ff_cold. The later
windows see the outputs after a longer settling (the duty cycle of CKIB falls by about 0.03%
between the first and second cycle of the quadrature window), while the calibrated run still
measures from 0.5 to 2.0 ns. The one run drops only the second run's 0.5 ns of settling, a tenth
of the simulated time. At tt the 20 runs took 472 s of CPU, and the two runs of each seed took
about 450 s of wall time in the after run below, so no saving showed on the loaded machine. The
change was undone at commit ccfaae1.

Each run is `signoff sim signoff/aucqua.toml divider --corner CORNER --out DIR` on the schematic.
The before runs are those of the CI run of 88c0816, whose divider bench differs from that of
ccfaae1 only in the changes above. The after runs are of commit ccfaae1, two at a time on a
machine shared with other runs, at a load of 2.5 to 6.4 on eight cores. CPU is the bench's own
line and the parts are those it prints.

| Corner | Run | Bench CPU | Range search | Code sweep | Logic | Seed runs at the picked codes |
|---|---|---|---|---|---|---|
| tt | before | 1838 s | 14 runs, 766 s | 139 s | 160 s | 233 s |
| tt | after | 909 s | 9 runs, 149 s | 71 s | 36 s | 171 s |
| ss_cold | before | 1361 s | 10 runs, 273 s | 160 s | 144 s | 250 s |
| ss_cold | after | 859 s | 9 runs, 131 s | 73 s | 33 s | 195 s |
| ff_cold | before | 1546 s | 10 runs, 422 s | 157 s | 168 s | 247 s |
| ff_cold | after | 893 s | 9 runs, 159 s | 69 s | 31 s | 184 s |

| Corner | Run | f_min_ghz | f_max_ghz | quad_err_deg | dcc_range_margin_ps | dcc_step_ps | dcc_monotonic | duty_err_pct | quad_cal_err_deg |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 0.0754 | 11.84 | 1.806 | 4.20 | 0.485 | 1 | 0.106 | 1.814 |
| tt | after | 0.25 (floor, bound) | 11.84 | 1.806 | 4.20 | 0.486 | 1 | 0.106 | 1.814 |
| ss_cold | before | 0.05 (floor, bound) | 11.16 | 2.093 | 5.80 | 0.520 | 1 | 0.104 | 2.104 |
| ss_cold | after | 0.25 (floor, bound) | 11.16 | 2.093 | 5.80 | 0.524 | 1 | 0.104 | 2.104 |
| ff_cold | before | 0.05 (floor, bound) | 13.07 | 1.778 | 1.16 | 0.437 | 1 | 0.153 | 1.779 |
| ff_cold | after | 0.25 (floor, bound) | 13.07 | 1.778 | 1.16 | 0.434 | 1 | 0.153 | 1.779 |

Every figure but f_min_ghz and dcc_step_ps is equal before and after, and so are the codes that
the logic picked at every seed. dcc_step_ps moved by -0.003 to +0.004 ps, under 1% of the figure and of either
sign, against a margin of 0.076 ps or more to the 0.6 ps limit at these corners. ss_hot, where
the step is largest (0.545 ps in the CI run), was not run. No planted fault fails a row of the
divider bench, so no fault was run. The tests are `python3 -m pytest -q tests` and the dcc cases
of `python3 tb/run.py`, which pass. The bench still takes more than the 700 s a corner aimed at.
The seed runs (quadrature, code steps and the calibrated codes, about 620 s at tt) are now two
thirds of it, and no shorter form of them was found that keeps their windows.

### 17. ddet deck in four transients (kept)
The ddet deck was one transient of 2.4 us. Its first 780 ns ran four 2 GHz clocks, of which 600 ns
only let the filters settle with CKI selected, and the following 1.6 us ramped CKI at 40 mV/us, of
which 600 ns lie in the four windows where decisions are read. In the tt run of 4d68360 (the deck of 88c0816) the
bench took 810 s, and its clock part alone, the CI run's tt deck stopped at 780 ns, took 436 s at
202,115 time points, about eight after each of the 16 source corners of a 500 ps period. The ramp
part took the rest.

The deck (commit ac2c82d, doc/dcc.md) now runs a 40 ns kickback run, 240 ns of clocks, and the
ramp's rising and falling windows as two transients of their own, each from an operating point
with the filters on the ramp. Three changes make the short clock part read as the long one did.

- The filters start on their periodic 2 GHz ripple (.ic from benches/ddet_ripple.py) instead of the
  mean, which left up to 0.4 mV to settle with the 81 ns pole.
- The latch's kickback holds the second filter node and the reference's second node about 1.1 mV
  above their mean just before a REF edge. From an operating point that charge comes from the 1 pF
  nodes, and the reference's recovers with a time constant of about 230 ns. The kickback run
  measures the offset on the same circuit, and the later transients start from it. In a diagnostic
  deck at tt (outside signoff, at trtol=7) sig minus refs on CKI read 35 uV over its final value
  after 200 ns and 8 uV after 600 ns without this start, and stayed within about 5 uV with it.
- The clocks have equal 30 ps edges instead of 25 and 35 ps, which makes each falling edge coincide
  with the complementary output's rising edge and halves the source corners. The filters are
  linear, so the delivered mean is exactly the duty either way. A 100 ns clock run took 58 s against
  69 s with the old edges.

The ramp parts keep the ramp's rate, windows and REF phase, and run at a longest step of 50 ps
instead of 20 ps, which in two otherwise equal runs at tt gave the same decisions and readings
within 2 uV and cut the ramp parts by a fifth to a quarter. The clock part keeps trtol=1: at
trtol=7 it ran 30 to 40% faster, but one run stopped with a time step too small at node cki 40 ps after a REF edge, as in doc/failures/ddet-timestep.md.

Each run is `signoff sim signoff/aucqua.toml ddet --corner CORNER` under `/usr/bin/time`, alone on
the shared machine (one-minute load 1 to 8). The before figures are the CI run of 88c0816, whose
deck is that of 4d68360, and its CPU at tt the run of 4d68360 here.

| Corner | CPU before | CPU after | threshold_err_pct | trim_margin_mv | ddet_vdd_ua | dcc_added_mw |
|---|---|---|---|---|---|---|
| tt | 810 s (CI wall 1007 s) | 224 s | 0.0117, 0.0111 | 12.03, 12.03 | 17.29, 17.29 | 0.1687, 0.1687 |
| ss_cold | CI wall 1080 s | 252 s | 0.0193, 0.0098 | 7.73, 7.73 | 13.78, 13.78 | 0.1183, 0.1183 |
| ff_hot | CI wall 1000 s | 226 s | 0.0269, 0.0247 | 14.80, 14.65 | 23.15, 23.16 | 0.2287, 0.2287 |
| ss_hot | CI wall 987 s | 211 s | 0.0100, 0.0120 | 10.01, 10.08 | 14.14, 14.14 | 0.1292, 0.1292 |
| ff_cold | CI wall 1064 s | 243 s | 0.0137, 0.0119 | 13.33, 13.35 | 22.41, 22.41 | 0.2375, 0.2375 |
| tt, fault ddet_divider_unequal | | 220 s | 0.205 (missed, as it must be) | 11.91 | | |

The CPU falls by 72% at tt. Scaled by the ratio of CI's wall time to this machine's CPU at tt
(1.24), a corner should take 260 to 310 s in CI, and the fault's five serial corners about 25
minutes. Every decision on the ramps falls on the same REF edge as before except the chopped one at
ss_cold, one edge later, and each reading moves within the ramp's decision of 0.16 mV. That edge
halves threshold_err_pct at ss_cold, which carries up to half a decision (about 0.011% of duty)
either way (doc/dcc.md, Results), and at ss_hot the figure rose by a fifth. Changed files: benches/ddet.sp,
benches/ddet_ripple.py, tests/test_ddet_ripple.py, doc/dcc.md, README.md.

### 18. Loop lock run at a 3 ps step (kept)
The lock probe and the lock run of the loop bench hold the whole IP in transistors, and they took
every time point at their 2 ps longest step (23,939 points for 47.6 ns at tt in the CI run of
88c0816). With the ring's start run, the static point and the comparison, they took 749 to 880 s of
the 1368 to 1564 s that the bench took a corner in that run. Both now take 3 ps (TMAX in
benches/loop.py). Where either stops on a step, both run again at 2 ps and then at 1.5 ps, so that
REF is always placed on DIV edges of the step that the lock run takes. The ring's start run keeps
its 2 ps step (doc/failures/loop-probe-ring-step.md). Changed files: benches/loop.py,
tests/test_loop_bench.py, doc/loop.md, doc/failures/loop-probe-ring-step.md, README.md.

The lock probe deck of the CI run at tt, run again alone from a folder of its own at three steps
while the machine was nearly idle (load 1 to 2), shows what the step costs and what it moves:

| Longest step | Time points | CPU | Start error | VRING | VDD current |
|---|---|---|---|---|---|
| 2 ps | 4943 | 136.5 s | -8.53 MHz | 0.55139 V | 3.6872 mA |
| 3 ps | 3298 | 96.6 s | -4.60 MHz | 0.55139 V | 3.6882 mA |
| 4 ps | 2476 | 80.8 s | +0.91 MHz | 0.55139 V | 3.6890 mA |

The ring's frequency rises with the square of the step, by 0.79 MHz per ps squared, within
0.01 MHz at all three steps. At 2 ps it already reads 3.1 MHz above its value at a vanishing step,
at 3 ps 7.1 MHz (0.2%) and at 4 ps 12.6 MHz. 4 ps was not taken, because it moves the ring by
0.27% against 2 ps, more than attempt 5 accepted for the model's staircases.

The after runs are benches/loop.py's lock_run from a small driver with each corner's header, the
cells and model parameters of the CI run of 88c0816, and that run's band, code and lock VCTRL, at
commit 772a05d. Because the settling run and the ring's start run are unchanged, these are the
runs that the whole bench makes, which the whole bench at tt confirms below. Lock CPU is that of
the ring's start run, the static point, the probe, the lock run and the comparison. The before
figures are those of the CI run, with eight benches sharing the machine, and the after runs were
made while other simulations kept a load of 6 to 9 on the eight cores.

| Corner | count_err | sign_ok | power_mw | step_err_pct | Start error | First and last offset | Lock CPU |
|---|---|---|---|---|---|---|---|
| tt, before | 0 | 1 | 2.58805 | 3.323 | -8.55 MHz | 70.02, 4.32 ps | 845 s |
| tt, after | 0 | 1 | 2.58831 | 4.799 | -4.62 MHz | 70.07, 0.90 ps | 555 s |
| ss_hot, before | 0 | 1 | 2.12717 | 6.068 | -4.17 MHz | 69.99, -1.70 ps | 787 s |
| ss_hot, after | 0 | 1 | 2.12761 | 7.305 | -0.87 MHz | 69.98, -5.48 ps | 468 s |
| ss_cold, before | 0 | 1 | 1.98986 | 3.088 | -5.54 MHz | 70.00, 1.05 ps | 880 s |
| ss_cold, after | 0 | 1 | 1.98969 | 6.764 | -1.20 MHz | 69.88, -3.13 ps | 601 s |
| ff_cold, before | 0 | 1 | 3.39416 | 5.191 | -10.54 MHz | 69.95, 5.37 ps | 790 s |
| ff_cold, after | 0 | 1 | 3.39403 | 8.244 | -6.37 MHz | 70.00, 3.80 ps | 535 s |
| ff_hot, before | 0 | 1 | 3.62737 | 5.105 | -9.64 MHz | 69.96, 4.01 ps | 749 s |
| ff_hot, after | 0 | 1 | 3.62853 | 5.301 | -6.22 MHz | 69.94, 1.90 ps | 480 s |

count_err and sign_ok do not move, and power_mw moves by 0.04% at most. The start error moves by 3.3 to 4.3 MHz at
every corner, which is the ring's shift at 3 ps. The lock run corrects that frequency error together
with its 70 ps step, and 1 MHz moves DIV by about 1.1 ps a cycle, so the transistors' response
ends 1.6 to 4.2 ps lower. The model starts from the frequency and first offset of the same run, so
it compares like with like, and step_err_pct rises by 0.2 to 3.7 points, to at most 8.2% against
the 20% of model_agreement. It reads higher, which is the side that the row judges. No loop row
is gated by a planted fault, so no fault was run.

The whole bench at tt (`signoff sim signoff/aucqua.toml loop --corner tt --out build/sims/loop_tt`,
commit 772a05d) printed the CI run's settling figures to every digit and the lock figures of the
table. It took 953 s of CPU against 1490 s, on a machine less loaded than CI's, since its unchanged
settling run took 263 s against 370 s. An earlier whole bench at tt, with the ring's start run at
3 ps as well, took 1227 s on a busier machine. The probe's 0.71 ratio of CPU at 3 ps, applied to
the lock part of the CI run, gives about 1230 s a corner in CI, a saving of about 250 s a corner
and 1250 s over the five corners. The bench stays over the 900 s that was aimed for. Its model
part (about 275 s), settling run (about 370 s) and the ten REF cycles of the lock run are what
remains, and each is fixed by what a row reads.

### 19. Loop settling run at a 7.5 ps step (not kept)
The settling run takes every time point at its 5 ps longest step (about 54,000). Its deck from the
CI run of 88c0816 was run again alone from a folder of its own. At 10 ps it stopped with a time step
too small at 20 ns at tt. At 7.5 ps it ran through with 36,400 points in 175 s at tt and 183 s at
ss_hot, against 290 s of the CI run's wall time, and the lock VCTRL moved by 0.02 mV. But
lock_err_ps read 0.049 against 0.093 ps at tt, better than at 5 ps, and 3.56 against 1.93 ps at
ss_hot, where the offset still drifted by 0.2 ps a cycle at the end of the window. The offset in
lock moved by 1.2 ps at tt. The detector and pump see DIV's 28 ps edges through four points at
7.5 ps, and their charge near lock then depends on the step. The step stays at 5 ps.

## Bench CPU in the CI log
signoff prints a run's figures but not the rest of a bench's output, so `.ci/run` now lists, after
`make test` and whatever its result, the CPU line of every run under build/signoff (its
command.log), before its own CPU and wall time. Every bench prints such a line when it finishes,
and the ring, divider, divn, model and loop benches also when they fail. A run without one is
listed as "none printed".

| Bench | Line |
|---|---|
| ring, divider, divn, pump, logic | cpu time: N s |
| model, loop (benches/model_bench.py) | cpu time: N s, wall time: M s |
| flow | flow_cpu_s = N, the flow run alone |

## Outcome
Attempts 1 to 4, 7 and 8 were kept before the CI run of 5d2a3c6, in which `.ci/run` took 448 CPU
minutes and 84 minutes on eight cores, within CI's 120 minutes and over both aims. Scaled by the
CPU that CI printed for each bench, attempts 1 to 4 and 7 should save about 245 s on the divider's
range search (125 s at tt, where the bottom is found, and 30 s at each corner that divides at the
floor), 250 s on its seeds, about 280 s on the pump (the 25% of tt and ss_cold taken at every
corner) and 30 s on the model bench, which runs ten times. That is about 800 s, or 13 CPU minutes.
This is an estimate from runs at two corners on a loaded machine.

Attempt 10 cuts the model bench's wall time by 37 to 44%, at each of its ten runs in CI, and
leaves its CPU within the spread of a loaded machine. Attempt 12 adds about 20 s of CPU to each of
them on that machine. The loop bench's block measurements run in two processes as well, which cut
its block part from 243 s to 124 s of wall time at tt. Attempt 9 can't be made under the
locked figure names, and attempt 11 was not kept. No CI run has been made with attempts 10 and 12,
so their effect on `.ci/run` is not measured. The row ci-cpu-aim stays in signoff/pending.

Attempt 13 halves the startup deck's CPU at tt and ss_hot, to 136 s a corner, with every figure
unchanged. Attempt 14 saves 5 to 8% of the model bench's CPU with every figure unchanged, and the
model bench still took 655 to 774 s a corner on the loaded machine. Neither has been through a CI
run.

Attempt 16 brings the divider bench to 859 to 909 s a corner at tt, ss_cold and ff_cold, against
1361 to 1838 s in the CI run of 88c0816, with every judged figure but f_min_ghz and dcc_step_ps
unchanged. That is still over the bench's aim of 700 s. No CI run has been made with it.

Attempt 18 cuts the loop bench's lock part by about a third at every corner, and attempt 19 was
not kept. No CI run has been made with attempt 18.

## CI run of 57dc927
With the duty-cycle corrector (the divider bench's code sweep, the ddet deck at five corners and
the ddet_divider_unequal fault) the CI run of 57dc927 took 6267 s and 34,933 s of user CPU on the
CI machine. Its faults check took 2719 s of that, because each fault reruns its row at every corner
of the row (the ddet deck five times, the model bench five times, the ring bench five times and the
flow once). No change to the run's length has been made since. The row ci-cpu-aim stays in
signoff/pending.

## CI run of 88c0816
On a fresh clone of 88c0816 with an empty HOME, on a machine that ran nothing else, `.ci/run`
took 7650 s and 42,142 s of user CPU. The spec check took 4005 s; the faults check took 3602 s and
stopped on the ddet fault's time-out (doc/failures/fault-ddet-timeout.md). The divider bench grew
to 1361 to 1838 CPU s a corner with the calibration at each seed, and the faults run the ddet deck
at five corners in series. The row ci-cpu-aim stays in signoff/pending. Attempt 17 cuts the ddet deck by about 70% of
its CPU at every corner, which also shortens the ddet fault's five serial corners; no CI
run has been made with it.

## CI run of f41936c
On a fresh clone of f41936c, with attempts 13, 14 and 16 to 18 and an empty HOME, on a machine that
ran nothing else, `.ci/run` passed in 4800 s and 30,360 s of user CPU, against 7650 s and 42,142 s
for 88c0816. The spec check took 3075 s against 4005 s, and the faults check took 1680 s and caught
all seven faults. The CPU that each bench printed is in the README.

| Bench | CPU a corner, 88c0816 | CPU a corner, f41936c |
|---|---|---|
| divider | 1361 to 1838 s | 996 to 1091 s |
| loop | 1368 to 1564 s | 1099 to 1312 s |
| model | 704 to 832 s | 630 to 789 s |
| ddet (wall time of the run) | 987 to 1080 s | 267 to 383 s |
| startup (ngspice's elapsed time) | 316 to 379 s | 159 to 174 s |

The runs in CI read higher than the same benches run alone, because eight runs share the eight
cores and the model and loop benches each run a second process. The faults check now ends on the
lpf_c2_decimal fault's five model runs, at 295 to 367 s of wall time each, two at a time. The whole
run is still twice the 40-minute aim, and the row ci-cpu-aim stays in signoff/pending.

