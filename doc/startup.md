# Start-up

The IP powers up in the order of its logic. The supply ramps over 1 to 100 us with the logic in
reset, and LDO_EN stays low until the sequencer leaves OFF. While LDO_EN is low the bias holds its
beta multiplier off (MOFF1, MOFF2) and the regulator holds its pass gate at VDD (M8), so VRING stays
near zero, and the switches M10 and M11 keep the filtered reference VBGF on VBG. The regulator's
slew detector keeps the switches closed after LDO_EN too, until the supply has been still for some
microseconds (doc/regulator.md). When LDO_EN rises the beta multiplier starts through its start-up
branch and kick (doc/failures/bias-slow-start.md), IBL reaches the regulator's tail, and the
regulator charges VRING to 0.55 V. VRING and IBL must settle within the POWER wait of 100 REF cycles
(400 ns) at every corner. Two further cases are held to the same time: a supply ramp with LDO_EN
already high, and a dip of VDD to 0.5 V for 1 us while enabled.

## Testbench

The start-up bench is the plain ngspice deck benches/startup.sp, run by signoff as the `startup`
bench. It is written by benches/startup_deck.py (`make startup-deck`), because each join between
a coarse and a fine stage carries every net of the fixture by `.ic`, and the deck must list them.
tests/test_startup_deck.py fails when the committed deck no longer matches the netlists.

| Part | Setting |
|---|---|
| bias | ICP 24, PRE_SEL at VPRE_MID, EN on LDO_EN, pump mirror gates loaded by 5 fF each |
| ldo | EN on LDO_EN, IBL from the bias through a 0 V source (Vibl) that measures it |
| VBG | ideal source through 2 kohm |
| LDO_EN | ideal source through 500 ohm, 50 ps edge |
| load on VRING | ring and divide-by-two as their measured current against VRING |

The ring in transistors would cost too much here. A hand deck of bias, ldo, filter and ring at a
3 ps longest step took 546 s of CPU for 300 ns at tt (working tree of d9c410a), about half an
hour for each microsecond. So
the deck first runs the ring and the divide-by-two (spice/ring.spice, spice/div2.spice, each phase
loaded by 1.5 fF) at the corner, with VCTRL on the bias's VPRE_MID, on a rail that falls from 0.6
to 0.2 V in steps of 50 mV held for 4 ns. The mean current over the last 3 ns of each step becomes
a table of current against VRING, which a behavioural source draws from VRING in every later
stage. Below 0.2 V the ring stops, and the table falls linearly to zero.

Each case runs in stages of its own. A quiet stretch runs at a longest step of 2 ns, and every edge
and the settling after it at 20 ps, because longer steps across an edge stop ngspice
(doc/failures/startup-vbg-timestep.md). The stage with the LDO_EN edge runs at 10 ps, because 20 ps
stopped there at ff_cold (doc/failures/startup-enable-step-ff-cold.md). The fine stage ends 80 ns
after the case's reference, six times the longest settling at any corner (13.1 ns), and a tail
stage with the supplies held runs the rest of the window at 2 ns. A fine stage starts from the
state at the end of the coarse stage before it, and the tail from the state at the end of the fine
stage, each by `.ic` on every net of the fixture.

| Case | Coarse stage (2 ns) | Fine stage (20 ps) | Tail (2 ns) | Time measured from |
|---|---|---|---|---|
| a, EN after the ramp | VDD and VBG ramp from zero over 1 us, LDO_EN low, run to 1.05 us | LDO_EN rises at 20 ns, at 10 ps, run to 100 ns | 370 ns | the start of the LDO_EN edge |
| b, ramp with EN high | VDD, VBG and LDO_EN ramp from zero over 1 us | supplies held, run to 80 ns | 370 ns | the end of the ramp |
| c, dip while enabled | from the operating point, VDD and LDO_EN fall to 0.5 V over 10 ns at 20 ns, run to 1.02 us | VDD rises back over 10 ns at 10 ns, run to 100 ns | 370 ns | the end of the rise |

VRING is held to its value at the operating point with LDO_EN high and VDD at the corner's value,
which is the start of case c. IBL is read as 0.1 V a microampere through a 1 ns low-pass, because
the current that ngspice reports through Vibl jumps at single time points
(doc/failures/startup-ibl-current-ff-cold.md), and is held to the mean of the tail's last 20 ns. A
case's time runs from its reference until VRING and IBL last leave 1% of these values, in the tail
or, where they stay within 1% through the whole tail, in the fine stage. A waveform still outside
the band at the end of the window reads the whole window, 450 ns. The bench prints the time
(`a_time_ns`, `b_time_ns`, `c_time_ns`), the final VRING of each case (`a_vring`, `b_vring`,
`c_vring`), the ring's current at 0.55 V (`ring_ma`), the highest VRING during the ramp of case a
(`a_vring_before`) and the lowest during the dip (`c_vring_dip`). ngspice's `rusage` prints the
analysis time of the ring's run and of each case's tail, and the deck's total, in the log.

