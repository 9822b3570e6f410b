# Control logic

The control block ctrl (rtl/ctrl.sv) brings the loop up from reset and watches it in lock. It
enables the regulator, searches the ring band, trims the pump code from the ring gain, releases the
loop and raises LOCK. After LOCK its duty-cycle calibration (rtl/dcc.sv, instance duty) sets the
adjuster code of each clock output from the duty detector's decisions and can then track them. It is
synthesisable SystemVerilog clocked by REF (ref_clk, 250 MHz) with three clock domains: ref_clk, the
DIV clock div and the count clock cnt. Every output except reg_rdata is a flip-flop in the ref_clk
domain. pre_en and cp_en change on the falling edge of ref_clk, and the other outputs on its rising
edge. The one exception is the clear of lock by the reference watchdog, which acts while REF is
stopped.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | REF, 250 MHz |
| rst_n | in | 1 | active-low reset, asserted asynchronously, released through two flip-flops in each domain |
| div | in | 1 | DIV from the divider, f_ref in lock |
| cnt | in | 1 | count clock, f_ring/2, up to about 3 GHz |
| reg_sel, reg_write | in | 1 | register strobe and write enable, sampled on the rising edge of ref_clk |
| reg_addr | in | 5 | register address, 0x00 to 0x0F for the loop, 0x10 to 0x15 for the duty-cycle calibration |
| reg_wdata | in | 16 | write data |
| reg_rdata | out | 16 | read data, combinational from reg_addr (reg_sel is not needed for a read) |
| ldo_en | out | 1 | regulator and bias enable |
| band | out | 5 | ring band, code 31 the fastest |
| icp | out | 6 | pump code, legal 8 to 63 |
| nsel | out | 2 | ratio N = 6 + nsel |
| pre_en | out | 1 | preset switches on VCTRL and C1 |
| pre_sel | out | 2 | preset level, 0 VPRE_LO, 1 VPRE_MID, 2 VPRE_HI |
| cp_en | out | 1 | pump enable, which also releases the detector from reset |
| lock | out | 1 | lock flag |
| cal_fail | out | 1 | calibration failure flag |
| dcc_cmp | in | 1 | decision of the duty detector (ddet CMP), sampled on the falling edge of ref_clk |
| ddet_en | out | 1 | duty detector enable |
| sel | out | 2 | output compared by the detector, 0 CKI, 1 CKIB, 2 CKQ, 3 CKQB |
| chop | out | 1 | detector chopping |
| zero | out | 1 | both detector inputs on the reference |
| trim | out | 7 | detector offset trim, offset binary, 64 adds no trim |
| dcc_i, dcc_ib, dcc_q, dcc_qb | out | 6 each | adjuster codes of CKI, CKIB, CKQ and CKQB |
| dcc_done | out | 1 | duty-cycle calibration done |
| dcc_fail | out | 1 | a duty-cycle search ended at full scale |

## Sequence

After reset the sequencer raises ldo_en and waits POWER_WAIT cycles. It then presets VCTRL to
VPRE_MID, searches the band, trims the pump code from counts at VPRE_LO, VPRE_MID and VPRE_HI,
returns the preset to VPRE_MID and releases the loop. The state is readable in STATUS, and the
table lists the states in the order in which they run.

| Code | State | ldo_en | pre_en | pre_sel | cp_en | Duration in REF cycles |
|---|---|---|---|---|---|---|
| 0 | OFF | 0 | 0 | 1 | 0 | 1 |
| 1 | POWER | 1 | 0 | 1 | 0 | POWER_WAIT |
| 2 | SEARCH_SETTLE | 1 | 1 | 1 | 0 | PRESET_SETTLE before the first count, SEARCH_SETTLE before the others |
| 3 | SEARCH_COUNT | 1 | 1 | 1 | 0 | W_s (SEARCH_WINDOW) |
| 4 | SEARCH_PICK | 1 | 1 | 1 | 0 | 1 |
| 5 | TRIM_LO_SETTLE | 1 | 1 | 0 | 0 | PRESET_SETTLE |
| 6 | TRIM_LO_COUNT | 1 | 1 | 0 | 0 | 64 |
| 13 | TRIM_MID_SETTLE | 1 | 1 | 1 | 0 | PRESET_SETTLE |
| 14 | TRIM_MID_COUNT | 1 | 1 | 1 | 0 | 64 |
| 7 | TRIM_HI_SETTLE | 1 | 1 | 2 | 0 | PRESET_SETTLE |
| 8 | TRIM_HI_COUNT | 1 | 1 | 2 | 0 | 64 |
| 9 | TRIM_DIVIDE | 1 | 1 | 2 | 0 | 18 |
| 10 | RELEASE_SETTLE | 1 | 1 | 1 | 0 | PRESET_SETTLE |
| 11 | LOOP | 1 | 0 | 1 | 1 | until restart, loss of REF or reset |
| 12 | FAIL | 1 | 1 | 1 | 0 | until restart, loss of REF or reset |

