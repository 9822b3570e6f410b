# Aucqua datasheet

Aucqua is a 1.5 to 2.0 GHz quadrature clock PLL for ASAP7 low-threshold FinFETs (`nmos_lvt`,
`pmos_lvt`). It multiplies a 250 MHz reference by 6, 7 or 8 and delivers four phases 90 degrees
apart on the 0.7 V rail, each into a 20 fF spine stub. The oscillator runs on its own 0.55 V rail,
made from the chip's bandgap voltage by a low-dropout regulator, so switching noise on the shared
0.7 V rail reaches it only through the regulator's rejection. A control block in SystemVerilog
brings the loop up from reset, calibrates the ring band and the pump current, and flags lock.

The analog part is a pre-layout design. Its figures come from the schematic netlists (transistors
with junction areas and estimated wire loads), from the loop model fed by block simulations of
those netlists at the same corner, or from the RTL, and each table says which. The control block is
synthesised with the ASAP7 cells and placed and routed by the kit's OpenROAD flow (doc/flow.md).

## Features

- outputs of 1.5, 1.75 and 2.0 GHz from a 250 MHz reference, in four phases (CKI, CKQ, CKIB, CKQB)
- quadrature error within 3 degrees at 2.0 GHz without trim
- a duty-cycle adjuster on each clock output (6-bit code, 17.7 to 21.8 ps of high time at 2.0 GHz) and a
  duty detector with a trimmed, chopped comparator, with a calibration after lock in the control
  block and an optional tracking mode
- three-stage pseudo-differential ring of 3.0 to 4.0 GHz with 32 capacitor bands
- ring rail regulator with 35 dB or more of rejection from 1 to 30 MHz at every corner
- automatic band search and pump-current trim, so the loop bandwidth stays within 12 to 25 MHz at
  every corner and ratio
- lock, calibration-failure and duty-cycle flags, and a control interface of 22 registers
- 2.59 mW from VDD in lock at the typical corner (CI run of f41936c, schematic)

## Description

| Block | Cell | Function | Page |
|---|---|---|---|
| bias | bias | beta-multiplier reference, binary-weighted pump mirrors, preset levels | doc/pump.md |
| regulator | ldo | 0.55 V ring rail VRING from VBG, with a PMOS pass device and a five-transistor amplifier | doc/regulator.md |
| ring | ring | three ring_stage cells, 3.0 to 4.0 GHz | doc/ring.md |
| divide-by-two | div2 | two cross-coupled dynamic latches, four quadrature phases | doc/divider.md |
| programmable divider | divn | TSPC divider of 6, 7 or 8 on the in-phase output | doc/divn.md |
| output buffers | outputs | level-restoring buffers from VRING to VDD, lvlup_dcc with a duty-cycle adjuster on CKI, CKIB, CKQ and CKQB, lvlup on CNT and DIV | doc/divider.md, doc/dcc.md |
| duty detector | ddet | RC filter on each clock output and on a VDD/2 divider whose halves CHOP exchanges, 4:1 mux, StrongARM comparator on REF with an offset trim and chopping | doc/dcc.md |
| detector | pfd | TSPC phase-frequency detector with reset | doc/pump.md |
| pump | cp | current-steering charge pump | doc/pump.md |
| filter | lpf | passive second-order filter with preset switches | doc/pump.md |
| control | ctrl | start-up sequencer, band search, trim, lock detector, registers | doc/control.md |

The ring, the divide-by-two and divn run from VRING. The detector, the pump and the output stages
run from VDD. The loop model is described in doc/model.md, the random jitter estimate in
doc/noise.md and the supply-induced jitter in doc/supply.md.

## Operating conditions

| Parameter | Value |
|---|---|
| supply VDD | 0.7 V +-5% (0.665 to 0.735 V) |
| temperature | -40 to 125 C |
| reference REF | 250 MHz, full-swing VDD logic, phase-noise floor of -150 dBc/Hz assumed |
| bandgap input VBG | 0.45 V, 100 nV/rtHz white noise assumed, drives gates only |
| ring rail VRING (internal) | 0.55 V from the regulator |
| output load | 20 fF spine stub on each clock output |
| process spread | resistors +-20%, capacitors +-10% |

The five corners are tt (0.7 V, 25 C), ss_hot and ss_cold (0.665 V, 125 C and -40 C, R +20%, C +10%)
and ff_hot and ff_cold (0.735 V, 125 C and -40 C, R -20%, C -10%).

