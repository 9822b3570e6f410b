# Logic testbench

The logic testbench runs rtl/ctrl.sv under Icarus with cocotb and closes its loops around the loop
plant (model/plant.py). The duty-cycle calibration cases run the dcc module (rtl/dcc.sv) on its own
against the detector model (model/duty_detector.py), and one case runs it through ctrl. The harness in model/cosim.py drives ref_clk with the plant's REF edges,
applies the plant's DIV and CNT edges at their own times, reads the outputs 1 ps after every REF
edge and passes them back to the plant as its controls. Each case is its own simulation, built
once for each top under `build/logic/cosim/ctrl` and `build/logic/cosim/dcc` (or under
`$SIGNOFF_DIR/cosim` under signoff). The bench has no corners.

```
python3 tb/run.py            # every case
python3 tb/run.py cold_n7    # some cases, by name
```

## Parameters

The plant parameters are typed-in stand-ins shaped like the tt corner, not measured values. They are
written by tests/cases/logic/generate.py, which must be rerun after any change to it.

| File | Contents |
|---|---|
| nominal.json | 32 bands from about 2.1 to 5.5 GHz over VCTRL 0 to 0.7 V, 1.3 to 1.7 GHz/V at VPRE_MID in the bands chosen at N = 6 to 8, 6 uA pump units, the loop deck's filter |
| short.json | nominal.json with every band scaled so that band 31 at 0.7 V is 1.25% below 4.0 GHz (2·8·f_ref) |

The detector figures are typed-in stand-ins as well, written by tests/cases/logic/generate_dcc.py,
which must be rerun after any change to it. Each gives, for every output, the code-0 duty, the step
at codes 0 and 63 (linear in between) and an offset of its mean in microvolts. The duty figures
(duty0_pct, step_first_ps, step_last_ps, offset_uv) describe the mean of the filter's input over
VDD, which the divider bench fills from each seed's own waveform, not the duty at mid-rail. For the
comparator each file gives the threshold of sig minus refs at trim code 64 with CHOP low
(offset_mv) and with CHOP high (offset_chop_mv), the trim step, and 0.2 mV rms of noise a decision.
A trim above 64 raises the CHOP-low threshold and lowers the CHOP-high one by one trim step a code.
The files here give offset_chop_mv = -offset_mv, a pure offset of the comparator that chopping
cancels. The filters have a time constant of 91 ns and the reference one of 260 ns, at
VDD = 0.7 V and 2.0 GHz.

| File | Contents |
|---|---|
| dcc_typical.json | code-0 duties of 53.17 to 53.89%, steps of 0.305 to 0.49 ps, comparator offset -4.38 mV with 0.41 mV trim steps |
| dcc_slow.json | code-0 duties of 52.71 to 53.80%, steps of 0.322 to 0.545 ps, comparator offset +11.80 mV with 0.38 mV trim steps |
| dcc_beyond.json | dcc_typical.json with CKQB at 58.40% at code 0, above 50% at code 63 |
| dcc_coarse.json | dcc_typical.json with 1.0 mV trim steps and an offset of -4.45 mV, 0.45 of a trim step from the trim's grid |
| dcc_idle_2.json, dcc_idle_5.json, dcc_idle_8.json | dcc_typical.json's steps with the code-0 duties set so that every crossing lies 0.2, 0.5 or 0.8 of a step above codes 47, 43, 50 and 44 |

The ring is given from rail to rail because the first detector pulse after the loop release can
move VCTRL by 0.2 V, and the plant refuses a VCTRL more than one grid step outside its data.

The plant is a GatedPlant (model/cosim.py), whose REF can be stopped. A stopped REF edge sets no UP
in the detector, so DN is held from the next DIV edge and VCTRL falls to the rail, while DIV and CNT
keep running. The harness then holds ref_clk at its level and lets it run again from the first
edge of the old grid that changes it.

## Cases

Every run starts with rst_n low from its own time zero and releases it on the falling REF edge
after two cycles. The ratio is then written to CONTROL. LOCK and the other outputs are sampled
after every REF edge.