pre_en and cp_en follow the state half a cycle later, on the falling edge. A wait register of 0
gives one cycle. With the reset values the search takes 116 cycles, or 136 when the last bracket is
bands 0 and 1 or bands 30 and 31, because one more band is then counted.

## Band search

Every count is the number of rising cnt edges over a window of REF cycles. The search counts over
W_s cycles (16, 32 or 64) and compares the count with the target W_s·N. It starts with the brackets
low = 0 and high = 31 and, while high − low > 1, counts band (low + high)/2. A count below the
target means the ring is slow, so low moves to that band. Otherwise high moves to it. The first
probe is band 15.

When the brackets are adjacent, a bracket band that was never counted (band 0 or 31) is counted
too. The search then keeps the band whose count is nearer the target, and the lower band on a tie.
SEARCH_COUNT holds the count of the chosen band, and the search log holds every count of the
search in order (LOG_INDEX, LOG_DATA).

## Trim

The trim counts cnt over 64 cycles at VPRE_LO, VPRE_MID and VPRE_HI, in that order and each after
PRESET_SETTLE cycles, giving c_lo, c_mid and c_hi. The loop will lock where the chosen band meets
the target, which can lie up to half a band step from VPRE_MID. The count at VPRE_MID is compared
with the target 64·N to tell on which side of VPRE_MID that point lies, and the count difference Δ
is taken over that half of the preset span, doubled to the scale of the whole span:

| c_mid | Lock point | Δ |
|---|---|---|
| above 64·N + 2 | below VPRE_MID | 2·(c_mid − c_lo) |
| below 64·N − 2 | above VPRE_MID | 2·(c_hi − c_mid) |
| 64·N − 2 to 64·N + 2 | near VPRE_MID | c_hi − c_lo |

A half chord follows the slope at the lock point where the tuning curve bends inside the preset
span, as the bands do at ss_cold, while the whole chord can miss it. Within two counts of the
target the whole chord is used, because the local slope at VPRE_MID lies between the two half
chords (doc/failures/bandwidth-band-position.md). The pump code is

ICP = round(A·N/Δ) = floor((2·A·N + Δ)/(2·Δ)),

where A is TRIM_A (reset value 196, set for a pump that delivers its code, doc/failures/trim-constant-full-pump.md). A restoring divider computes it in 17 steps. The code is
written to icp only when it is legal (8 to 63), and a legal code above 50 is written as 50, the
top of the range over which the model's cases check the trim.

## Lock detection

The loop is released on a falling edge of REF, half a period after the sequencer enters LOOP, so
the first edges that the detector compares are a REF edge and the DIV edge nearest to it.

A free-running 8-bit counter on div is converted to Gray code and sampled into the ref_clk domain
on the falling edge of ref_clk, then passed through two flip-flops. In lock the DIV edges line up
with the rising edges of REF, so the sample is taken half a period away from them. A free-running
8-bit REF counter gives the difference d = REF count − DIV count (modulo 256), readable in
LOCK_DIFF. One cycle slip changes d by exactly 1.

LOCK is evaluated only while cp_en is high. A change of d clears LOCK and restarts the
qualification. Once d has held for 256 cycles, the count of cnt edges over those 256 cycles is
compared with 256·N. LOCK is asserted when it is within ±1 and cleared when it is not. The check is
repeated every 64 cycles over the last 256 cycles, from four snapshots of the count, so a loop whose
phase is still moving at the end of the first window locks 64 cycles later instead of 256. The
count of the last check is readable in LOCK_COUNT. The count check refuses a loop held 0.3% off
frequency (a difference of 4.6 counts or more at N = 6).