## Pins

The analog macro is the subckt aucqua of spice/aucqua.spice.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.7 V rail and ground |
| VBG | input | bandgap voltage |
| REF | input | reference clock |
| LDO_EN | input | enables the bias block and the regulator |
| BAND4 to BAND0 | input | ring band, code 31 the fastest |
| ICP5 to ICP0 | input | pump current in units of 5 to 7.5 uA, codes 8 to 63 |
| NSEL1, NSEL0 | input | ratio N = 6 + NSEL, with NSEL = 3 giving 8 |
| PRE_EN | input | connects VCTRL and the filter's C1 node to VPRE |
| PRE_SEL1, PRE_SEL0 | input | VPRE level, 0 VPRE_LO (0.20 V), 1 VPRE_MID (0.325 V), 2 and 3 VPRE_HI (0.45 V) |
| CP_EN | input | enables the pump and releases the detector from reset |
| DCCI5 to DCCI0, DCCIB5 to DCCIB0, DCCQ5 to DCCQ0, DCCQB5 to DCCQB0 | input | duty-cycle adjuster code of each clock output, unsigned; code 0 gives the longest high time and each step shortens it by 0.23 to 0.55 ps (doc/dcc.md) |
| DDET_EN | input | enables the duty detector; low turns its static current off and holds DCC_CMP low |
| SEL1, SEL0 | input | output that the duty detector compares: 0 CKI, 1 CKIB, 2 CKQ, 3 CKQB |
| CHOP | input | swaps the comparator's inputs and output |
| ZERO | input | puts both comparator inputs on the VDD/2 reference, for the offset trim |
| TRIM6 to TRIM0 | input | comparator offset trim, offset binary, code 64 at zero (doc/dcc.md) |
| CKI, CKIB, CKQ, CKQB | output | quadrature clocks at f_ring / 2 |
| CNT | output | count clock for the control block, a copy of CKI |
| DIV | output | divided clock, f_REF in lock |
| VCTRL | output | control voltage, for observation only |
| DCC_CMP | output | duty detector decision on each REF rising edge, high when the selected output's duty is above 50% |

The control block ctrl (rtl/ctrl.sv) drives every control input of the macro and is the user's
interface. Its ports are listed in doc/control.md, and it connects to the macro as follows.

| ctrl port | Macro pin |
|---|---|
| ref_clk | REF |
| div | DIV |
| cnt | CNT |
| ldo_en | LDO_EN |
| band[4:0] | BAND4 to BAND0 |
| icp[5:0] | ICP5 to ICP0 |
| nsel[1:0] | NSEL1, NSEL0 |
| pre_en | PRE_EN |
| pre_sel[1:0] | PRE_SEL1, PRE_SEL0 |
| cp_en | CP_EN |
| dcc_cmp | DCC_CMP |
| ddet_en | DDET_EN |
| sel[1:0] | SEL1, SEL0 |
| chop | CHOP |
| zero | ZERO |
| trim[6:0] | TRIM6 to TRIM0 |
| dcc_i[5:0], dcc_ib[5:0], dcc_q[5:0], dcc_qb[5:0] | DCCI5 to DCCI0, DCCIB5 to DCCIB0, DCCQ5 to DCCQ0, DCCQB5 to DCCQB0 |

The user drives rst_n and the register strobe (reg_sel, reg_write, reg_addr, reg_wdata), reads
reg_rdata, and watches lock, cal_fail, dcc_done and dcc_fail.

## Modes

| nsel | Ratio N | Ring | CKI, CKIB, CKQ, CKQB | CNT | DIV in lock |
|---|---|---|---|---|---|
| 0 | 6 | 3.0 GHz | 1.5 GHz | 1.5 GHz | 250 MHz |
| 1 (reset value) | 7 | 3.5 GHz | 1.75 GHz | 1.75 GHz | 250 MHz |
| 2 | 8 | 4.0 GHz | 2.0 GHz | 2.0 GHz | 250 MHz |

The ratio is chosen by writing nsel in CONTROL (0x6), which restarts the calibration. The control
block refuses nsel = 3. In manual mode (CONTROL bit 3) the band search and the trim are skipped and
the band and pump code written in CONTROL are used. The failure causes and the manual mode are
specified in doc/control.md.

The duty-cycle calibration has three modes, set in DCC_CONTROL (0x10).