| Row | Figure | Limit |
|---|---|---|
| startup_enable | startup.a_time_ns | at most 400 ns |
| startup_ramp | startup.b_time_ns | at most 400 ns |
| startup_dip | startup.c_time_ns | at most 400 ns |

## Results

The table comes from `signoff sim signoff/aucqua.toml startup --corner NAME` on the schematic
(build/cells) at commit 6062209, one corner at a time. Deck time is ngspice's total elapsed time
for the whole deck, on a machine that ran other simulations on other cores.

| Corner | a (ns) | b (ns) | c (ns) | VRING a (V) | VRING b (V) | VRING c (V) | Ring at 0.55 V (mA) | Lowest VRING in the dip (V) | Deck time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11.8 | 0 | 1.7 | 0.5514 | 0.5514 | 0.5518 | 2.29 | 0.484 | 302 |
| ss_hot | 11.7 | 0 | 3.4 | 0.5530 | 0.5530 | 0.5535 | 1.87 | 0.480 | 353 |
| ss_cold | 13.1 | 0 | 1.6 | 0.5510 | 0.5510 | 0.5514 | 1.83 | 0.487 | 286 |
| ff_hot | 8.9 | 0 | 1.8 | 0.5525 | 0.5525 | 0.5529 | 3.07 | 0.479 | 281 |
| ff_cold | 8.5 | 0 | 1.3 | 0.5508 | 0.5508 | 0.5512 | 2.97 | 0.486 | 298 |

The deck times in the table are those of the deck whose fine stages ran through the whole window.
With the tail, `signoff sim signoff/aucqua.toml startup --corner NAME` at commit 2710549 took 135 s
of deck time at tt and at ss_hot, on a machine that ran other simulations, against 284 s at tt for
the deck of commit 4d68360 on the same machine. Every figure of the table was the same at both
corners (doc/failures/ci-cpu-aim.md, attempt 13). The other three corners were not run with the
tail.

Every case meets the POWER wait at every corner with a wide margin. VRING stays below 39 mV during
the ramp with LDO_EN low (38 mV at ff_hot, from the pass device's leakage at 125 C). In case b the
bypass of the VBG filter stays closed through the ramp and the whole window, so VBGF follows VBG
and VRING is within 1% when the ramp ends. In case c VRING follows the 0.5 V supply down to 0.48 V
and is back within 1% by the end of the supply's rise.

With the earlier cell, whose bypass opened when LDO_EN rose, case b read the whole window at every
corner, and VRING needed 1.77 us after the ramp at tt (doc/failures/startup-ramp-vbg-filter.md).

### 10 us ramp

A copy of the run deck with case b's ramp of VDD, VBG and LDO_EN stretched to 10 us (coarse at
2 ns, then the same fine stage) was run at tt and ss_cold on the cells of commit 06b82a6. Both gave
b_time_ns 0, with VRING at 0.5514 V (tt) and 0.5510 V (ss_cold) at the end of the window. SLEW was
at 0.551 and 0.553 V when the ramp ended, and at ss_cold VBGF lay 4.2 uV below VBG. This ramp is
not a row.

## 100 us ramp

The same fixture runs a 100 us ramp of VDD, VBG and LDO_EN together, coarsely at a 2 ns longest
step, and is then joined to 80 ns at 20 ps and the 370 ns tail at 2 ns with the supplies held
(benches/startup_slow.sp, also written by benches/startup_deck.py). At this ramp rate VBGF trails
VBG by the ramp rate times R3·C4, about 2 mV, so the filter's bypass is not needed. The slew
detector holds SLEW near VDD·R4·C5 over the ramp time, about 0.17 V at ss_cold, which is below its
trip point, so the bypass opens during the ramp.

| Corner | Cells | Time after the ramp (ns) | VRING at the end (V) | Deck time (s) |
|---|---|---|---|---|
| ss_cold | with the slew detector and the tail, commit 2710549 | 0 | 0.5492 | 171 |
| ss_cold | with the slew detector, commit 5dda35d | 0 | 0.5492 | 212 |
| ss_cold | before the detector, commit f1bd766 | 0 | 0.5492 | 268 |
| ff_hot | before the detector, commit f1bd766 | 0 | 0.5519 | 245 |

Each row is `signoff sim benches/studies.toml startup_slow --corner NAME` (`make startup-slow`), on
the schematic. VRING and IBL were within 1% when the ramp ended, and the 100 us ramp ran at the
2 ns step without a stop. The ff_hot run was not repeated with the detector. The rows but the first
were run with the fine stage through the whole window, before the tail.

## Running

`make startup STARTUP_CORNER=NAME` runs the bench at one corner, and `make startup-slow` runs the
100 us ramp at ss_cold and ff_hot (STARTUP_SLOW_CORNERS) outside CI, from benches/studies.toml.
After a net of bias or ldo is added or renamed, `make startup-deck` writes both decks again.