| Case | Run | Checks |
|---|---|---|
| cold_n6, cold_n7, cold_n8 | cold start at N = 6, 7, 8 | LOCK rises within 2,000 cycles and holds for 50 more, CAL_FAIL low, band 0 to 31, icp 8 to 63 and 10 to 50, final phase error within ±20 ps, REF_LOST clear |
| short_ring | short.json at N = 8 | CAL_FAIL rises, LOCK never rises, cp_en never high |
| off_plus_0p3, off_minus_0p3 | ring held at 2·N·f_ref·(1 ± 0.003) at N = 6 from the loop release | LOCK never rises over 1,100 held cycles |
| off_plus_3 | ring held at 2·N·f_ref·1.03 at N = 8 | as above |
| slip_plus, slip_minus | one DIV cycle inserted or swallowed 20 cycles after LOCK, at N = 7 | LOCK falls within 1 us of the slip |
| jitter | 1.5 ps rms on the DIV edges at N = 8 | LOCK never falls over 2,000 cycles after it rises |
| ratio_change | N = 6 to lock, then nsel = 2 written to CONTROL | pre_en rises and LOCK drops, nsel and the plant follow, then the cold start checks at N = 8 |
| ref_loss_low, ref_loss_high | N = 7 (REF held low) and N = 6 (REF held high): lock, REF stopped for 1 us 20 cycles later, then REF back on its old edge grid | LOCK low within 100 ns of the last rising REF edge and low for the rest of the stop, REF_LOST set during the stop, pre_en rises and LOCK rises within 5 us of the first REF edge back and holds for 20 cycles, CAL_FAIL low throughout, REF_LOST still set, then cleared by writing STATUS bit 14 |
| ref_plus_200ppm, ref_minus_200ppm | REF at 250 MHz + 200 ppm (N = 8) and − 200 ppm (N = 6), in the plant and the logic | the cold start checks, then LOCK high for 2,000 more cycles and REF_LOST clear |
| registers | N = 7 | STATUS, CODES and CONTROL match the outputs every 4 cycles up to LOCK and after the writes, every writable register reads back three values |
| reset_in_search | rst_n pulled low between REF edges for two cycles during the second band count | cp_en, LOCK and CAL_FAIL low in reset, no unknown output bit during or after reset, LOCK rises again without CAL_FAIL |
| reset_x | rst_n low from simulation time zero for four cycles, then 50 cycles | no output bit is X or Z, counted from half a REF period after time zero |
| dcc_through_ctrl | N = 7 with dcc_typical.json, the detector model answering on dcc_cmp, then nsel = 2 written to CONTROL | LOCK, then DCC_DONE within 16,000 cycles with LOCK held, each code within one step of its crossing, DCC_FAIL low, DCC_CODES_I, DCC_CODES_Q and DCC_STATUS matching the outputs; after the ratio change LOCK drops and rises again, the codes stay, DCC_DONE stays high throughout (a calibration needs it low) and ddet_en is high again for tracking |

The registers case also reads back DCC_CONTROL, DCC_MANUAL_I and DCC_MANUAL_Q.

The dcc cases drive the dcc module's REF from a clock of 250 MHz and its LOCK input by hand. After
each rising REF edge the model advances every filter by one period with the codes held through that
edge, decides with the held SEL, CHOP, ZERO and TRIM, and sets CMP 300 ps after the edge. Each case
uses the calibration's real 160-cycle waits and its windows of 15 and 127 decisions. A code is within
one step when it lies within one code of the fractional code at which its output's mean meets VDD/2.