| Mode | DCC_CONTROL | Behaviour |
|---|---|---|
| calibration and tracking (reset value) | bits 0 and 1 set, bit 2 clear | after the first LOCK, one calibration of the four codes in 13,813 REF cycles (55.3 us), then DCC_DONE, then one step at most per output every 320 REF cycles while LOCK is high, outside a dead band set by bits 7:4 |
| calibration | bit 0 set, bits 1 and 2 clear | as above without tracking; the codes then stay |
| manual | bit 2 set | the codes are those of DCC_MANUAL_I and DCC_MANUAL_Q, and the detector is off |

A ratio change or a restart keeps the codes, and a calibration is repeated only when DCC_CONTROL
bit 3 is written, which also sets bit 0 and leaves the other fields as they are. The calibration and tracking are specified in doc/control.md.

## Registers

Writes take effect on the rising edge of ref_clk when reg_sel and reg_write are both high. reg_addr
has 5 bits. Counts are unsigned numbers of cnt edges. Unused bits and addresses 0x16 to 0x1F
read 0.

| Address | Name | Bits | Field | Access | Reset value |
|---|---|---|---|---|---|
| 0x0 | STATUS | 3:0 | state code | RO | 0 |
| | | 4 | lock | RO | 0 |
| | | 5 | cal_fail | RO | 0 |
| | | 7:6 | failure cause | RO | 0 |
| | | 12:8 | band | RO | 16 |
| | | 13 | cp_en | RO | 0 |
| | | 14 | REF_LOST, set when REF stops and held until cleared | RO, write 1 to clear | 0 |
| 0x1 | CODES | 5:0 | icp | RO | 24 |
| | | 10:8 | number of search log entries | RO | 0 |
| 0x2 | SEARCH_COUNT | 11:0 | count of the chosen band | RO | 0 |
| 0x3 | TRIM_LO | 11:0 | c_lo | RO | 0 |
| 0x4 | TRIM_HI | 11:0 | c_hi | RO | 0 |
| 0x5 | TRIM_DELTA | 15:0 | the chosen Δ, 14-bit two's complement extended to 16 bits | RO | 0 |
| 0x6 | CONTROL | 1:0 | nsel | RW | 1 |
| | | 2 | restart, reads 0 | WO | 0 |
| | | 3 | manual mode | RW | 0 |
| | | 8:4 | manual band | RW | 16 |
| | | 14:9 | manual icp | RW | 24 |
| 0x7 | TRIM_A | 11:0 | trim constant A | RW | 196 |
| 0x8 | SEARCH_WINDOW | 6:0 | W_s, writes other than 16, 32 and 64 are ignored | RW | 16 |
| 0x9 | POWER_WAIT | 15:0 | regulator wait in cycles | RW | 100 |
| 0xA | SEARCH_SETTLE | 15:0 | wait after a band change | RW | 4 |
| 0xB | PRESET_SETTLE | 15:0 | wait after a preset change | RW | 20 |
| 0xC | LOG_INDEX | 2:0 | search log entry shown in LOG_DATA | RW | 0 |
| 0xD | LOG_DATA | 15:11 | band of the entry | RO | 0 |
| | | 10:0 | count of the entry, held at 2047 if larger | RO | 0 |
| 0xE | LOCK_COUNT | 11:0 | count of the last 256-cycle lock check | RO | 0 |
| 0xF | LOCK_DIFF | 7:0 | d | RO | 0 |
| 0x10 | DCC_CONTROL | 0 | calibration enable | RW | 1 |
| | | 1 | tracking enable | RW | 1 |
| | | 2 | manual codes | RW | 0 |
| | | 3 | recalibrate, clears DCC_DONE and sets bit 0, the rest of the write ignored, reads 0 | WO | 0 |
| | | 7:4 | tracking dead band in trim steps | RW | 2 |
| 0x11 | DCC_MANUAL_I | 5:0 | manual code of CKI | RW | 0 |
| | | 13:8 | manual code of CKIB | RW | 0 |
| 0x12 | DCC_MANUAL_Q | 5:0 | manual code of CKQ | RW | 0 |
| | | 13:8 | manual code of CKQB | RW | 0 |
| 0x13 | DCC_CODES_I | 5:0 | stored code of CKI | RO | 0 |
| | | 13:8 | stored code of CKIB | RO | 0 |
| 0x14 | DCC_CODES_Q | 5:0 | stored code of CKQ | RO | 0 |
| | | 13:8 | stored code of CKQB | RO | 0 |
| 0x15 | DCC_STATUS | 6:0 | comparator trim | RO | 64 |
| | | 7 | DCC_DONE | RO | 0 |
| | | 8 | DCC_FAIL | RO | 0 |
| | | 13:9 | failure mask, one bit each for the trim, CKI, CKIB, CKQ and CKQB | RO | 0 |
| | | 14 | calibrating | RO | 0 |
| | | 15 | tracking | RO | 0 |

