# Duty-cycle corrector

## Duty detector (ddet)

ddet tells the logic, once per REF cycle, whether the mean voltage of one clock output is above or
below VDD/2, which is whether its duty is above or below 50%. It is a leaf schematic,
cells/ddet.sch, written by cells/draw_ddet.py (edit the script and run it again, then `make cells`).

### Design

Each of CKI, CKIB, CKQ and CKQB has its own two-pole RC filter: 73 k into 1 pF, then 100 k into
100 fF. The first capacitor is large enough to be a MOS plate to VSS, which costs a fifth of the
area of the same capacitance in metal, so the resistors stay small. The Elmore time constant is
90.3 ns nominal and 65 to 119 ns over rscale and cscale. The second pole, 10 ns, takes the 1.2 mV
of 2 GHz ripple on the first capacitor down to about 10 uV by calculation, so the phase of REF
against the outputs does not matter. The bench's ripple figure, taken between REF edges, is
larger (50 to 190 uV) because it includes the recovery from the latch's kickback. kT/C on the 100 fF node is 0.2 mV rms, which is random from decision to decision
and is averaged by the logic's vote.

The reference is a divider of two 400 k resistors from VDD, switched at both ends by 16-fin
devices (MDP on ENB, MDN on EN) so that EN low leaves no path. Its tap is the first pole of the
reference filter (200 k Thevenin into 1 pF), followed by the same 100 k and 100 fF as the clocks.
The reference takes about 1.3 us (five time constants at ss) to settle after EN rises.

A 4:1 select of 4-fin NMOS switches, decoded from SEL1, SEL0 and ZERO, puts one filtered output
on the net sig, after the filters, so that it switches settled nodes and carries no current. ZERO
deselects every output and puts the reference filter on sig instead. The reference reaches refs
through an always-on switch, and four off dummies load refs as the other outputs load sig. The
chopper (MC1 to MC4) swaps sig and refs at the comparator's inputs when CHOP is high, and a
transmission-gate select after the latch takes the complementary output, so CMP keeps its sense.

The comparator is a StrongARM latch with a 16-fin NMOS input pair (about 3.5 mV sigma of offset)
and a 24-fin tail clocked by REF AND EN. The inputs sit at 0.33 to 0.39 V. With the tail at ground
an NMOS pair has that much gate drive, where a PMOS pair under a 0.665 V supply would have only
0.28 to 0.33 V, so the NMOS pair resolves faster at ss_cold and ss_hot. Inverters buffer the
latch's outputs into a NOR set-reset latch, so the latch sees the same load whichever decision it
holds. CMP is NOR(xo, ENB), low while EN is low.

The offset trim is a second, 8-fin pair on the latch's integrating nodes. Its gates, vtrim and
vmid, come from two 11-position R-2R ladders (125 k and 62.5 k) on a rail VDDT that MH switches off
with EN. TRIM6 to TRIM0 drive positions 0 to 6 of ladder B and their complements drive ladder A,
positions 7 to 9 of both are tied to VDDT and position 10 to VSS, and the terminations go to VDDT
(A) and VSS (B). The gates therefore sit near 15/32 of VDD and part by VDD/1024 per code, and a
100 fF capacitor on each holds it through the latch's kickback (6 ns with the ladder). The trim
pair works near weak inversion, so its response is close to a sinh of the gate difference,
symmetric about code 64, with the smallest step in the middle.

With EN low the latch's clock is held low, the divider, the ladders and the reference are off,
and CMP is low.

### Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 0.7 V and ground |
| CKI, CKIB, CKQ, CKQB | input | lvlup outputs, rail to rail at 2.0 GHz, each into its own filter |
| REF | input | 250 MHz reference, the comparator decides on its rising edge |
| SEL1, SEL0 | input | output select, see below |
| CHOP | input | high swaps the comparator's inputs and its output |
| ZERO | input | high puts the reference on both comparator inputs |
| TRIM6 to TRIM0 | input | offset trim code, offset binary, 64 is no trim |
| EN | input | high enables; low leaves no static current and holds CMP low |
| CMP | output | high when the selected output's mean is above the reference (duty above 50%), updated after each REF rising edge |

Every input is at VDD levels. The equal 100 k, 100 fF filters and 4-fin switches load the four
outputs alike.

| ZERO | SEL1 | SEL0 | Compared with the reference |
|---|---|---|---|
| 0 | 0 | 0 | CKI |
| 0 | 0 | 1 | CKIB |
| 0 | 1 | 0 | CKQ |
| 0 | 1 | 1 | CKQB |
| 1 | x | x | the reference itself |

### Trim coding

The code is TRIM[6:0] read as an unsigned number. Code 64 balances the two ladders and adds no
trim. Each code above 64 raises the comparator's threshold for sig against refs by about one step
(0.41 mV at tt, 0.38 to 0.45 mV over the corners measured), and each code below lowers it. The trim sits inside the chopper, so with
CHOP high the same code moves the threshold for sig the other way, and the mean of two chopped
searches cancels what the trim leaves. The logic nulls the trim with ZERO high: CMP high means
the comparator's threshold is below zero, so the code must rise.

### Bench

The ddet bench (benches/ddet.sp) runs the schematic at each corner in one transient of 2.4 us.

