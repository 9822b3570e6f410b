Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The findings R1 to R10
came from the first review, S1 to S3 from a second reading of the plan and the specification, and
R11 to R15 from a reading of the plan against the first transistor loop, R16 to R18 from a
reading of the landed design outside its five corners, D1 to D5 from a reading of the plan's
duty-cycle corrector, and D6 to D14 from a reading of the landed corrector with short decks of its
netlists. The rows D6 to D14 name their own runs.
Each row gives the failing case, its severity, the fix, the test or run that covers it, and its
status in the current design. Runs are named by bench and corner, and the figures come from the
`signoff run` of `.ci/run` on commit 3385243 (schematic, or the model fed by block simulations of
the schematic) unless a row names another run, and every status that the CI runs of commits 10fffe6,
863198e and 5d2a3c6 changed names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 16 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - 32 bands of 1.2 steps each make Kvco 0.24 to 0.32 GHz/V, so the trim asks for codes 50 to 77
       and f_c reaches 8.9 MHz.
     - breaks calibration and lock
     - Kvco of at least 1 GHz/V at 3 GHz at the slowest corner, each band three steps or more; the
       filter is sized from the measured Kvco.
     - ring bench, every corner (kvco and span figures)
     - met: Kvco at 3 GHz is 1.41 to 1.71 GHz/V and every band spans 3.4 steps or more at every corner (ring bench)
   * - R2
     - A binary search ends up to 139 MHz from f(VPRE_MID) while a band reaches 48 MHz, so VCTRL
       rails for about 40% of targets.
     - breaks lock
     - Bands of at least twice one step plus one count; the search keeps the nearer of the two
       bracketing bands; finer count (R5).
     - model bench, cold start through the logic with the target swept across one band step, N = 7,
       every corner
     - met: every swept target locks at every corner, with VCTRL 0.296 to 0.372 V (model bench, CI run of 10fffe6) and
       0.253 to 0.368 V in the finer sweep at ss_cold (make target-sweep, run on 3385243); the bandwidth at ss_cold
       is R12
   * - R3
     - A search ending at band 0 or 31 raised no flag, and a window lock detector passed a loop
       slipping once in 80 cycles.
     - breaks the calibration-fault row
     - CAL_FAIL at the end bands with the last comparison failing; lock from free-running counters.
     - logic bench (ring 1.25% short, loop 0.3% and 3% off, forced slips)
     - met: CAL_FAIL raised and LOCK never high with the short ring, no LOCK off frequency, LOCK falls
       16 and 20 ns after a slip (logic bench)
   * - R4
     - At ff with N = 6 the pump code came to 6.7, under the legal range.
     - breaks calibration
     - Six-bit ICP, legal codes 8 to 63, I_u of 5 to 7.5 uA.
     - model bench, trim at every corner and ratio, codes within 10 to 50
     - met: the trim sets codes 21 to 31 at every corner and ratio (model bench, CI runs of 863198e and 5d2a3c6); the
       pump's current per unit falls at high codes, which at the crossing of ss devices with low R and
       C left eleven cases under 12 MHz until the pump was resized (R18); TRIM_A is 196 since then
       (doc/failures/trim-constant-full-pump.md)
   * - R5
     - Counting DIV over 125 cycles gave a difference of 6.25 counts, so f_c landed anywhere from
       12.1 to 23.5 MHz.
     - misses row 3
     - Count CNT (N times finer) over 64 reference cycles after five time constants of settling.
     - model bench at ss_hot and ss_cold, count window moved over one CNT cycle, N = 8
     - met: the trim counts move by one, the code by one, and the bandwidth stays within 13.83 to
       16.14 MHz (model bench, CI run of 10fffe6)
   * - R6
     - The trim measured the chord over 0.15 to 0.50 V, where the slope varies from 0.3 to 1.5
       times the chord.
     - misses rows 3 and 6
     - Lock confined to VPRE_MID +- 80 mV, local Kvco within +-15% of the chord there.
     - ring bench (chord ratio), model bench (bandwidth at the lock point), every corner
     - open as drawn: at ss_cold the local Kvco at the lock points of the band-step sweep is 0.88 to
       2.63 GHz/V against a chord of 1.78; the trim's half-span chord holds rows 3 and 6 (R12)
   * - R7
     - With every preset tap a multiple of I_u R_p, VPRE_MID moved from 0.24 to 0.48 V.
     - misses row 5
     - VPRE_MID is a ratio of VBG; only VPRE_HI - VPRE_LO scales with I_u R_p.
     - pump bench (vpre figures), every corner
     - met: VPRE_MID is 0.324 to 0.326 V at every corner (pump bench)
   * - R8
     - The ring's 30 ohm load leaves decoupling useless below 50 MHz, so rejection comes from loop
       gain alone, and 1.2 %/% of rail sensitivity gave 26 ps.
     - misses row 6
     - Rail sensitivity of 0.5 %/% by balancing edges; 24 dB of rejection from 1 to 30 MHz with the
       ring as load.
     - ring bench (rail sensitivity); model bench, every corner (rejection with the ring's
       incremental load, model_ldo_rejection_NMHZ_db, and sij_pp_ps); `make supply-check` at tt
     - met: the model's supply-induced jitter is at most 1.20 ps (ss_hot), 0.28 to 0.45 ps at the other corners (model bench, CI run of 5d2a3c6); the transistor check at tt (run outside CI on an earlier loop bench)
       agrees within 16% at 100 MHz but gives 0.58 ps against the model's 0.17 ps at 12.5 MHz, from a path
       that the model misses (doc/failures/supply-model-loop-band.md)
   * - R9
     - The power budget left out the regulator's dropout.
     - harmless
     - Ring-rail loads counted at VDD.
     - loop bench (power from VDD, pass device share)
     - met: 2.65 mW from VDD at tt, of which 0.35 mW in the pass device (loop bench, lock run, schematic, CI run of 35396f2)
   * - R10
     - Quadrature error had no budget.
     - misses row 7
     - Loads 0.5 degrees, mismatch 2 degrees worst of 20 seeds, four fins or more, dummy loads.
     - divider bench, 20 seeds, every corner
     - met: worst error over the four buffered phases and 20 seeds 2.19 degrees, at ss_cold (divider bench, CI run of 5d2a3c6)
       (divider bench); the CKQ to CKIB step has a skew sigma of 1.24 ps at ss_cold, over the 1.1 ps
       budget
   * - S1
     - In lock the sampled REF minus DIV count is a constant d. One slip makes it d + 1, but LOCK
       dropped only on a move of 2, so it stayed high while the output had gained or lost a whole
       DIV cycle. A threshold of 1 alone would drop LOCK falsely, because DIV and REF edges coincide
       in lock and jitter moves the sampled count by 1.
     - breaks loss-of-lock detection
     - Sample the DIV Gray count on the falling REF edge, half a period from the aligned edges, and
       drop LOCK on any change of 1. Test one slip in each direction.
     - logic bench, one forced slip in each direction and 2,000 cycles of lock with 1.5 ps of edge
       jitter
     - met: LOCK falls 16 ns after a slip ahead and 20 ns after a slip behind, and never falls in the
       jittered lock (logic bench)
   * - S2
     - Each latch of the divide-by-two is clocked by one ring phase, so ring skew becomes I-Q error
       (0.72 degrees a picosecond at 2 GHz), but the divider bench left the ring out.
     - misses row 7
     - The quadrature run is driven by the transistor ring at 4.0 GHz, with mismatch on the ring's
       devices too, and the ring's skew is in the budget.
     - divider bench, 20 seeds, every corner
     - fixed: the divider bench drives div2 from the mismatched transistor ring tuned to 4.0 GHz; worst 2.19 degrees over the four phases at ss_cold
   * - S3
     - The random jitter budget left out the regulator and VBG noise, which reach the ring through
       its rail sensitivity (about 23 nV/rtHz from the regulator alone adds 1.2 ps at f_c = 12 MHz).
     - misses row 4
     - A .noise run of the regulator at VRING with the ring's load and a stated VBG noise density,
       passed through the rail sensitivity and 1 - H into the jitter estimate.
     - model bench, every corner (rj_share_regulator_VBG_pct)
     - met: with 100 nV/rtHz assumed on VBG the unfiltered regulator and VBG term gave about 3.2 to 3.4 ps, so
       the ldo gained an RC filter on VBG (4.7 Mohm, 100 fF, corner 0.34 MHz,
       doc/failures/ldo-vbg-filter.md); the regulator and VBG term is now 16 to 31% of the variance
       of a total of 1.48 to 1.96 ps (model bench, CI run of 5d2a3c6, estimate)
   * - R11
     - At ff_cold the ring's first DIV edge came before the first REF edge, so the idle detector held
       DN high for 3.9 of every 4 ns and the pump drained VCTRL from 335 to 52 mV when enabled.
     - breaks lock at ff_cold
     - The detector is held in reset while CP_EN is low, and CP_EN rises on a falling REF edge.
     - pump bench enable case with DIV first, every corner; loop bench, every corner
     - met: enable_sign_ok is 1 at every corner (pump bench), and the loop, released by the logic
       from the preset, locks at every corner with a spread of 0.036 to 3.36 ps in the settling run
       (behavioural ring and dividers), while the lock run of the whole IP in transistors counts 0
       and corrects with the right sign at every corner (loop bench, CI run of 5d2a3c6)
   * - R12
     - The trim's chord differs from the local slope at the lock point, 0.60 to 1.42 of it at
       ss_cold, so a 16 MHz trim gives 9.6 MHz there.
     - misses row 3
     - The model takes the slope of the chosen band's measured curve at the lock point; a lock point
       nearer the chord's centre or a straighter curve.
     - model bench, bandwidth and margin at every corner and ratio, and over a band step of targets
     - met: the trim now takes the chord of the half preset span on the side where the loop locks
       (doc/failures/bandwidth-band-position.md, Attempt 4); model_cases is 0 at every corner and
       row 3 holds at 14.53 to 20.02 MHz, 60.2 degrees or more (model bench, CI run of 863198e)
   * - R13
     - The first CI took 144 CPU minutes, and the model, logic, flow and faults would add about 90,
       more than two cores can run in 120 minutes.
     - breaks landing
     - Start the loop from presets, aim faults at short benches, print CPU times.
     - .ci/run (its CPU time), each bench's cpu time line, the README's table
     - open: the spec check of `.ci/run` on a fresh clone of 6747e0a took 2852 s, with the machine
       shared with model and loop runs for its last part, over the aims of 30 and 40 minutes; the
       model bench now runs its parts in two processes and the flow takes 1744 CPU s (CI run of
       6747e0a); listed in signoff/pending (ci-cpu-aim)
   * - R14
     - A loop held 0.3% off frequency changes its count difference once every 333 cycles, so a
       256-cycle rule raised LOCK.
     - breaks the logic bench's case
     - LOCK also needs the CNT count over the same 256 cycles within one of 256 N.
     - logic bench, loop 0.3% and 3% off frequency on both sides
     - met: LOCK never rises in 1,100 cycles in any off-frequency case (logic bench)
   * - R15
     - A start from rail and bias presets alone leaves the dividers' state, and so the first error,
       to chance within 2 ns.
     - misses model agreement
     - .ic on the ring's and dividers' state nodes too, and a probe run from the same start that
       places REF for the chosen step.
     - loop bench initial offset and its miss, every corner
     - met: the initial offset for a 70 ps step is 70.39 to 70.72 ps in the settling run and 69.94 to
       70.04 ps in the lock run at every corner (loop bench, CI run of 5d2a3c6)
   * - R16
     - No bench started the IP in its own power-up order, and a deck of that order stopped at the
       enable with "Timestep too small ... trouble with node vbg" at four corners.
     - costs verification
     - A start-up bench in the product's order at every corner, with coarse ramps joined by ``.ic``
       on every node to finely stepped edges; the stop is a NaN from one Newton trial across a
       fast edge at a long step, mended by a 20 ps longest step across edges
       (doc/failures/startup-vbg-timestep.md). A 1 us ramp with LDO_EN high left VBGF behind
       VBG through the filter, mended by a supply slew detector that holds the filter's bypass
       (doc/failures/startup-ramp-vbg-filter.md).
     - startup bench, every corner (startup_enable, startup_ramp, startup_dip)
     - met: from LDO_EN 8.5 to 13.1 ns, after the ramp with LDO_EN high 0 ns, after the dip 1.4 to
       3.4 ns, at every corner (startup bench, CI run of 6747e0a); the 100 us ramp within 1% at its end
       at ss_cold (make startup-slow on 5dda35d)
   * - R17
     - LOCK is a flip-flop of the REF domain, so when REF stops nothing clears it, and the outputs
       run at the bottom of the band with LOCK high.
     - breaks loss-of-lock detection
     - A watchdog in the DIV domain counts DIV edges while neither REF toggle has moved, clears
       LOCK through its asynchronous reset and sets REF_LOST (STATUS bit 14); the sequence
       restarts from the preset settle when REF returns (doc/control.md).
     - logic bench cases ref_loss_low, ref_loss_high and REF at 200 ppm on both sides; the
       planted fault logic-watchdog-units
     - met: LOCK low 48 ns after the last REF edge, LOCK again 2.93 us after REF returns, no
       CAL_FAIL, LOCK held 2,000 cycles at 200 ppm on both sides (logic bench on 9bf4830, and
       failures 0 in the CI run of 6747e0a)
   * - R18
     - At ss devices, 125 C and 0.665 V with R and C at their low ends the trim asked for code 47,
       the pump delivered 0.52 of it, and eleven model cases fell under 12 MHz.
     - misses row 3
     - The UP source is trimmed by a servo to a copy of the bias diode at VCTRL, DN follows
       through the replica loop, idle weights are steered into a dump diode, and the dump node
       carries 1 pF so that a lone pulse keeps its charge (doc/pump.md,
       doc/failures/pump-pulse-charge.md); the lock run starts from ``.ic`` on every node of the
       block runs, so no DC solution of the whole IP can stop it (doc/loop.md).
     - pump bench per-unit spread at every corner and at the crossing (pump_iu_spread,
       pump_iu_spread_crossing), model cases at the crossing (model_cases_crossing)
     - open: the per-unit spread is 1.57 to 2.93% at every corner and at the crossing, and the loop
       meets its rows at every corner with model agreement 3.13 to 6.09% (CI run of 6747e0a); at the
       crossing the trim stops at code 50 and the window phases lock at 21.08 to 21.82 MHz, so
       model_cases_crossing stands in signoff/pending
   * - D1
     - A signed code in a stage after lvlup needs about 40 ps of delay against 30, and binary
       strength legs move the edge as t0 n0 / (n0 + n), so range, step and delay cannot be met
       together.
     - breaks the corrector
     - An unsigned code that only shortens the high time, inside the output buffer: a pull-down
       timed by A and by OUT's own state, whose gate G is loaded by six binary PMOS varactors
       switched off by the code (cells/lvlup_dcc.sch, doc/dcc.md); strength legs beside M6 or M3
       reached 7 to 16 ps at ss_hot and switched capacitors gave a 1.42 ps step
       (doc/failures/dcc-falling-edge-legs.md, dcc-switched-capacitor-steps.md).
     - divider bench, every corner: the 64-code sweep on one buffer (dcc_step, dcc_monotonic) and
       each seed at codes 0, 32 and 63 (dcc_range)
     - met: range 22.56 to 28.65 ps against needs of 19.68 to 22.45 ps, margin 1.16 ps at
       ff_cold at the least, largest step 0.415 to 0.545 ps, monotonic at every corner (divider
       bench on the tree with the corrector, commits b476669 to 2c6f199)
   * - D2
     - With 8-fin inputs the comparator's offset is about 10 mV at the worst of 20 seeds, and
       chopping across two searches then leaves alternating decisions that never move a code in
       tracking, with a search at full scale unflagged.
     - breaks tracking
     - An offset trim on the comparator in steps of about 0.4 mV, nulled with ZERO on the
       reference; CHOP swaps the inputs and the output, so it cancels only the trim's residual
       (cells/ddet.sch, doc/dcc.md).
     - ddet bench, every corner (ddet_trim_range, ddet_threshold); logic bench cases dcc_typical
       and dcc_slow_drift (null with offsets of -4.4 and +11.8 mV, then the two chopped searches),
       dcc_slow_drift (tracking through a duty drift of 0.1% per 4 us and a comparator drift of
       0.6 mV per 4 us, re-nulled between outputs) and dcc_beyond_range (DCC_FAIL at full scale)
     - open: trim step 0.34 to 0.45 mV and margin 7.7 to 14.8 mV over a worst offset taken as
       nominal plus three sigma at every corner (ddet bench, runs listed in doc/dcc.md); the logic part is
       built and its cases pass on typed-in detector figures (`python3 tb/run.py` on commit
       7c9848b, RTL with the detector model)
   * - D3
     - Added linearly, the duty budget's systematic terms (quantisation, tracking drift, ripple at
       the sampling instant, the driver resistance of a shared mux) reach 0.70% against 0.5%.
     - misses the duty goal
     - A filter on each output ahead of the mux (tau about 90 ns), a step of at most 0.6 ps,
       searches that end on the pair of codes whose decisions differ, systematic terms added
       linearly, a project row of 1.0% with 0.5% as its goal.
     - ddet bench threshold error with ripple, leakage, mux and driver resistance, every corner;
       logic bench cases dcc_typical and dcc_slow_drift (each code within one step of its
       crossing after the 160-cycle waits and the pair-ending searches); divider bench rows
       duty_err and duty_err_goal at the codes that the logic picks, every corner
     - met on the schematic: the duty error at the calibrated codes is 0.074 to 0.153% over the five
       corners, against 1.0% and the goal of 0.5% (divider bench at 20 seeds, the codes from the
       logic on the detector model with each seed's measured duty cycles and the ddet bench's
       nominal comparator plus a drawn offset, not a transistor detector at the seed;
       `signoff sim signoff/aucqua.toml divider --corner CORNER` on 2d98ced and 1c83f99,
       doc/dcc.md, and the same figures in `.ci/run` of 88c0816); the edge-shape term is not in
       the model; the threshold is 0.010 to 0.027%
       of duty from 50% at every corner (ddet bench)
   * - D4
     - A slow, weak adjuster stage adds 0.8 ps to supply jitter and 0.8 to 1.5 ps of I-Q skew
       sigma, taking row 7 to 2.5 or 3.2 degrees.
     - costs row 7 margin
     - The adjuster acts on the falling edge only, and the rising path stays M1 (24 fins) and M5
       (12 fins), whose delay moves by at most 0.5 ps over the code; the outputs level carries
       lvlup_dcc, so the supply-jitter and random-jitter estimates and the quadrature run take its
       own figures.
     - divider bench quadrature at code 0 and at the calibrated codes (quad_cal), model bench
       supply and random jitter, every corner
     - met at code 0: row 7 is 1.567 to 2.093 degrees with I-Q skew sigma 0.88 to 1.16 ps
       (divider bench, same runs, against 1.655 to 2.187 degrees with lvlup); supply-induced jitter
       1.81 ps and random jitter 2.00 ps, an estimate, at ss_hot (model bench on 2c6f199); at
       the calibrated codes the quadrature error is 1.576 to 2.104 degrees, within 0.02 degrees of
       code 0 at each corner (divider bench, runs of D3)
   * - D5
     - A 100 us supply ramp with the transistor ring and a duty calibration of 10,000 REF cycles in
       transistors at 20 seeds and five corners do not fit in CI.
     - breaks landing
     - The short start-up cases in CI with the 100 us ramp as a make target; the duty figures come
       from short runs at a few codes, and the calibration runs through the logic on those
       figures, on the dcc module alone except for one case through ctrl.
     - each bench's CPU line in the CI log
     - open: the divider bench runs the logic's calibration of the 20 seeds in one simulation and
       one transistor run of each seed at the picked codes, now with the comparator at each seed;
       in `.ci/run` on a fresh clone of e95941e, on an otherwise idle machine, the divider bench
       took 784 to 901 CPU s a corner and the logic bench 150 s, and the whole run passed in 2845 s
       (18,001 CPU s), over the 40-minute aim (signoff/pending, ci-cpu-aim)
   * - D6
     - The detector's filters settle to OUT's mean, and lvlup_dcc rose through a 12-fin pull-up with
       a long tail and fell through 48 fins in about 20 ps, so the mean lay 0.5 to 1.5% under the
       duty at mid-rail (one buffer at ss_hot and code 36: 50.01% against 48.76%), and a detector
       that nulls the mean would leave about 51.3%.
     - misses the duty row
     - OUT is driven by an inverter whose input comes through a second inverter from a NOR of AB
       and G, so both edges come from one balanced stage whatever the code
       (doc/failures/dcc-edge-shape.md); the divider bench calibrates on each seed's mean over VDD
       from its own waveforms and prints the edge-shape term at the picked codes.
     - divider bench edge_shape row (0.15%) at every corner and 20 seeds; ddet_edge bench, the
       detector driven by lvlup_dcc at codes 0.25% above and below 50% in both CHOP states
     - met on the schematic at every corner: edge_shape 0.011 to 0.042% and duty_err 0.062 to 0.123%
       (divider bench, `signoff sim signoff/aucqua.toml divider --corner CORNER` on 5ec9851,
       doc/dcc.md); ddet_edge 0 wrong decisions at tt, ss_hot, ff_hot and ff_cold, where the old cell
       gave 2 at every corner; at ss_cold its operating point is not reached without a singular
       matrix and the row is open there (signoff/pending, doc/failures/ddet-edge-cold-operating-point.md)
   * - D7
     - The planted 403k against 400k moved the threshold by 0.205% of duty, and CHOP did not swap
       the VDD/2 divider's halves, so their mismatch was never cancelled.
     - costs the duty goal
     - CHOP also exchanges the halves through four switches of about 440 ohm (ddet_reference), so
       their mismatch cancels in the mean of the two CHOP states.
     - ddet bench case with the halves 2.13% apart (three sigma of 0.71%, an assumed matching
       coefficient), row ddet_divider_chop (mean at most 0.05%); fault ddet_divider_swap
     - met: -0.5313% and +0.5314% in the two states and a mean of 0.00003% at tt, 0.00005% at
       ss_cold; the fault (swap driven from EN) gave 0.531% (ddet bench on the schematic, doc/dcc.md)
   * - D8
     - The null kept a bit while the threshold was below zero, the CHOP-low search was never below
       the CHOP-high one, and (a+b+1)>>1 returned its result: -0.25 step mean, -1.01 step worst.
     - costs half a step
     - Each probe sums 15 votes of each CHOP state; the search ends on a pair, both codes are
       measured again with 127 votes a state, and the code whose summed count lies nearer half is
       kept (doc/control.md).
     - logic bench cases dcc_offset_sweep (24 offsets) and dcc_coarse_trim (1.0 mV trim step);
       fault dcc_pair_one_state
     - met on the RTL with the detector model: mean -0.026 and worst +0.516 step over 96 codes,
       coarse trim mean +0.024 and worst +0.441; with chopping removed on a patched copy the worst
       was 1.441 step (failures 3), and the fault gave failures 3 (`python3 tb/run.py` on bd31ccd)
   * - D9
     - With no drift, any crossing between 0.2 and 0.8 of a code flipped on every visit (40, 33, 28
       and 35 moves in 20,480 cycles).
     - adds a 244 kHz duty modulation
     - Tracking sets the trim a dead band (DCC_CONTROL bits 7:4, 2 trim steps after reset) above
       its null for up decisions and below it for down decisions.
     - logic bench cases dcc_idle_2, dcc_idle_5 and dcc_idle_8, 40 visits per output; dcc_slow_drift
     - met: no move on any output in the idle cases (12 to 39 moves with the band at 0), and the
       drift case follows 0.1% per 4 us with a worst lag of 1.63 steps (logic bench on bd31ccd)
   * - D10
     - Writing 0x8 alone loaded the enable bit as 0, so DCC_DONE never returned.
     - hangs software
     - The recalibrate bit is a strobe that clears DCC_DONE and sets the enable.
     - logic bench case that writes 0x8 after DCC_DONE
     - met: DCC_DONE returned 13,810 cycles after the write, with tracking on and with calibration
       disabled (logic bench on bd31ccd)
   * - D11
     - LOCK's asynchronous clear reached the calibration logic unsynchronised, so a code could be
       stored with mixed bits.
     - corrupts a code
     - The calibration takes LOCK through a two-flop synchroniser of its own in the REF domain.
     - logic bench REF-loss case with REF returning at six phases against LOCK's clear
     - met in the RTL: no code corrupted and DCC_DONE high only with all four codes stored (a
       zero-delay run, which cannot show metastability itself)
   * - D12
     - The divider bench drew a 4.5 mV comparator offset that the model cancelled exactly, and the
       ddet deck ran without mismatch.
     - the threshold row is nominal
     - The divider bench runs the comparator and its trim at each of its 20 seeds with mismatch
       on (benches/ddet_seeds.py) and feeds each seed's two CHOP thresholds and trim step to the
       calibration. Those runs showed a residual of 0.21 to 0.35% from the chopper switches'
       mismatch and a lost trim step at the carry into code 64; hold capacitors on the latch inputs
       after the chopper and a trim rail whose drop does not follow the code mend both
       (doc/failures/ddet-chopper-residual.md, ddet-trim-carry.md).
     - rows ddet_threshold and ddet_trim_range on the divider bench's seeds, every corner
     - met on the schematic after the repair: worst residual 0.0093 to 0.0104% of duty and trim
       margin 9.57 to 13.64 mV over the corners, offset sigma 4.18 to 4.73 mV over the 20 seeds
       (divider bench on 5ec9851, doc/dcc.md)
   * - D13
     - Tracking was off after reset, and the picked codes drift 4 to 5 steps between -40 and 125 C.
     - costs the goal
     - Tracking is on after calibration by default (DCC_CONTROL reads 0x0023 after reset).
     - logic bench dcc_calibrate with the reset values; the codes of one corner run at the other
     - tracking is on after reset; without tracking, the codes picked at ss_cold give 0.559% at
       ss_hot and those of ss_hot 0.494% at ss_cold, within the 1.0% limit and at the goal's edge
       (`make dcc-drift` studies on 5ec9851, schematic, doc/dcc.md and the datasheet)
   * - D14
     - The 12-fin rising pull-up gave an I-Q skew sigma of 1.16 ps at ss_cold against the plan's
       1.1 ps, and the rising edge moved 0.019 ps per mV of VDD.
     - costs row 7 margin
     - The rise now comes from the balanced output inverter of D6.
     - divider bench iq_skew row (1.1 ps) and quadrature; model bench supply jitter
     - met at every corner: I-Q skew sigma 0.727 to 0.954 ps, quadrature 1.561 to 1.983 degrees
       (divider bench on 5ec9851, and the same in `.ci/run` of e95941e); supply-induced jitter 0.46
       to 1.60 ps pk-pk, worst at ss_hot, against 1.81 ps with the first cell (model bench, `.ci/run`
       of e95941e)