The reset value of CONTROL reads 0x3101. A search makes at most seven counts, and LOG_DATA reads 0
for an index at or beyond the number of entries. The count at VPRE_MID (c_mid) is not readable.
The stored codes differ from the adjuster's code only for the output under search, which carries
the probe's code.


## Start-up

After rst_n is released the control block raises ldo_en, waits for the regulator, presets VCTRL to
VPRE_MID, searches the band by counting CNT against REF, trims the pump code from three counts at
VPRE_LO, VPRE_MID and VPRE_HI, returns the preset to VPRE_MID and releases the loop on a falling REF
edge. LOCK is raised once the DIV count has held against REF for 256 cycles and the CNT count over
them is within one of 256·N. With the reset values at N = 7 the steps take the following times.

| Step | REF cycles | Time |
|---|---|---|
| reset synchroniser and OFF | 2 | 8 ns |
| regulator wait (POWER_WAIT) | 100 | 400 ns |
| band search, five counts | 116 | 464 ns |
| choice of band | 1 | 4 ns |
| trim, three presets and three counts | 252 | 1008 ns |
| division | 18 | 72 ns |
| preset back to VPRE_MID | 20 | 80 ns |
| loop released (LOOP) | 509 | 2.04 us |
| LOCK at the earliest | 765 | 3.06 us |

If REF stops, a watchdog clocked by DIV clears LOCK and sets REF_LOST within 9 to 10 DIV periods of
the last REF edge in LOOP, and the sequence restarts from the preset settle when REF returns
(doc/control.md). In the logic bench LOCK fell 48 ns after the last REF edge and rose again 2.93 us
after REF returned (RTL, `python3 tb/run.py` on the logic of commit 9bf4830).

The bias and regulator start in the product's order at every corner: with the supply ramped over
1 us and LDO_EN raised after it, with LDO_EN high through the ramp, and after a 1 us dip of VDD to
0.5 V. A supply slew detector in the regulator holds the bypass of its VBG filter for 12 to 23 us
after a fast supply change, so VRING does not wait on the filter (doc/startup.md,
doc/regulator.md).

A band search that ends at band 0 or 31 adds 20 cycles (80 ns). The regulator needs far less than
its wait, since VRING is within 3% of its final value 8.7 ns after EN at ss_cold when powered up from
zero with the ring running (regulator study, schematic, outside CI, doc/regulator.md).

The model bench's cold starts through the RTL lock within 2.73 to 3.06 us at every corner and
ratio, with a pump code of 21 to 26 (model with the RTL, the CI run of 10fffe6, doc/model.md). Lock
is taken there as the later of LOCK rising and the phase error staying within 20 ps. The logic of
that run trimmed from two counts with A = 182. The present trim takes 84 cycles (0.34 us) more, and
the model bench with it gave lock times of up to 3.40 us at the five corners (model with the RTL, a
clone of ce0f9fa with the change applied, outside CI, doc/failures/bandwidth-band-position.md), and
3.32 to 3.40 us in the CI run of 5d2a3c6. The loop bench's settling run, from the preset with the
logic through d_cosim, is described in doc/loop.md.

## Performance

The table below holds every row of signoff/aucqua.limits.toml and the project's own rows of
signoff/aucqua.toml. Each figure is the worst over the five corners, with the corner where it
occurs. The block between the markers is generated by doc/datasheet_table.py from a named run's
spec/values.csv. Random jitter is an estimate from the ring's impulse sensitivity and the `.noise`
of every block (doc/noise.md).

<!-- datasheet_table begin -->
Generated by doc/datasheet_table.py from the CI run of f41936c (signoff run signoff/aucqua.toml of .ci/run in a fresh clone).