For the first 780 ns each input is a PULSE of exactly 50% duty at 2.0 GHz (25 ps rise, 35 ps
fall) through 1.5 k into 20 fF, with the four phases 90 degrees apart. The 1.5 k is about twice
the mid-swing on-resistance of lvlup's 12-fin pull-down at tt (0.77 k), to cover the slow corners.
The filters start from VDD/2 and settle for 600 ns, five time constants at the slow end, with CKI
selected. CKIB, CKQ and CKQB are then selected for 60 ns each. The difference sig minus refs is
sampled 10 ps before each of the last four REF edges of each selection. The trim is at code 48
throughout, which keeps the latch far from balance.

Then every input goes to VDD/2 and CKI ramps at 40 mV/us while REF clocks the comparator, 0.16 mV
of filter voltage per decision. The ramp rises through windows at codes 48, 64 and 80 with CHOP
low, and falls through a window at code 64 with CHOP high. In each window the difference sig minus
refs is read 2 ns before CMP changes, which is the threshold at that code and CHOP state. Last,
ZERO goes high at code 48 (CMP must be high) and at code 80 (CMP must be low).

EN is low for the last 30 ns, with REF still running, for the current off. An operating point
follows with CKI at VDD/2 and the other outputs at 55.5% of VDD, for the leakage of the off
switches into the selected filter.

| Figure | Meaning |
|---|---|
| offset_mv | threshold at code 64, CHOP low |
| offset_chop_mv | threshold at code 64, CHOP high |
| trim_step_mv | (threshold at 80 - threshold at 48) / 32 |
| trim_margin_mv | 63 steps less the worst offset, taken as abs(offset_mv) + 3 x 4.5 mV |
| clock_cki_mv and the like | sig minus refs at 50% duty for each output |
| threshold_err_pct | worst over the outputs of (mean of the two chopped thresholds - clock) / VDD, plus the leakage term |
| ripple_uv | peak-to-peak of sig over 1 ns between REF edges |
| leak_uv | drop of the selected path less that of the reference path, others at 55.5% |
| zero_ok, cmp_off_low | 1 when ZERO and EN behave |
| ddet_vdd_ua, ddet_off_ua | current from VDD with REF running, and with EN low |

The mean of the two chopped thresholds does not depend on the code, because the trim moves them
by equal amounts in opposite directions, so the thresholds at code 64 stand for those at the
nulled code. ASAP7 carries no mismatch models and a deck is one sample, so the worst offset is the
nominal offset plus three times 4.5 mV: 3.5 mV of the 16-fin pair and 2.5 mV of the 8-fin trim
pair through its gain of one half, rounded up for the latch.

### Results

All figures come from the schematic with nominal devices (no mismatch), each from
`signoff sim signoff/aucqua.toml ddet --corner CORNER --out build/sims/ddet_CORNER` on branch ddet.
The tt run used commit 7a794cc and the other runs commit 9c2a230, whose deck differs only in
reading CMP with EN low at the last time point instead of 1 ns before it.

| Figure | Plan | tt | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|---|
| offset_mv, CHOP low | | -0.17 | -0.15 | -0.13 | -0.09 | not run to the end |
| offset_chop_mv, CHOP high | | 0.36 | 0.35 | 0.32 | 0.50 | |
| trim_step_mv | about 0.3 | 0.41 | 0.38 | 0.43 | 0.45 | |
| trim_margin_mv | at least 0 | 12.0 | 10.0 | 13.3 | 14.8 | |
| sig minus refs at 50%, CKI / CKIB / CKQ / CKQB (uV) | | 59 / 14 / 14 / 9 | 91 / 37 / 37 / 32 | 39 / 4 / 4 / -5 | 58 / 13 / 14 / 4 | |
| ripple_uv between REF edges | | 77 | 54 | 146 | 185 | |
| leak_uv, others at 55.5% | | -0.24 | -0.44 | -0.15 | -0.41 | |
| threshold_err_pct | at most 0.1 | 0.012 | 0.010 | 0.013 | 0.027 | |
| ddet_vdd_ua, REF running | at most 20 at tt | 17.3 | 14.1 | 22.4 | 23.1 | |
| ddet_off_ua, EN low | | 0.012 | 0.29 | 0.014 | 0.56 | |
| zero_ok, cmp_off_low | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | |

The threshold sits within 0.03% of duty of 50% at the four corners that ran, against the plan's
0.1% for the comparator's residual after trim and chopping and 0.25% for ripple, leakage, mux and
driver resistance together. The sampled ripple, the leakage of the off selects and the mux all
stay in the tens of microvolts. The edge-shape term (0.15% in the plan) is not exercised, because
a PULSE source with straight edges delivers exactly its duty. It belongs to lvlup's real edges and
is measured with the buffers in the divider bench. The samples of CKIB, CKQ and CKQB still drift
by about 10 uV within their 60 ns selections, so part of their 20 to 50 uV difference from CKI is
the settling of the select, not an error of the filters.

The current is 17.3 uA at tt. At ff_cold and ff_hot it rises to 22.4 and 23.1 uA, because the
ladders and the divider draw more through resistors 20% low on a 0.735 V supply; the row holds it
at tt, where the power budget is stated. Doubling the ladders' resistors would save about 3 uA at
the fast corners and has not been run.

At ss_cold the transient stops where the ramp crosses the comparator's threshold
(doc/failures/ddet-timestep.md), so no figure was measured there.

The planted fault tests/faults/ddet-divider-unequal.patch (403k against 400k in the divider)
gave threshold_err_pct = 0.206% at tt on a patched copy of 7a794cc, so the threshold row catches
it.

The area estimate (`python3 doc/area.py --top ddet build/cells/ddet.spice`) is 1630 um2 placed,
of which 850 um2 are the capacitors and 230 um2 the resistors.