## Reference watchdog

LOCK and the sequencer are clocked by REF, so they cannot react when REF stops. The detector then
holds DN, VCTRL falls to its rail and the ring runs at the bottom of its band. A watchdog in the div
domain, which keeps running, notices the loss, clears LOCK and sets REF_LOST (STATUS bit 14).

REF toggles one flip-flop on its rising edge and another on its falling edge. Each toggle is
sampled by DIV through two flip-flops, and a 4-bit counter counts DIV edges for as long as neither
sample has changed. The falling-edge toggle is needed because DIV edges line up with rising REF
edges in lock. A toggle of that edge can then be sampled late and early in turn, and look still for
many cycles. When the count reaches its limit, the flag ref_lost_div is set on the next DIV edge.

| cp_en (synchronised into div) | Limit | Flag after the last REF edge | Highest DIV at which a gap of 8 REF periods raises no flag |
|---|---|---|---|
| 1, LOOP | 6 | 9 to 10 DIV periods | 281 MHz |
| 0, any other state | 15 | 18 to 19 DIV periods | 562 MHz |

One more DIV period can be added when the first sampling flip-flop resolves late. The limits are
sized so that no flag is raised while REF edges come less than 8 REF periods (32 ns) apart. In LOOP
DIV runs at f_ref and only slows once REF has stopped, because the held DN lowers VCTRL within a
few nanoseconds. Outside LOOP the fastest DIV is that of band 31 at ff_cold (6.56 GHz at the top
of its range, doc/ring.md) divided by 2·6, which is 547 MHz. LOCK must fall within 100 ns of the
last REF edge, so in LOOP 11 DIV periods must fit in 100 ns, which holds while DIV stays above
110 MHz (a ring above 2·N·110 MHz at VCTRL = 0). The logic bench measures 48 ns at N = 6 and 7
(`python3 tb/run.py` on commit 9bf4830, cases ref_loss_low and ref_loss_high, the typed-in nominal
plant of tb/README.md, model). The slow corners were not simulated.

The flag clears lock_q through its asynchronous reset, so LOCK falls without a REF edge and
without a combinational gate after the flip-flop. REF_LOST reads the flag directly while REF is
stopped. The flag stays set until the ref_clk domain has seen it through two flip-flops and
answered with an acknowledge flip-flop, which the div domain samples in turn, so a short return of
REF is never missed.

### Relock

When REF returns, the ref_clk domain sees the flag and restarts the sequence from the preset settle
before the band search, as a restart write does, in every state from SEARCH_SETTLE onwards (FAIL
included). The restart was chosen over waiting for the loop to pull in from the rail because
VCTRL is then at 0 V, the counts of a calibration cut by the loss are wrong, and a REF that comes
back after a long gap may meet a ring that has drifted with temperature. During OFF and POWER the
sequence simply continues. The acknowledge is set on the third REF edge after the return, and the
flag is cleared two DIV edges later. lock_q is already low by then, because the restart has left
LOOP, so the release of its asynchronous reset cannot set it.

REF_LOST is sticky. It is set from the flag as seen in the ref_clk domain and is cleared only by
rst_n or by a write to STATUS with bit 14 set (the other bits of STATUS are read-only and ignore
the write). In the same bench run the loop locks again 2.93 us after REF returns, at N = 6 and 7.

## Calibration failure

CAL_FAIL is raised, and the sequencer stops in FAIL, in any of these cases:

| Cause (STATUS[7:6]) | Condition |
|---|---|
| 1, search | the chosen band is 0 with a count above the target, or 31 with a count below it |
| 2, trim difference | the chosen Δ is below 16 or above 1023 (a negative Δ included) |
| 3, trim code | the rounded code, before the ceiling at 50, is outside 8 to 63 |

In FAIL, cp_en stays low, pre_en stays high with VPRE_MID, band holds the chosen band, and icp keeps
its previous value, which is 24 after reset or the code of the last successful trim. LOCK is never
evaluated, because cp_en is low. A loss and return of REF restarts the sequence from FAIL.

## Restart and manual mode

A write to CONTROL restarts the sequence when it sets the restart bit or changes nsel. The restart
clears LOCK and CAL_FAIL, drops cp_en and raises pre_en on the next falling edge, and starts again
from the preset settle before the band search. The regulator stays enabled. A restart written
during OFF or POWER is ignored, because the sequence has not reached the search yet, but the new
ratio is applied at once. An nsel value of 3 is not accepted, and the ratio stays as it was.