| Row | Parameter | Limit | Worst | Corner | Bench | View | Status |
|---|---|---|---|---|---|---|---|
| ring_low | lowest ring frequency over all bands and the control range (row 1) | at most 3 GHz | 2.546 GHz | ff_hot | ring | schematic | met |
| ring_high | highest ring frequency over all bands and the control range (row 1) | at least 4 GHz | 4.428 GHz | ss_hot | ring | schematic | met |
| ring_overlap | worst overlap of bands adjacent in frequency, as a share of their step (row 1) | at least 20 % | 247.4 % | ss_hot | ring | schematic | met |
| lock_time | cold start to lock at each ratio, model with the RTL (row 2) | at most 5 us | 3.398 us | ss_hot | model | model with the RTL | met |
| bandwidth | open-loop unity-gain frequency after trim at each ratio, model (row 3) | 12 to 25 MHz | 14.82 MHz (range 14.82 to 19.41) | ss_cold | model | model | met |
| phase_margin | phase margin after trim at each ratio, sampled loop, model (row 3) | at least 45 deg | 60 deg | ff_cold | model | model | met |
| random_jitter | random jitter from 10 kHz to 100 MHz, estimate from ISF and noise analysis (row 4) | at most 4 ps | 2.001 ps | ss_hot | model | model | met |
| random_jitter_stretch (stretch) | random jitter, stretch (row 4) | at most 3 ps | 2.001 ps | ss_hot | model | model | met |
| ref_spur | reference spur at the ring carrier, detector and pump in transistors (row 5) | at most -35 dBc | -46.15 dBc | ff_cold | pump | schematic | met |
| supply_jitter | peak-to-peak jitter for 5 mV peak on VDD at the worst frequency from 1 to 100 MHz, model (row 6) | at most 12 ps | 1.807 ps | ss_hot | model | model | met |
| supply_jitter_stretch (stretch) | supply-induced jitter, stretch (row 6) | at most 6 ps | 1.807 ps | ss_hot | model | model | met |
| quadrature | absolute quadrature error at 2.0 GHz at the buffered outputs, worst mismatch seed (row 7) | at most 3 deg | 2.093 deg | ss_cold | divider | schematic | met |
| divider_low | lowest input frequency that the divide-by-two divides | at most 3 GHz | 0.25 GHz | tt | divider | schematic | met |
| divider_high | highest input frequency that the divide-by-two divides | at least 4 GHz | 10.31 GHz | ss_hot | divider | schematic | met |
| divider_prediction (stretch) | divide-by-two range from its time constants against its bench | at most 20 % | 45.05 % | ff_hot | model | model | not met |
| power | power from VDD in lock, closed-loop transistor run (row 8) | at most 20 mW | 2.588 mW | tt | loop | schematic | met |
| lock_typical | spread of the divided-to-reference offset over the last 20 reference cycles at tt | at most 10 ps | 0.09295 ps | tt | loop | schematic, behavioural ring and dividers | met |
| lock_corners | spread of the divided-to-reference offset over the last 20 reference cycles | at most 10 ps | 1.929 ps | ss_hot | loop | schematic, behavioural ring and dividers | met |
| lock_count | absolute difference of divided and reference edge counts over the last ten reference cycles in transistors | at most 0 | 0 | tt | loop | schematic | met |
| lock_sign | the transistor loop corrects a phase offset with the right sign (1 is yes) | at least 1 | 1 | tt | loop | schematic | met |
| model_agreement | worst difference of the phase-step response, model against transistors, share of its peak | at most 20 % | 8.244 % | ff_cold | loop | model and schematic | met |
| logic_bench | failed checks of the logic testbench around the model | at most 0 | 0 | tt | logic | RTL | met |
| logic_calibration_fault | the case where calibration cannot succeed raises CAL_FAIL (1 is yes) | at least 1 | 1 | tt | logic | RTL | met |
| logic_reset | output bits unknown after reset in Icarus | at most 0 | 0 | tt | logic | RTL | met |
| flow_route | detailed-route violations of the logic | at most 0 | 0 | tt | flow | layout flow | met |
| flow_setup_slow | worst setup slack at the slow corner with a 5% derate | at least 0 ns | 0.01082 ns | tt | flow | layout flow | met |
| flow_hold_slow | worst hold slack at the slow corner with a 5% derate | at least 0 ns | 0.05079 ns | tt | flow | layout flow | met |
| flow_setup_fast | worst setup slack at the fast corner with a 5% derate | at least 0 ns | 0.09339 ns | tt | flow | layout flow | met |
| flow_hold_fast | worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.02221 ns | tt | flow | layout flow | met |
| ddet_threshold | duty at which the detector's decision flips, less 50%, worst of the four outputs at 2.0 GHz, each the mean of the two CHOP states, plus leakage from the other outputs at 55.5% | at most 0.1 % | 0.02472 % | ff_hot | ddet | schematic | met |
| ddet_trim_range | half the comparator trim's range less the worst offset, taken as the offset at code 64 plus three times 5.5 mV of mismatch sigma | at least 0 mV | 7.732 mV | ss_cold | ddet | schematic | met |
| ddet_current | detector current from VDD with EN high and REF at 250 MHz | at most 20 uA | 17.29 uA | tt | ddet | schematic | met |
| dcc_power | power from VDD of four lvlup_dcc at code 0 less four lvlup, on 2.0 GHz quadrature 0.55 V clocks through 200 ohm into 20 fF, plus the detector with EN high and REF at 250 MHz | at most 0.3 mW | 0.1687 mW | tt | ddet | schematic | met |
| model_cases | failed model cases: every cold start locks with VCTRL within 0.20 to 0.45 V and a code within 10 to 50, across one band step of the target, and at the slow corners over the count window's phase | at most 0 | 0 | tt | model | model | met |
| model_cases_crossing | failed model cases at ss devices, 125 C and 0.665 V with R and C at their low ends | at most 0 | 6 | ss_hot cscale=0.9 rscale=0.8 | model | model | not met, pending |
| pump_iu_spread | largest difference of the pump current per unit of code between codes 8 and 63, UP or DN, over VCTRL 0.20 to 0.45 V, as a share of their mean | at most 5 % | 2.864 % | ff_hot | pump | schematic | met |
| pump_iu_spread_crossing | pump current per unit of code, codes 8 against 63, at ss devices, 125 C and 0.665 V with R and C at their low ends | at most 5 % | 2.932 % | ss_hot cscale=0.9 rscale=0.8 | pump | schematic | met |
| pump_enable_sign | with the detector held in reset and DIV's first edge before REF's, the first correction after the enable on a falling REF edge has the sign of the phase error (1 is yes) | at least 1 | 1 | tt | pump | schematic | met |
| startup_enable | from LDO_EN, after a 1 us supply ramp with LDO_EN low, until VRING and IBL stay within 1% of their steady values (the POWER wait) | at most 400 ns | 13.14 ns | ss_cold | startup | schematic | met |
| startup_ramp | from the end of a 1 us supply ramp with LDO_EN high until VRING and IBL stay within 1% of their steady values | at most 400 ns | 0 ns | tt | startup | schematic | met |
| startup_dip | from the end of a 1 us dip of VDD to 0.5 V while enabled until VRING and IBL stay within 1% of their steady values | at most 400 ns | 3.434 ns | ss_hot | startup | schematic | met |
| dcc_range | smallest high-time shift from duty-cycle code 0 to 63 over 20 mismatch seeds and the four clock outputs at 2.0 GHz, less the worst code-0 excess over 50% plus 0.5 ps for the detector's residual | at least 0 ps | 1.16 ps | ff_cold | divider | schematic | met |
| dcc_step | largest change of the high time between adjacent duty-cycle codes, one lvlup_dcc without mismatch at 2.0 GHz into 20 fF | at most 0.6 ps | 0.544 ps | ss_hot | divider | schematic | met |
| dcc_monotonic | 1 when the duty cycle never rises with the code, over all 64 codes on one buffer and at codes 0, 32 and 63 on every output at each of 20 mismatch seeds | at least 1 | 1 | tt | divider | schematic | met |
| duty_err | largest distance of the duty cycle from 50% at 2.0 GHz over the four clock outputs and 20 mismatch seeds, each seed run at the codes that the logic picks on the detector model with that seed's measured duty cycles | at most 1 % | 0.153 % | ff_cold | divider | schematic | met |
| duty_err_goal (stretch) | duty-cycle error at the calibrated codes, goal | at most 0.5 % | 0.153 % | ff_cold | divider | schematic | met |
| quad_cal | absolute quadrature error at 2.0 GHz at the buffered outputs at the calibrated codes, worst mismatch seed | at most 3 deg | 2.104 deg | ss_cold | divider | schematic | met |
<!-- datasheet_table end -->