| Case | Run | Checks |
|---|---|---|
| dcc_typical | dcc_typical.json with the reset values, LOCK high from reset, then LOCK low for 300 cycles and high for 600 | DCC_DONE within 16,000 cycles, each code within one step, the two CHOP thresholds within two trim steps of each other at the stored trim, DCC_FAIL low, ddet_en high for tracking, DCC_CODES_I, DCC_CODES_Q and DCC_STATUS matching the outputs; through the restart the codes stay, DCC_DONE stays high, ddet_en is low while LOCK is and high again after it |
| dcc_slow_drift | dcc_slow.json, then 6,000 cycles of tracking in which CKI's duty rises by 0.1% and the comparator's offset, which CHOP cancels, by 0.6 mV every 1,000 cycles | the calibration checks of dcc_typical; every code within two steps at every 50th cycle after the first 1,000, and within one step with the trim within one step of its null at the end |
| dcc_beyond_range | dcc_beyond.json | DCC_DONE, DCC_FAIL high with only CKQB's bit in the failure mask, CKQB at code 63, the other codes within one step |
| dcc_offset_sweep | dcc_typical.json with 24 offsets drawn from ±15 mV (seed 11), each cancelled by CHOP, and every crossing moved to a code drawn from 4 to 59, each run from reset | every run reaches DCC_DONE with DCC_FAIL low; over the 96 codes the mean code error within ±0.15 step and the worst within 0.6 step |
| dcc_coarse_trim | dcc_coarse.json at offsets of -4.45, +2.60 and +9.55 mV, each 0.4 to 0.45 of a trim step from the grid, crossings moved as in dcc_offset_sweep | as dcc_offset_sweep over its 12 codes |
| dcc_idle_2, dcc_idle_5, dcc_idle_8 | dcc_idle_2.json, dcc_idle_5.json and dcc_idle_8.json with the reset values, then tracking with nothing drifting until every output has had 40 visits | at most two code moves on each output, every code within one step at the end |
| dcc_recalibrate | dcc_typical.json, then 0x8 written to DCC_CONTROL after 1,000 cycles of tracking; then calibration disabled, 1,000 cycles of tracking and 0x8 again | each time DCC_DONE falls within three cycles and rises again within 16,000, DCC_CONTROL reads its earlier value with bit 0 set, and every code lies within one step |
| dcc_reset | dcc_typical.json, rst_n low between edges for two cycles 500 cycles into CKIB's search | every output at its reset value before the next edge, DCC_CONTROL back to its reset value, no unknown output bit, the null starts again within 20 cycles with the codes, DCC_DONE and DCC_FAIL at 0 |
| dcc_ref_lost | dcc_typical.json. A clean run finds the edges that store CKI's code and the last code. Each further run from reset stops REF (held high) one edge before one of them, clears LOCK 40 ns after the stop as the watchdog does, and returns REF with its first rising edge 2 ns and 0.3 ns before, at, 0.3 ns and 2 ns after the clear, or 0.96 us after it; LOCK rises again 20 cycles after the return | 20 cycles after the return every code is 0 or within one step of its crossing, DCC_DONE high only with every code stored, ddet_en low and the registers matching the outputs; after LOCK the detector is on again within 20 cycles with the codes held, and a calibration left unfinished ends with DCC_DONE and every code within one step |

The case dcc_codes is no part of the logic bench. It calibrates from LOCK on the figures it is given
and records the codes and the trim, failing unless DCC_DONE rises within 16,000 cycles with
DCC_FAIL low, and the divider bench runs it at each seed on that seed's measured duty cycles.

Lock time is the later of LOCK rising for good and the phase error (DIV edge minus REF edge)
settling within ±20 ps for good, from the release of rst_n. It is printed for information.

The writable registers are CONTROL (nsel, manual, manual band and code), TRIM_A, SEARCH_WINDOW
(16, 32 or 64 only), POWER_WAIT, SEARCH_SETTLE, PRESET_SETTLE, LOG_INDEX, DCC_CONTROL (bits 7 to 4 and 2 to 0),
DCC_MANUAL_I and DCC_MANUAL_Q.

## Output

Each case prints one line, `case NAME: pass` or `case NAME: FAIL` with the failed checks. The
figures follow.

| Figure | Meaning |
|---|---|
| failures | failed checks over every case, a case that raised counting as one |
| cal_fail_flagged | 1 when short_ring raised CAL_FAIL |
| reset_x | output bits unknown in reset_x |

The last line is the CPU time of the bench. The script exits non-zero only when the bench cannot
run (no Icarus, a missing parameter file, a build error or a simulator that stops), and then it
prints no figure.

## Faults

tests/faults/logic-lock-count.patch widens the lock detector's CNT check from ±1 to ±16 counts. A
loop held 0.3% off frequency then raises LOCK, so off_plus_0p3 and off_minus_0p3 fail.

tests/faults/dcc-pair-one-state.patch restarts the count of each output's final pair when CHOP
rises and compares the two codes' counts with half of one state's windows, so the pair is judged on
its CHOP-high windows alone and the trim's residual no longer cancels. `python3 tb/run.py` in a
worktree of commit bd31ccd with the patch applied gave failures = 3, against 0 without it:
dcc_offset_sweep's worst code error was -0.863 step (15 codes over half a step) and
dcc_coarse_trim's mean -0.476 step and worst -1.249 step.

tests/faults/logic-watchdog-units.patch writes the watchdog limits in cnt edges (48 in LOOP, 8 REF
periods at N = 6) although the counter counts DIV edges. LOCK then falls 246 ns after REF stops, so
ref_loss_low and ref_loss_high fail.