In manual mode (CONTROL bit 3) the search and the trim are skipped. band and icp take the manual
values (a manual icp below 8 gives 8), VCTRL is preset to VPRE_MID for PRESET_SETTLE cycles, and
the loop is released as above. The manual fields take effect at the end of POWER or at a restart.

## Duty-cycle calibration

The module dcc (rtl/dcc.sv) sets the adjuster code of each clock output from the decisions of the
duty detector ddet (doc/dcc.md). It runs in the ref_clk domain from the synchronised reset and
starts once LOCK is high, which it takes through two flip-flops of its own. Calibration
(DCC_CONTROL bit 0) and tracking (bit 1) are both enabled after reset, so the module calibrates
once after the first LOCK and then tracks, because the picked codes drift by 4 to 5 steps between
-40 and 125 C. ddet_en is high only while the module calibrates or tracks.

### Decisions

The detector decides on each rising edge of REF and its output settles a few hundred picoseconds
later, so dcc samples dcc_cmp on the falling edge, half a period clear of both edges. Every wait
below is counted from the edge on which the controls change, and the first decision of a window is
taken on the edge at the end of the wait, so no window holds a decision made while a control moved.

A probe of the calibration takes a window of decisions with CHOP low and another with CHOP high,
and adds their votes. For an output, a high decision in either state means that its duty is above
50% and the code must rise (a shorter high time), because CMP keeps its sense under CHOP. The sum
therefore compares the output with the mean of the two CHOP thresholds, which the trim does not
move. A higher trim raises the CHOP-low threshold and lowers the CHOP-high one. With ZERO high, a
high decision with CHOP low and a low decision with CHOP high both ask for a higher trim, so the
null brings the two thresholds together.

### Calibration

The calibration nulls the comparator first and then sets the four outputs in the order CKI, CKIB,
CKQ, CKQB.

1. Null. ZERO goes high and ddet_en rises. After 400 cycles, which cover the 1.3 us that the
   detector's reference takes to settle, a binary search of the 7-bit trim runs. Each probe takes
   15 decisions in each CHOP state, each window after a wait of 16 cycles, since the trim ladders
   settle in 6 ns. A probe asks for a higher trim when more than 15 of its 30 votes do.
2. Outputs. ZERO falls and sel selects the output. A binary search of its 6-bit code runs with the
   same probes, each window after a wait of 160 cycles (five time constants of the slow detector
   filter). The wait before the CHOP-high window is as long as the wait after a code change, so
   that a settling transient at the CHOP change weighs the same in both states. The adjuster under
   search carries the probe's code, and the others keep their stored codes.
3. Final pair. A search ends on a code c whose probe said rise and on c + 1, whose probe said fall.
   Both codes are measured again with 127 decisions in each CHOP state, and the code whose count of
   254 lies nearer 127 is stored. The trim keeps the one of its own pair whose count of 30 lies
   nearer 15, from the search's probes.
4. DCC_DONE rises when the fourth code is stored. With tracking enabled, tracking starts at once.

The code is decided once, from both CHOP states together, so a residual of the trim moves the two
halves of each count in opposite directions and cancels, and nothing is rounded twice. The final
pair takes longer windows than the search because counts of 15 decisions a state saturate at the
detector model's 0.2 mV rms of noise, which leaves the choice near half a step to a few votes.

A binary search keeps a bit when its probe says the code must rise, so a search whose every probe
says so ends at the top code (63, or 127 for the trim). A search whose every probe says the opposite
takes one more probe at code 0, and it too has ended at full scale when that probe has not changed.
Either raises DCC_FAIL and sets the output's bit in the failure mask (DCC_STATUS). The full-scale
code is still stored, as the nearest that the adjuster reaches, no final pair is measured, and the
calibration goes on with the next output.

| Step | REF cycles |
|---|---|
| LOCK through the synchroniser, and start | 3 |
| detector enable and the first trim probe, 400 + 15 + 16 + 15 | 446 |
| six more trim probes of 16 + 15 + 16 + 15 | 372 |
| each output, six probes of 160 + 15 + 160 + 15 and two codes of 160 + 127 + 160 + 127 | 3,248 |
| four outputs | 12,992 |
| total from LOCK to DCC_DONE | 13,813 (55.3 us) |