The lock rows come from the loop bench's settling run, with the ring and dividers behavioural and
every other block in transistors, and the power, count, sign and model rows from its lock run of the
whole IP in transistors (doc/loop.md). The flow rows are from the flow bench (doc/flow.md).

The divider_low figure in the table is the 0.25 GHz floor of the range search, where the divider
still divides at every corner, so it is an upper bound on the lowest input (doc/divider.md). The
divider_prediction row is a stretch row and gates nothing.

Further figures, which no row judges:

| Parameter | Condition | Value | Run, view |
|---|---|---|---|
| pump code after trim | every corner and ratio | 21 to 26 | CI run of 10fffe6, model with the RTL |
| locked VCTRL | every corner and ratio | 0.317 to 0.363 V | CI run of 10fffe6, model with the RTL |
| random jitter | 10 kHz to 100 MHz, worst ratio at each corner | 1.59 (ff_cold) to 2.03 ps rms (ss_hot), estimate | CI run of 10fffe6, model from ISF and `.noise` |
| ring phase noise, free running | 1 MHz offset, at the lock points | -80.9 to -86.5 dBc/Hz, estimate | CI run of 10fffe6, model bench on the schematic |
| supply-induced jitter | 5 mV peak on VDD, worst of 1 to 100 MHz | 0.28 (tt) to 1.18 ps pk-pk (ss_hot, 100 MHz) | CI run of 10fffe6, model fed by block benches |
| supply rejection to VRING | 1 to 30 MHz, ring as load | 35.5 dB or more (ss_hot, 30 MHz) | CI run of 10fffe6, schematic (AC) |
| supply rejection to VRING | 100 MHz, ring as load | 21.3 dB or more (ss_hot) | CI run of 10fffe6, schematic (AC) |
| duty cycle | buffered outputs at adjuster code 0, 20 mismatch seeds | 51.9 to 53.1% | divider bench at every corner on 5ec9851, schematic (doc/dcc.md) |
| duty cycle after calibration | buffered outputs at the calibrated codes, 20 mismatch seeds | 49.88 to 50.08% (duty error at most 0.123%) | divider bench at every corner on 5ec9851, schematic (doc/dcc.md) |
| duty-cycle drift, tracking off | codes calibrated at ss_cold run at ss_hot, and the reverse, 20 mismatch seeds | 0.559% (cold codes at ss_hot) and 0.494% (hot codes at ss_cold) from 50%, against 0.077 and 0.062% at each corner's own codes | divider bench and the dcc-drift studies on 5ec9851, schematic (doc/dcc.md) |
| power from VDD | in lock, every corner, N = 7 | 2.03 (ss_cold) to 3.73 mW (ff_hot), 0.21 to 0.57 mW in the pass device | CI run of 86f1ea1, loop bench (lock run), schematic |
| VRING | in lock, every corner | 0.552 to 0.554 V | CI run of 5d2a3c6, loop bench (lock run), schematic |

The figures of the closed loop with the control logic through d_cosim are from the loop bench;
see doc/loop.md.

## Area

The area is an estimate from the schematic netlists, printed by `python3 doc/area.py` (working tree
of 2026-12-21 at ce0f9fa). It walks the hierarchy from aucqua, counts every instance, and sizes
each device from its fins and gates and each passive from an assumed density. No block is drawn.

| Block | Cell | Devices | Fins | Capacitance | Resistance | Placed area |
|---|---|---|---|---|---|---|
| xbias | bias | 110 | 1039 | 0.25 pF | 316.5 kohm | 215 um2 |
| xldo | ldo | 13 | 2110 | 50.13 pF | 4810 kohm | 7890 um2 |
| xring | ring | 88 | 3370 | 0.40 pF | 0.6 kohm | 312 um2 |
| xdiv2 | div2 | 14 | 140 | | | 0.8 um2 |
| xdivn | divn | 72 | 131 | | | 1.8 um2 |
| xout | outputs | 62 | 904 | | | 4.6 um2 |
| xpfd | pfd | 44 | 105 | | | 1.2 um2 |
| xcp | cp | 54 | 906 | 0.44 pF | | 337 um2 |
| xlpf | lpf | 2 | 224 | 7.98 pF | 5.9 kohm | 1426 um2 |
| analog total | | 459 | 8929 | 59.19 pF | 5133 kohm | 10189 um2 |
| control logic | ctrl | | | | | from the flow bench; see doc/flow.md |