A search that ends at code 0 adds one probe, 350 cycles for an output and 62 for the trim. The
logic bench measures DCC_DONE 13,813 cycles after LOCK on the typed-in figures of tb/README.md.

The logic bench (RTL with the detector model, `python3 tb/run.py` on commit bd31ccd) gives the
accuracy below. A code error is the stored code less the fractional code at which the output's
mean meets VDD/2. The sweep draws 24 offsets of the comparator (fixed seed), each cancelled by
CHOP, and moves every crossing to a drawn code from 4 to 59 in each run.

| Case | Codes | Mean error (steps) | Mean magnitude (steps) | Worst (steps) | Over half a step |
|---|---|---|---|---|---|
| dcc_offset_sweep, 0.41 mV trim step, offsets -14.55 to +14.47 mV | 96 | -0.026 | 0.236 | +0.516 | 3 |
| dcc_coarse_trim, 1.0 mV trim step, offsets -4.45, +2.60 and +9.55 mV | 12 | +0.024 | 0.227 | +0.441 | 0 |
| dcc_coarse_trim with chopping removed | 12 | +0.857 | 0.857 | +1.441 | 10 |

The limits are a mean within 0.15 step and a worst within 0.6 step. The last row is a patched copy
of commit bd31ccd in which CHOP is held low (`assign chop = 1'b0;`) and the null's votes are not
inverted (the vote is inverted only in a tracking window), so both windows of every probe are
taken with CHOP low. Its trim then nulls the CHOP-low threshold alone, and the 1.0 mV step leaves
0.4 to 0.45 mV of it, 0.6 to 0.7 of an output's step. `python3 tb/run.py dcc_coarse_trim
dcc_offset_sweep` in that copy failed both limits of dcc_coarse_trim and the worst of
dcc_offset_sweep (-0.925 steps, 26 codes over half a step), failures = 3.

### Tracking

Tracking runs while DCC_CONTROL bit 1 is set, LOCK is high and no calibration is pending. A round
nulls the comparator and then visits the four outputs in turn.

The null takes 16 decisions with CHOP low and 16 with CHOP high on ZERO, each window after a wait
of 16 cycles. Of the 32 votes, 24 or more for a higher trim move the trim up one step, and 8 or
fewer move it down.

For an output the trim is set the dead band (DCC_CONTROL bits 7:4, in trim steps) above its null,
and the output gets two windows of 16 decisions, each after a wait of 16 cycles. With CHOP low the
higher trim raises the threshold, so 9 or more high decisions say that the output's mean lies more
than the dead band above it. With CHOP high the same trim lowers the threshold, so 9 or more low
decisions say that the mean lies more than the dead band below it. The code moves one step up on
the first alone, one step down on the second alone, and otherwise holds. A code within the dead
band of its crossing therefore holds still instead of moving on every visit. The reset value of 2
trim steps (about 0.8 mV) is about one code step at 2 GHz (0.1% of duty, 0.7 mV). A value of 0
removes the band.

| Step | REF cycles |
|---|---|
| null, two windows of 16 + 16 | 64 |
| output, two windows of 16 + 16 | 64 |
| round of the null and four outputs | 320 (1.28 us) |

The waits after a select change are short because the filters sit ahead of the mux, and in
tracking every filter and the reference lie within a few steps of VDD/2, so the switched node
hardly moves. A moved code has the other three outputs and the null, 256 cycles, to settle before
its next window, more than its filter's 160. One step every 1.28 us follows a drift of 0.1% of duty
(0.5 ps at 2 GHz) per 4 us with a margin of two to three. A tracked code lies within the dead band of
its crossing when nothing drifts, and lags by up to the dead band and one round's drift while its
duty drifts. Each test of a tracking window uses one CHOP state, so the null's residual (up to half
a trim step, plus the 24-vote margin) moves both edges of the band the same way.

On the same run the idle cases, with every crossing 0.2, 0.5 or 0.8 of a step above a code and 40
visits of each output, moved no code. A copy of bd31ccd with DEAD_BAND_RESET set to 0 moved the four
codes 12 to 16 times in dcc_idle_2, 32 to 39 times in dcc_idle_5 and 14 to 16 times in
dcc_idle_8 (`python3 tb/run.py dcc_idle_2 dcc_idle_5 dcc_idle_8`, failures = 3). In dcc_slow_drift CKI's duty rose by 0.6% over 24 us and its code followed from 35
to 41, the worst code lay 1.63 steps from its crossing after the first 4 us, and CKI ended 0.99
step below its crossing. That case's 0.38 mV trim step and 0.63 to 0.69 mV code
steps make the reset dead band 1.1 to 1.2 steps wide, so its end lies close to its one-step check.

### Stops, restarts and reset

The calibration or tracking stops, and ddet_en falls, when LOCK falls, when manual mode is set,
when its enable is cleared, or when a recalibration is written. Stopping writes nothing. The
adjuster under search returns to its stored code on the next edge, and the codes stored before the
stop stay. A ratio change or a restart of the sequencer drops LOCK and so stops the module, but the
codes stay, since the duty error is a fixed time. After the next LOCK a calibration that had not
finished starts again from the null, and a finished one is not repeated. Tracking resumes if it is
enabled.

When REF stops, the dcc flip-flops stop with it, and the adjuster under search holds its probe code
while REF is away. The watchdog clears LOCK asynchronously while REF is stopped, and REF can return
with its first edge close to that clear, so only the synchroniser's first flip-flop samples LOCK.
The module sees LOCK low on the second edge after REF returns, stops and returns the stored code. A
window that ends on the first edge back still stores its code, because its decisions were all
taken before the stop.

rst_n returns every register of the module to its reset value: codes 0, trim 64, DCC_DONE and
DCC_FAIL low, calibration and tracking enabled, a dead band of 2, manual mode off.

### Manual codes and recalibration

With DCC_CONTROL bit 2 set, the stored codes follow DCC_MANUAL_I and DCC_MANUAL_Q on every cycle and
neither calibration nor tracking runs. When the bit is cleared the codes keep the manual values. A
calibration then runs after LOCK if DCC_DONE is low and calibration is enabled, and tracking starts
from the manual codes if calibration is disabled and tracking is enabled.

A write of DCC_CONTROL with bit 3 set is a recalibration strobe. It clears DCC_DONE and sets the
calibration enable, and the rest of that write is ignored, so tracking, manual mode and the dead
band keep their values. Writing 0x8 alone therefore starts a new calibration, after which DCC_DONE
rises again.

## Registers

The register map is given in doc/datasheet.md (Registers). Writes take effect on the rising edge of
ref_clk when reg_sel and reg_write are both high, and the read port is combinational from reg_addr.
The watchdog adds one field to STATUS, and the duty-cycle calibration's control register has the
fields below.

| Address | Name | Bits | Field | Access | Reset value |
|---|---|---|---|---|---|
| 0x0 | STATUS | 14 | REF_LOST, set on a loss of REF and held until cleared | RO, write 1 to clear | 0 |
| 0x10 | DCC_CONTROL | 0 | calibration enable | RW | 1 |
| | | 1 | tracking enable | RW | 1 |
| | | 2 | manual codes | RW | 0 |
| | | 3 | recalibrate, clears DCC_DONE and sets bit 0, the rest of the write ignored, reads 0 | WO | 0 |
| | | 7:4 | tracking dead band in trim steps | RW | 2 |

DCC_CONTROL reads 0x0023 after reset. DCC_STATUS bits 6:0 read the stored trim, which is the
comparator's trim except in a tracking window on an output, where the trim carries the dead band
above it.

The search log, the two bracket counts of the search, the window start, c_mid, the divider's
registers and the four lock snapshots have no reset, because each is written before it is read
(LOG_DATA reads 0 beyond the number of entries). This leaves out 251 of the 582 tie cells that
the asynchronous-reset flip-flops (DFFASRHQNx1, whose SETN is tied high) would need.

## Cold start time

Cycles are counted from the first rising edge of REF after the release of rst_n. At N = 7 with the
reset values the sequencer enters LOOP on cycle 509, and cp_en rises half a cycle later.

| Step | REF cycles |
|---|---|
| reset synchroniser and OFF | 2 |
| regulator wait | 100 |
| band search, five counts | 116 |
| choice of band | 1 |
| trim, three presets and three counts | 252 |
| division | 18 |
| preset back to VPRE_MID | 20 |
| total to LOOP | 509 |

A band search that ends at either end of the range adds 20 cycles. When d holds from the release and
the phase settles within the first window, LOCK rises 256 cycles after LOOP is entered, on cycle 765
(3.06 us). Otherwise it rises at the first 64-cycle check after the phase has settled.

## Clock domains and timing

| Clock | Period to meet | Flip-flops |
|---|---|---|
| ref_clk, both edges | 4 ns | sequencer, registers, synchronisers, lock detector, REF toggles, duty-cycle calibration and its dcc_cmp sample |
| div | 4 ns | 8-bit binary counter with its Gray copy, watchdog and its synchronisers |
| cnt | 333 ps | 8-bit Johnson counter and the reset synchroniser |

The cnt clock reaches about 2.3 GHz in a normal search and nearly 3 GHz when a search at a fast
corner probes the top band, so the flow must meet a cnt period of 333 ps at its slow corner. The
routed block meets 150 ps at both corners and misses 140 ps by 10 ps at the slow one, and the SDC
sets 160 ps (doc/flow.md). The
count is kept in a Johnson code, which has only an inverter between its flip-flops and changes one
bit per edge. It is sampled into the ref_clk domain by two flip-flops, and the ref_clk domain adds
the steps between successive samples to a 12-bit count. The code wraps every 16 cnt edges, so the
count is correct while cnt stays below 16 edges per REF cycle (4 GHz).

The three clocks are asynchronous to each other. Every path from cnt into the ref_clk domain ends
at the Johnson synchroniser (cnt_sync1), and every path from div ends at the Gray sample
(div_sample). Each bus must reach its first flip-flop with less skew than one source period, so
the flow constrains them by clock with a data-path-only bound, 333 ps from cnt and 4 ns from div
(set_max_delay -ignore_clock_latency with set_false_path -hold, as OpenSTA writes it). The cnt bound
stays at 333 ps with the shorter cnt period of the SDC.

The watchdog adds single-bit crossings in both directions between ref_clk and div: the two REF
toggles, cp_en and the acknowledge into div, and the flag into ref_clk. Each ends at two flip-flops
and is held to 4 ns of data path. The flag also reaches the asynchronous reset of lock_q, where the
div to ref_clk bound applies to the recovery check, and reg_rdata[14], which is held to the 800 ps
output delay plus 4 ns. LOCK reaches the duty-cycle calibration only through a two-flop
synchroniser of its own in the ref_clk domain, because that clear can fall close to a REF edge. No path runs from ref_clk into cnt. The SDC gives dcc_cmp the input delay of the other inputs, 800 ps
after the rising edge of ref_clk, and its flip-flop captures it on the falling edge. The cnt and div counters leave reset
on the second edge of their own clock after rst_n rises, so they hold zero while the ring is
stopped.

## Synthesis

`make synth` maps ctrl with Yosys (read_slang) to the ASAP7 cells of the flow's platform, with the
library files, dont_use list, tie cells and ABC script that the flow's synthesis takes at its WC
corner (RVT, SS). The ABC mapping leaves out the multi-output full adder, which it cannot use. The
target fails on any latch or combinational loop (read_slang turns an incomplete always_comb into a
loop), on any warning in the log and on a failed Icarus compile, and prints the cell count. The log, statistics and netlist are kept in build/synth/. The source of commit 9bf4830, with the
reference watchdog and without reset on the registers listed above, gives 4258 cells and 585 um2,
37% of the area in flip-flops (331 DFFASRHQNx1 and 251 DFFHQx4). With the duty-cycle calibration
(`make synth` on commit 569556b) it gives 5335 cells and 718 um2, with 445
DFFASRHQNx1 and 251 DFFHQx4. With the final pair, the tracking dead band and the LOCK synchroniser
(`make synth` on commit bd31ccd) it gives 5578 cells and 753 um2, with 475 DFFASRHQNx1 and 251
DFFHQx4. The flow bench routes that RTL (`signoff sim signoff/aucqua.toml flow`, timing of the
routed block at the flow's slow and fast corners) with no route violation. Its worst setup slack is
12.6 ps at the slow corner (a Johnson step of the cnt group) and 94.3 ps at the fast one, its worst
hold slack 51.3 ps and 21.9 ps, and the ref_clk group, which holds the calibration, has 600 ps of
setup slack at the slow corner.