The capacitors dominate. The regulator's 50 pF on VRING takes 5000 um2 drawn and 7500 um2 placed,
74% of the analog total, and the filter's C1 (7.6 pF) and C2 (380 fF) take 950 um2 drawn and
1425 um2 placed, another 14%. Every transistor together takes 31 um2 drawn. The regulator's VBG
filter resistor (4.7 Mohm) is the largest resistor, at 188 um2 drawn. Synthesis alone maps ctrl to
4418 cells of 604 um2 (doc/control.md), and its placed and routed area is from the flow bench; see
doc/flow.md.

| Assumption | Value | Basis |
|---|---|---|
| fin pitch | 27 nm | FIN.S.1, Section 3.3 of the ASAP7 design rule manual |
| contacted gate pitch | 54 nm | GATE.S.1, Section 3.4 |
| gate length | 20 nm, longer devices drawn as gates in series | GATE.W.1, Section 3.4 |
| fins in one finger | at most 8 | assumed |
| row height | fins in a finger plus 4 fin pitches | ACTIVE.FIN.EX.1 and ACTIVE.S.1 (Section 3.5), gate contact and strap |
| row width | gates plus one gate pitch for the diffusion break | SDT rules, Section 3.8 |
| MOS capacitor | 10 fF/um2, for capacitors of 1 pF or more to VSS, VDD or VRING | assumed |
| MOM capacitor | 2 fF/um2, for every other capacitor | assumed |
| resistor | 500 ohm/square, 0.1 um wide on a 0.2 um pitch | assumed |
| placement overhead | 1.5 times the drawn area of every block | assumed |
| wire-load capacitors (cwire) | no area | they stand for wiring |

The kit has no capacitor or resistor devices, so the densities are assumptions and not kit data.

## Plots

| Plot | Content | Run | View |
|---|---|---|---|
| doc/plots/ring_tuning.png | the 32 bands against VCTRL at every corner | ring bench of the `signoff run` of commit 2820815 | schematic |
| doc/plots/lock_transient_tt.png | the settling run from the preset, with PRE_EN and CP_EN from the logic, and the lock run's ten cycles with the model's response to the same step | loop bench at tt of the CI run of 5d2a3c6 | schematic with behavioural ring and dividers (settling), schematic and model (lock) |
| doc/plots/cold_start.png | cold start at N = 7 through the control logic, with VCTRL, the ring frequency, the codes and the flags | model bench at tt of the tree of ce0f9fa for the parameters, the present logic | model with the RTL |
| doc/plots/phase_noise_tt.png | output phase noise by source at the worst ratio at tt | model bench at tt of the CI run of 10fffe6 | model, estimate |
| doc/plots/regulator_rejection.png | rejection from VDD to VRING at every corner, ring as load | model bench of the CI run of 28129a0 | schematic (AC) |
| doc/plots/logic_layout.png | routed control logic | flow bench, `make flow` on the tree of eede3aa (doc/flow.md) | layout |

The ring plot comes from a run of an earlier commit, whose ring cells are the same as those of the
present tree. `make tuning-plot`, `make noise-plot`, `make rejection-plot`, `make coldstart-plot` and
`make layout-plot` redraw each from the runs of `make test`.

## Open items

These items stand in signoff/pending.

| Item | State |
|---|---|
| aucqua:spec:model_cases_crossing | at ss devices, 125 C and R and C at their low ends the pump delivers its code, but the trim stops at the code ceiling of 50 and the window phases lock at 21.08 to 21.82 MHz, above that sweep's 20 MHz; the bench also stopped on a singular-matrix warning in its supply rejection there (doc/failures/crossing-bandwidth-low-r.md, doc/failures/crossing-supply-rejection-singular.md) |
| crossing-ff-cold-high-rc | at ff devices, -40 C and R and C at their high ends the trim asks for code 9, under the model cases' window of 10 to 50 (doc/failures/crossing-fast-cold-high-rc-trim-code.md) |
| ci-cpu-aim | the spec check of `.ci/run` on a fresh clone of 6747e0a took 2852 s on a machine that was shared for part of the run, over the aims of 30 and 40 minutes (doc/failures/ci-cpu-aim.md) |

The stretch row divider_prediction is missed at tt, ff_hot and ff_cold. No release is made while an item above stands.
