# Duty-cycle corrector

Each of the four clock outputs (CKI, CKIB, CKQ, CKQB) leaves its own adjuster, lvlup_dcc, whose
6-bit code shortens the output's high time, and one detector, ddet, compares the duty of a selected
output with 50% once per REF cycle. After LOCK the control logic (rtl/dcc.sv inside ctrl) nulls the
detector's comparator and sets each code from the detector's decisions, and it can then track the
codes. The divider bench measures the duty error and the quadrature error at the codes that the
logic picks, at 20 mismatch seeds and every corner (Duty error after calibration, below).

## Adjuster (lvlup_dcc)

lvlup_dcc is the level-restoring buffer of the four clock outputs (CKI, CKIB, CKQ, CKQB) with a
6-bit code that shortens the high time of OUT. CNT and DIV keep the plain lvlup. The input switch
(M1 to M4) is lvlup's, so IN and INB carry exactly lvlup's load and div2 stays balanced.

OUT is a NOR of AB and G, buffered by two inverters. When IN rises, AB falls, the NOR's node Y rises
through M5 and M36 (G is low then), X falls and OUT rises through M39. When IN falls, A falls and
G, a NOR of A and OBD, rises through M7 and M9 while OUT is still high. G opens the pull-up at M36
and pulls Y down through M11, X rises and OUT falls through M40. AB rises at about the same time,
but it only turns M5 off and the 1-fin M6 on, so the fall is set by G at every code and nothing
fights it. OBD is OUT through three inverters, so it is still low when A falls and still high
through the next rising edge. G therefore stays low then, and M10 empties its varactors well
before the next rise.

Both edges of OUT come from the same inverter with a sharp input, whatever the code. The mean of
OUT over VDD, which the detector's filter settles to, then equals OUT's duty at mid-rail within
0.05% at every corner, code and seed run (Edge shape, below).

The code sets how fast G rises. Six PMOS varactors of binary weight (2 to 64 fins at l=200n) have
their gate on G and their source and drain on the inverted code bit. A bit at 0 holds its varactor's
source and drain at VDD, so its channel is on while G is low and loads G's rise. A bit at 1 holds
them at VSS, and the channel stays off. Code 0 gives the slowest G and the longest high time, code
63 the shortest. No node of the trim floats, so each weight is its own fins and the steps follow the
binary weights without a decoder. The inverter pull-ups scale with the weight (1 to 32 fins), so
every varactor charges through the same resistance per fin.

### Ports

| Port | Direction | Function |
|---|---|---|
| VRING | supply | ring rail, not used inside the cell |
| VDD | supply | 0.7 V rail |
| VSS | supply | ground |
| IN, INB | input | complementary clock on the ring rail (0.55 V) |
| D5 to D0 | input | duty-cycle code at VDD levels, D5 the MSB; a larger code shortens the high time |
| OUT | output | clock at VDD levels, in phase with IN |

In spice/outputs.spice the codes arrive on the outputs subcircuit's ports DCCI5 to DCCI0, DCCIB5 to
DCCIB0, DCCQ5 to DCCQ0 and DCCQB5 to DCCQB0, after CNT and DIV. Every bench ties them to VSS through
`ngspice.code_nets()` except the divider bench's adjuster runs.

### Devices

| Device | Type | Fins | Reason |
|---|---|---|---|
| M1, M2 | NMOS input pair | 24 | as lvlup, so the load on IN and INB is unchanged |
| M3, M4 | PMOS cross-coupled loads | 6 | as lvlup; restore 0.55 V to VDD at every corner |
| M5 | PMOS on AB, NOR pull-up | 16 | rising path, a strong stage so that its mismatch adds little to the I-Q skew |
| M36 | PMOS on G, in series with M5 | 16 | opens the pull-up while G is high, so the trimmed fall meets no fight |
| M6 | NMOS on AB, NOR pull-down | 1 | only holds Y low after G has fallen; too weak to take the fall from G at code 0 |
| M11 | NMOS on G, NOR pull-down | 20 | pulls Y down as soon as G rises; small next to the varactors on G |
| M37, M38 | first inverter, Y to X | 36, 8 | the strong pull-up passes the trimmed fall quickly, and the 8-fin pull-down delays the rise so that code 63 reaches under 50% at ff_cold |
| M39, M40 | output inverter, X to OUT | 36, 28 | both edges of OUT; the ratio sets the mean of OUT over VDD within 0.04% of its duty at mid-rail on one buffer |
| M7 | PMOS, G pull-up on A | 32 | fast G rise as A falls |
| M8 | NMOS, G pull-down on A | 4 | holds G low while A is high |
| M9 | PMOS on OBD, in series with M7 | 64 | already on when A falls, so it adds little to the G rise; off through the rising edge |
| M10 | NMOS on OBD | 8 | empties the varactors after the fall, so G is low before the next rise at code 0 |
| M12 to M17 | three inverters, OUT to OBD | 2, 2, 8 | a delay of three gates; the last drives M9 and M10 quickly |
| M18 to M29 | code inverters, PMOS and NMOS | 32/4, 16/2, 8/1, 4/1, 2/1, 1/1 | hold the varactors' source and drain; pull-up in proportion to the weight |
| M30 to M35 | PMOS varactors on G, l=200n | 64, 32, 16, 8, 4, 2 | binary weights; 2 fins per code step sets the step below 0.6 ps at every corner |

A carries the gates of M3, M7 and M8 (42 fins) and AB those of M4, M5 and M6 (23 fins). The two
sides need not match, since the fall starts from A and the rise from AB.

### Choice of trim

Legs in parallel with M6 gated by AB, or with the restoring load M3 gated by A, were tried first on
one buffer at ss_hot. With 12 fins fully on they shortened the high time by 7.2 and 16.2 ps, against
about 28 ps needed, and the M3 legs moved the rising edge by 4 ps. Both wait for AB, which rises
through M3 alone and stalls while OUT falls, and legs on M3 fight M1 on the next rising edge. A
pull-down timed by A and by OUT's own state reaches the range without touching the rising edge
(doc/failures/dcc-falling-edge-legs.md). Switched capacitors on G, each on its own node, gave uneven
steps (1.42 ps at 31 to 32), because the parts of each node that do not scale with the weight are as
large as an LSB (doc/failures/dcc-switched-capacitor-steps.md). The varactors have no such node.

The delay of G grows with its load a little less than linearly, so the step shrinks from code 63
towards code 0, by a ratio of about 1.3 at ss_hot. The weights themselves are exact
multiples, so every code step has the same sign.

### Edge shape

The detector's RC filter settles to the mean of OUT over VDD, so the calibration nulls that mean.
It equals OUT's duty at mid-rail only when the rising and falling edges have the same shape. In the
first lvlup_dcc, OUT rose through a 12-fin pull-up with a long approach to VDD and fell through a
48-fin pull-down, and its mean lay 0.5 to 1.5% under its duty, moving with the code
(doc/failures/dcc-edge-shape.md). OUT now leaves one inverter whose input is a sharp edge at every
code, and the ratio of M39 to M40 balances the two edges over the corners. The budget carries this
term as 0.15% (row edge_shape, judged by the divider bench at the calibrated codes).

One buffer without mismatch on the drive of the code sweep below, codes 0, 1, 8, 16, 31, 32, 48, 62
and 63, each mean taken over whole cycles (hand decks on the netlist of commit 3a5b6ad, outside
signoff, schematic):

| Corner | Code 0, duty / mean (%) | Code 32 | Code 63 | Mean less duty, nine codes (%) | Rise delay (ps) | VDD at codes 0 and 63 (uA) |
|---|---|---|---|---|---|---|
| tt | 52.42 / 52.42 | 50.46 / 50.46 | 48.49 / 48.49 | -0.000 to +0.001 | 36.7 to 37.0 | 132.8, 90.3 |
| ss_hot | 52.12 / 52.08 | 50.01 / 49.98 | 47.75 / 47.73 | -0.031 to -0.028 | 46.8 to 47.2 | 115.7, 83.2 |
| ss_cold | 52.55 / 52.54 | 50.45 / 50.43 | 48.33 / 48.31 | -0.013 to -0.012 | 42.0 to 42.4 | 108.3, 79.8 |
| ff_hot | 52.10 / 52.12 | 50.37 / 50.39 | 48.56 / 48.59 | +0.019 to +0.025 | 32.5 to 32.7 | 172.7, 107.1 |
| ff_cold | 52.50 / 52.52 | 50.66 / 50.67 | 48.90 / 48.91 | +0.012 to +0.015 | 30.0 to 30.3 | 162.9, 102.0 |

With mismatch on, the divider bench prints the same difference at codes 0, 32 and 63 and at the
calibrated codes (below).

### Rising edge and restoring

The rising path is M1 (24 fins), M5 and M36 (16 each), M38 (8) and M39 (36). OUT rises 37 ps after
IN crosses mid-rail at tt (lvlup: 23 ps) and 47 ps at ss_hot (28 ps), and the delay moves by at most
0.5 ps from code 0 to 63 at any corner. The first lvlup_dcc rose in 30 and 40 ps, but its slow last
edge moved more with mismatch: the I-Q skew sigma of the divider bench's quadrature run fell from
1.16 to 0.95 ps at ss_cold and from 1.02 to 0.81 ps at ss_hot with the new stage (Divider bench,
below). OUT leaves a CMOS inverter, so it swings rail to rail. The full-swing check at VDD of 0.665
and 0.735 V made on the first lvlup_dcc has not been repeated.

### Budget and measured figures

The plan asks for a range of at least each corner's need (the worst code-0 excess over 50% at 2 GHz
over 20 seeds and four outputs, plus 0.5 ps), a step of at most 0.6 ps at every corner, a duty cycle
that never rises with the code, and at most 0.3 mW from VDD at tt for four lvlup_dcc at code 0 less
four lvlup, plus the detector (row dcc_power, ddet bench). The margin of the range depends mostly on
how far under 50% code 63 reaches, since a lower code-0 duty lowers the need and the range alike.

The divider bench's code sweep (one buffer without mismatch, 2.0 GHz differential pulse with 25 ps
edges through 200 ohm, 20 fF, all 64 codes), from the divider runs below:

| Corner | Duty at code 0 (%) | Duty at code 63 (%) | Range (ps) | Largest step (ps) | Smallest step (ps) | VDD at code 63 (uA) | lvlup (uA) |
|---|---|---|---|---|---|---|---|
| tt | 52.42 | 48.49 | 19.64 | 0.342 | 0.260 | 90.3 | 52.3 |
| ss_hot | 52.12 | 47.76 | 21.79 | 0.380 | 0.290 | 83.2 | 47.8 |
| ss_cold | 52.55 | 48.33 | 21.11 | 0.373 | 0.295 | 79.8 | 47.2 |
| ff_cold | 52.50 | 48.91 | 17.97 | 0.321 | 0.210 | 102.0 | 58.9 |

Every step is positive at every corner run. The range is 18 to 22 ps, against 23 to 29 ps with the
first lvlup_dcc, because G no longer carries M11's 48 fins and M7 and M9 drive it harder, so the
varactors are charged faster. Code 63 still reaches under 49% at every corner. The lvlup column is
the bench's lvlup_vdd_ua on the same drive. At code 0 every varactor switches with G, and on the
hand deck at tt the buffer draws 133 uA against lvlup's 52 uA. Four of them then add 0.225 mW, and
with the detector's 0.012 mW the dcc_power figure comes to about 0.24 mW against 0.3 mW by that
estimate. The ddet bench at tt gave dcc_power = 0.237 mW
(`signoff sim signoff/aucqua.toml ddet --corner tt --out build/sims/ddet_tt` on commit 500eb91,
schematic), so the row is met. The other corners of the ddet bench were not run with this cell.

The divider bench, `signoff sim signoff/aucqua.toml divider --corner CORNER --out
build/sims/divider_CORNER`, schematic, 20 seeds with the full path (ring, div2, divn, output stage):

| Corner | Need (ps) | Smallest range (ps) | Margin (ps) | Step (ps) | Monotonic | Code-0 duty over seeds and outputs (%) | Worst quadrature error (deg) | I-Q skew sigma (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 15.52 | 19.17 | 3.65 | 0.342 | 1 | 52.1 to 53.0 | 1.792 | 0.842 |
| ss_hot | 14.66 | 21.53 | 6.87 | 0.380 | 1 | 51.9 to 52.8 | 1.684 | 0.807 |
| ss_cold | 16.36 | 20.64 | 4.28 | 0.373 | 1 | 52.2 to 53.1 | 1.983 | 0.954 |
| ff_cold | 15.67 | 17.41 | 1.74 | 0.321 | 1 | 52.2 to 53.0 | 1.788 | 0.870 |

The runs used commit b32279a for ss_hot (folder build/sims/divider_ss_hot_c) and ff_cold, and
500eb91, whose netlist and bench are the same, for ss_cold and tt. ff_hot was not run, for want of time, so the new rows are unjudged there. Every
row is met at the corners run. ff_cold has the least margin (1.74 ps, against 1.16 ps with the first
lvlup_dcc), because its seeds reach 53.0% at code 0 while the one-buffer duty is 52.5%. The I-Q skew
sigma is 0.81 to 0.95 ps, under the plan's 1.1 ps, where the first lvlup_dcc gave 1.01 to 1.16 ps.
The worst difference between an output's mean over VDD and its duty at mid-rail over the seeds and
codes 0, 32 and 63 was 0.045% at ss_hot and 0.025% at ff_cold, 0.027% at ss_cold and 0.013% at tt.

## Duty detector (ddet)

ddet tells the logic, once per REF cycle, whether the mean voltage of one clock output is above or
below VDD/2, which is whether its duty is above or below 50%. It is a hand-written level,
spice/ddet.spice, over five leaf schematics (ddet_filter, ddet_reference, ddet_select, ddet_cmp and
ddet_trim), each written by its cells/draw_ddet_*.py (edit the script and run it again, then `make cells`).

### Design

Each of CKI, CKIB, CKQ and CKQB has its own two-pole RC filter: 73 k into 1 pF, then 100 k into
100 fF. The first capacitor is large enough to be a MOS plate to VSS, which costs a fifth of the
area of the same capacitance in metal, so the resistors stay small. The Elmore time constant is
90.3 ns nominal and 65 to 119 ns over rscale and cscale. The second pole, 10 ns, takes the 1.2 mV
of 2 GHz ripple on the first capacitor down to about 10 uV by calculation, so the phase of REF
against the outputs does not matter. The bench's ripple figure, taken between REF edges, is
larger (50 to 190 uV) because it includes the recovery from the latch's kickback. kT/C on the 100 fF node is 0.2 mV rms, which is random from decision to decision
and is averaged by the logic's vote.

The reference is a divider of two 400 k resistors, RD1 and RD2, from VDD, switched at both ends by
16-fin devices (MDP on ENB, MDN on EN) so that EN low leaves no path. Its tap is the first pole of
the reference filter (200 k Thevenin into 1 pF), followed by the same 100 k and 100 fF as the clocks.
The reference takes about 1.3 us (five time constants at ss) to settle after EN rises.

CHOP also swaps the divider's halves. With CHOP low RD1 is the upper half and RD2 the lower, and
with CHOP high the reverse, so a difference between them moves the reference by equal amounts in
opposite directions and cancels in the mean of the two chopped searches, as the comparator's
offset does. The outer end of each half goes to the top or the bottom of the divider through a
pair of switches driven as an inverter, from CHOP for RD1 and from CHOPB for RD2, and the reference
has a 2-fin CHOP inverter of its own. The switches are 16-fin PMOS (MUP1, MUP2) and 12-fin NMOS
(MDOWN1, MDOWN2), about 440 ohm each at tt, 0.11% of a half, and their threshold mismatch
(2.5 and 2.9 mV sigma) gives about 3 ohm of sigma, under 0.001% of duty. A PMOS is always in the
upper half and an NMOS in the lower, so their difference does not cancel, and the fin counts match
them on resistance. The difference between MDP and MDN (about 440 and 320 ohm) stays as before,
0.05 mV (0.008% of duty) in a short deck of ddet_reference at tt, and the bench's threshold
includes it.

A 4:1 select of 4-fin NMOS switches, decoded from SEL1, SEL0 and ZERO, puts one filtered output
on the net sig, after the filters, so that it switches settled nodes and carries no current. ZERO
deselects every output and puts the reference filter on sig instead. The reference reaches refs
through an always-on switch, and four off dummies load refs as the other outputs load sig. The
chopper (MC1 to MC4) swaps sig and refs at the comparator's inputs when CHOP is high, and a
transmission-gate select after the latch takes the complementary output, so CMP keeps its sense.
A 20 fF capacitor on each latch input after the chopper (CINP, CINN) takes the input pair's
kickback while the latch decides. Without them the kickback flowed through the switches, which
lie outside the chopping loop and pass 0.33 to 0.37 V with little overdrive, so their threshold
mismatch left an offset that chopping did not cancel (doc/failures/ddet-chopper-residual.md).

The comparator is a StrongARM latch with a 16-fin NMOS input pair (about 3.5 mV sigma of offset)
and a 24-fin tail clocked by REF AND EN. The inputs sit at 0.33 to 0.39 V. With the tail at ground
an NMOS pair has that much gate drive, where a PMOS pair under a 0.665 V supply would have only
0.28 to 0.33 V, so the NMOS pair resolves faster at ss_cold and ss_hot. Inverters buffer the
latch's outputs into a NOR set-reset latch, so the latch sees the same load whichever decision it
holds. CMP is NOR(xo, ENB), low while EN is low.

The offset trim is a second, 12-fin pair on the latch's integrating nodes. Its gates, vtrim and
vmid, come from two 11-position R-2R ladders (250 k and 125 k) on a rail VDDT that MH switches off
with EN. TRIM6 to TRIM0 drive positions 0 to 6 of ladder B and their complements drive ladder A,
positions 7 to 9 of both are tied to VDDT and position 10 to VSS, and the terminations go to VDDT
(A) and VSS (B). The gates therefore sit near 15/32 of VDD and part by VDD/1024 per code, and a
50 fF capacitor on each holds it through the latch's kickback (6 ns with the ladder). The bit
drivers have 32 fins, so their on-resistance, which lies in series with the 250 k legs, no longer
takes a step out of the carry from code 63 to 64 (doc/failures/ddet-trim-carry.md). The trim
pair works near weak inversion, so its response is close to a sinh of the gate difference,
symmetric about code 64, with the smallest step in the middle.

With EN low the latch's clock is held low, the divider, the ladders and the reference are off,
and CMP is low.

### Leaves

spice/ddet.spice instances the leaves below, all generated schematics. Each script places its
devices and routes the wires with cells/drawing.py, and tests/test_ddet_drawing.py checks that the
committed sheet is the script's output and that xschem's netlist joins what the script meant.

| Leaf | Ports | Contents |
|---|---|---|
| ddet_filter | VSS IN MID OUT | one output's two-pole filter, instanced four times (xfi, xfib, xfq, xfqb) |
| ddet_reference | VDD VSS EN ENB CHOP TAP OUT | the divider with MDP, MDN and the swap, its CHOP inverter and the reference filter |
| ddet_select | VDD VSS FI FIB FQ FQB FR SEL1 SEL0 ZERO SIG REFS | the 4:1 and zero select, the refs switch and dummies, and the decode |
| ddet_cmp | VDD VSS SIG REFS REF CHOP EN VTRIM VMID ENB CMP | chopper and CHOP inverter, latch with trim pair, decision latch, output select, XO, clock gate and EN inverter |
| ddet_trim | VDD VSS ENB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTRIM VMID | MH, the trim inverters, both R-2R ladders and their hold capacitors |

The nets between leaves are nets of the level (fi1 and fi2 of each filter, with fib, fq and fqb,
tap, fr2, sig, refs, ENB, vtrim and vmid), so benches reach them as before (xd.fi2, xd.fr2,
xd.sig). cells/wireload.py gives every inner net of a leaf one wire-load capacitor, and the level
carries one of its own (Cw_fi1 and the like) on each of its 15 nets, so every net of the detector
has exactly one, as in the single sheet.

tests/test_ddet_split.py flattens the level and its leaves and matches the result against the
netlist of the single sheet before the split (tests/cases/ddet_netlist.spice) with the swap's
devices added, by colour refinement of the graph of devices and nets. Every device must map to one
of the same model, size, value and parameters on the same nets, drain and source interchangeable,
and the wire-load capacitors count as devices, so a missing, doubled or moved wire load fails like
any other. Before the swap the two netlists matched exactly (268 devices, of which 85 wire loads,
at commit d71a443).

### Devices

| Leaf | Devices | Size | Reason |
|---|---|---|---|
| ddet_filter | Rfirst, Cfirst | 73 k, 1 pF | first pole, a MOS plate to VSS keeps R small |
| ddet_filter | Rsecond, Csecond | 100 k, 100 fF | second pole, 10 ns, ripple at the sample under 0.01% |
| ddet_reference | MDP, MDN | 16 fins | about 440 and 320 ohm against 400 k, no path with EN low |
| ddet_reference | RD1, RD2 | 400 k | 0.9 uA, 200 k Thevenin for the first pole |
| ddet_reference | MUP1, MUP2 | 16 fins | the swap's upper switches, 440 ohm and 3 ohm sigma against 400 k |
| ddet_reference | MDOWN1, MDOWN2 | 12 fins | the swap's lower switches, 440 ohm as the upper ones |
| ddet_reference | XCP, XCN | 2 fins | CHOPB for the swap, static between searches |
| ddet_reference | Ctap, Rfilter, Cfilter | 1 pF, 100 k, 100 fF | reference filter, as the clocks' |
| ddet_select | MS0 to MS3, MSZ | 4 fins | switch settled nodes and carry no DC |
| ddet_select | MSR, MSD0 to MSD3 | 4 fins | the always-on switch and off dummies load refs as the select loads sig |
| ddet_select | XS0, XS1, XD0 to XD3 | 2 fins | static decode |
| ddet_cmp | MC1 to MC4 | 4 fins | chopper, as the select switches |
| ddet_cmp | CINP, CINN | 20 fF | take the kickback inside the chopping loop, not through MC1 to MC4 |
| ddet_cmp | MIP, MIN | 16 fins | input pair, about 3.5 mV sigma |
| ddet_cmp | MAP, MAN | 12 fins | trim pair, step about 0.34 mV with the inputs held |
| ddet_cmp | MT | 24 fins | tail, off with CLK low |
| ddet_cmp | ML1 to ML4 | 4 fins | cross-coupled pairs, regenerate |
| ddet_cmp | MR1 to MR4 | 2 fins | reset |
| ddet_cmp | XC, XBN, XBP, XLA, XLB, MX1 to MX4, XO, XK, XE | 2 fins | equal loads on the latch, set-reset latch, output select, gates |
| ddet_cmp | XKI | 4 fins | drives the 24-fin tail |
| ddet_trim | MH | 16 fins | trim rail, off with EN low, within 0.4% over the codes |
| ddet_trim | XT0 to XT6, XU0 to XU6 | 32 fins | static bit drivers, even steps across the carry from 63 to 64 |
| ddet_trim | RAT, RAL, RAS, RBT, RBL, RBS | 250 k, 125 k | R-2R, bits 0 to 6 at 1/2048 to 1/32 of VDDT, 7/16 fixed above |
| ddet_trim | CA, CB | 50 fF | hold the trim gates against kickback, 6 ns with the ladder |

### Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 0.7 V and ground |
| CKI, CKIB, CKQ, CKQB | input | lvlup outputs, rail to rail at 2.0 GHz, each into its own filter |
| REF | input | 250 MHz reference, the comparator decides on its rising edge |
| SEL1, SEL0 | input | output select, see below |
| CHOP | input | high swaps the comparator's inputs, its output and the divider's halves |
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
(0.41 mV at tt and 0.34 mV at ss_cold with nominal devices), and each code below lowers it. The trim sits inside the chopper, so with
CHOP high the same code moves the threshold for sig the other way, and the mean of two chopped
searches cancels what the trim leaves. The logic nulls the trim with ZERO high: CMP high means
the comparator's threshold is below zero, so the code must rise.

### Mismatch

ASAP7 has no mismatch models, so every device of the leaves carries a threshold shift of
10 mV/√nfin sigma (delvtrand), which a bench turns on with `.param mm=1`. The ddet_seeds bench
(benches/ddet_seeds.py) runs ddet_cmp and ddet_trim with it at 20 seeds and gives, for each seed,
the thresholds at code 64 in both CHOP states, the trim step, the code that the logic's null
search sets and the residual, the mean of the two CHOP thresholds at that code. Its rows are
ddet_threshold (the worst residual, at most 0.1% of duty) and ddet_trim_range (63 steps less the
larger threshold at code 64, at least 0).

Chopping cancels every offset between the chopper and the output select. The chopper switches
themselves lie outside that loop, which is why CINP and CINN take the latch's kickback. The
residual now stays near 0.01% of duty, and the offset sigma is 4.2 to 4.7 mV.

| Corner | Residual, worst seed (%) | Offset sigma (mV) | Largest offset (mV) | Trim margin (mV) | Smallest step (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.0072 (seed 16) | 4.40 | 13.81 | 11.85 | 0.359 | 197 |
| ss_hot | 0.0082 (seed 2) | 4.56 | 14.56 | 9.84 | 0.359 | 468 |
| ss_cold | 0.0094 (seed 12) | 4.19 | 12.69 | 9.57 | 0.289 | 412 |
| ff_hot | 0.0104 (seed 20) | 4.74 | 15.06 | 13.03 | 0.418 | 178 |
| ff_cold | 0.0100 (seed 20) | 4.35 | 13.56 | 13.64 | 0.371 | 172 |

Each row comes from `signoff sim signoff/aucqua.toml ddet_seeds --corner CORNER` on the
schematic, tt and ff_hot on commit 33f729d, ff_cold on a137b3f (whose change to the bench did
not act in that run), and ss_hot and ss_cold on d5fcb8d. CPU is that of the whole command. The
margin is set by seed 16 at every corner.

The offset sigma is set by the input pair. Runs at tt with the mismatch of one group of devices
alone (CHOP low, code 64, the same 20 seeds, one decision from the operating point, outside
signoff on the cells of 33f729d) gave 3.72 mV for MIP and MIN, 2.07 mV for the trim pair, 1.66 mV
for the cross-coupled, reset and tail devices together and 0.05 mV for every other device, 4.57 mV
in a root sum of squares against the bench's 4.40 mV. The chopper's switches no longer add to it.

The hold capacitors cost the inputs nothing in settling. In a transient of ddet_cmp and ddet_trim
alone with nominal devices (sig 1 mV above refs, each through 100 k into 100 fF, outside signoff),
inp minus inn read 1.001 mV 10 ps before every REF edge at tt and ss_cold, and inp lay within
12 uV of sig. The kickback on inp during a decision fell from 34.5 to 7.9 mV at tt (5.5 mV at
ss_cold), and the mean kickback that the 100 k carries lifts sig by 0.87 mV at tt where it was
1.02 mV. The ddet deck measures the kickback's start on the second filter nodes itself, 0.90 mV
at tt and 0.61 mV at ss_cold.

The ddet deck with nominal devices, `signoff sim signoff/aucqua.toml ddet --corner CORNER`,
schematic, tt on commit 33f729d and ss_cold on d5fcb8d:

| Figure | tt | ss_cold |
|---|---|---|
| offset_mv, offset_chop_mv | 0.011, -0.083 | -0.073, -0.038 |
| code48_mv, code80_mv | -6.731, 6.321 | -5.678, 5.250 |
| trim_step_mv | 0.408 | 0.342 |
| trim_margin_mv | 12.19 | 7.94 |
| samples at 50%, CKI / CKIB / CKQ / CKQB (uV) | 63 / 36 / 35 / 28 | 57 / 42 / 39 / 34 |
| ripple_uv, leak_uv | 51.4, -0.26 | 52.7, -0.06 |
| threshold_err_pct (row at most 0.1) | 0.0142 | 0.0170 |
| ddet_vdd_ua (row at most 20 at tt), ddet_off_ua | 10.44, 0.073 | 8.27, 0.082 |
| dcc_added_mw (row at most 0.3 at tt) | 0.164 | 0.115 |
| divider_shift_mean_pct (row at most 0.05) | 0.00002 | 0.00003 |
| zero_ok, cmp_off_low | 1, 1 | 1, 1 |

The detector's current fell from 17.3 to 10.4 uA at tt, because the ladders draw half as much.
Its current with EN low rose from 0.012 to 0.073 uA, the leakage of the wider MH and bit drivers.
The ss_cold run is the only one with the divider sweeps' shunts (doc/failures/ddet-divider-sweep-cold.md),
and the ddet deck has not been run at ss_hot, ff_hot or ff_cold since these changes.

### Bench

The ddet bench (benches/ddet.sp) runs the schematic at each corner in four transients, an
operating point and two DC sweeps. Each transient starts from its own operating point, and the deck swaps their
sources by alterparam and reset, so no transient carries another's devices.

| Part | Length | Inputs | Figures |
|---|---|---|---|
| kickback | 40 ns | every input at VDD/2, code 48 | the offsets that the later parts start from |
| clocks | 240 ns | 2.0 GHz clocks, each output selected in turn, code 48 | sig minus refs at 50% on each output, ripple |
| rising ramp | 464 ns at tt | CKI rising at 40 mV/us, codes 48, 64 and 80 | threshold at each code with CHOP low, current |
| leakage | operating point | CKI at VDD/2, the other outputs at 55.5% | leakage of the off selects |
| falling ramp | 218 ns at tt | CKI falling at 40 mV/us, code 64 with CHOP high, then ZERO, then EN low | threshold with CHOP high, ZERO and EN checks, current off |
| power | 2.6 ns | buffers only | added power |
| divider | two DC sweeps of CHOP | every input at VDD/2, REF low, halves equal then 2.13% apart | the reference's shift in each CHOP state and its mean |

In the clock part each input is a PULSE of exactly 50% duty at 2.0 GHz (30 ps edges) through 1.5 k
into 20 fF, with the four phases 90 degrees apart. The 1.5 k is about twice the mid-swing
on-resistance of lvlup's 12-fin pull-down at tt (0.77 k), to cover the slow corners. CKI is selected
for 60 ns, then CKIB, CKQ and CKQB for 60 ns each. The difference sig minus refs is sampled 10 ps
before each of the last four REF edges of each selection. The trim is at code 48 throughout, which
keeps the latch far from balance.

The clock part does not wait for the filters to settle. Each filter starts on its periodic 2 GHz
ripple at t = 0, the steady state of its linear network as benches/ddet_ripple.py computes it,
and the driver nodes start where that steady state puts them. The selected filter's second node
and the reference's second node start where the latch's kickback holds them just before a REF edge,
about 1.1 mV above their mean at tt, which the kickback part measures on the same circuit. Without
these starts the kickback takes its charge from the 1 pF nodes, and the reference's 1 pF node
recovers with a time constant of about 230 ns. In diagnostic runs at tt, sig minus refs on CKI read
35 uV high after 200 ns and still 8 uV high after 600 ns without these starts, and with them it lay
within about 5 uV of its final value from the first REF cycle. The selections of CKIB, CKQ and CKQB keep their 60 ns, so their samples
still drift by about 10 uV within a selection, as the kickback reaches the newly selected filter.

In the ramp parts every input is at VDD/2 and CKI ramps at 40 mV/us while REF clocks the comparator,
0.16 mV of filter voltage per decision. The ramp starts 25 mV below VDD/2, rises for 1 us and then
falls, and the windows lie where the filtered ramp crosses -9 to -3 mV (code 48), -3 to 3 mV
(code 64) and 3 to 9 mV (code 80) on the way up and 3 to -3 mV (code 64, CHOP high) on the way down.
Only the windows are simulated. Each ramp part begins 12 to 16 ns before its first window, at a
multiple of the REF period on the ramp's own time, so that REF keeps its phase to the ramp. The
selected filter starts on the ramp, lagging it by 80.3 ns at its first node and 90.3 ns at its
second (times rscale and cscale), with the kickback offsets as above. In each window the difference sig minus refs
is read 2 ns before CMP changes, which is the threshold at that code and CHOP state. After the
falling window ZERO goes high at code 48 (CMP must be high) and at code 80 (CMP must be low), and EN
is low for the last 30 ns, with REF still running, for the current off. The leakage operating point
follows the rising ramp with CKI at VDD/2 and the other outputs at 55.5% of VDD.

The ramp's resolution is one decision, 0.16 mV, so each threshold reads up to 0.16 mV past the
true one, high on the rising ramp and low on the falling one. The threshold_err_pct figure takes
the mean of one reading of each kind, and carries up to half a decision, about 0.011% of duty, either
way. Where a change to the bench moves the ramp by a few tens of microvolts at a window, a decision
can move to the next REF edge and the figure by that much.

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
| divider_shift_low_pct, divider_shift_high_pct | shift of refs, over VDD, by halves 2.13% apart, CHOP low and high |
| divider_shift_mean_pct | magnitude of the mean of the two, the row ddet_divider_chop |

The mean of the two chopped thresholds does not depend on the code, because the trim moves them
by equal amounts in opposite directions, so the thresholds at code 64 stand for those at the
nulled code. ASAP7 carries no mismatch models and a deck is one sample, so the worst offset is the
nominal offset plus three times 4.5 mV. The ddet_seeds bench measures a sigma of 4.4 mV at tt and
up to 4.7 mV at ff_hot over its 20 seeds (Mismatch, above), and its own trim_margin_mv, from each
seed's thresholds, holds the ddet_trim_range row.

### Divider mismatch

Each half of the divider is 800 squares of a 0.1 um wide resistor at 500 ohm per square (the area
estimate's figures), 80 um long and 8 um2 in area. ASAP7 has no resistor model and no matching
data, so a Pelgrom coefficient of 2%·um, usual for unsilicided polysilicon, is assumed. The sigma
of the difference between the halves is then 2%·um over the square root of 8 um2, 0.71%. A
difference of 1% between the halves moves the tap by a quarter of it, 0.25% of duty, so three sigma
(2.13%) would move the threshold by 0.53% of duty in one CHOP state, five times the threshold row's
limit. The swap makes the two states move by equal amounts in opposite directions, and the
calibration's summed votes of both states take their mean.

The divider part of the bench sets the parameter divider_mismatch (spice/params.spice, 0 unless a
bench sets it), which makes RD1 larger and RD2 smaller by half of it each. With REF low the latch
rests and refs sits on the reference filter, so the shift of refs is the shift of the threshold.
Two DC sweeps of CHOP, one with equal halves and one with the halves 2.13% apart, give the shift in
each state. The row ddet_divider_chop holds the magnitude of their mean to 0.05% of duty. The
budget's random term for what remains after trim and chopping is 0.1%, and this term shares it with
the comparator's residual, which keeps 0.087% in a root sum of squares. The part is void, and prints
no mean, unless one state shows at least half of the expected shift, so a mismatch that does not
reach the divider cannot pass. The two sweeps take about 3 s of the bench's time.

### Added power

The power run is a transient of its own, selected by `alterparam part=4` and `reset`, in which
four lvlup and four lvlup_dcc at code 0 (every varactor switches, the largest current) are driven
by 2.0 GHz quadrature clocks of 0.55 V with 25 ps edges through 200 ohm, each into 20 fF, from
their own VDD sources. dcc_added_mw is the difference of the two groups' VDD power over four
periods plus the detector's VDD power with EN high and REF running (ddet_vdd_ua times VDD). The
row dcc_power holds it to 0.3 mW at tt.

| Corner | dcc_added_mw | Four lvlup (uA) | Four lvlup_dcc at code 0 (uA) |
|---|---|---|---|
| ss_cold | 0.118 | 189 | 353 |

The ss_cold figure comes from the schematic, `signoff sim signoff/aucqua.toml ddet --corner
ss_cold --out build/sims/ddet_ss_cold_a` on the working tree of branch ddet2 over 2ea1e5e, in a run
that the leakage operating point voided (doc/failures/ddet-timestep.md). The currents come from
the same power transient run alone at ss_cold. dcc_added_mw at every corner is in the results
table above.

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
at tt, where the power budget is stated. The ladders' resistors have since been doubled, which
brings the current at tt to 10.4 uA (Mismatch, above).

The deck was changed after those runs (`trtol=1`, `itl1=500` and the power run's start,
doc/failures/ddet-timestep.md and doc/failures/ddet-cold-operating-point.md), and ran again. The
ss_cold and ff_cold columns below come from the working tree over 57dc927 with the deck as
committed, the ss_hot column from the deck of 57dc927 (whose converged points are the same), and
the tt and ff_hot columns from f6fe7b1 (`trtol=1`, before `itl1`), all from the schematic with
`signoff sim signoff/aucqua.toml ddet --corner CORNER`.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| offset_mv, CHOP low | | | -0.15 | -0.03 | -0.13 | |
| offset_chop_mv, CHOP high | | | 0.34 | 0.31 | 0.32 | |
| trim_step_mv | | | 0.38 | 0.34 | 0.43 | |
| trim_margin_mv | at least 0 | 12.0 | 10.0 | 7.7 | 13.3 | 14.8 |
| threshold_err_pct | at most 0.1 | 0.012 | 0.010 | 0.019 | 0.014 | 0.027 |
| ddet_vdd_ua | at most 20 at tt | 17.3 | 14.1 | 13.8 | 22.4 | 23.2 |
| dcc_added_mw | at most 0.3 at tt | 0.168 | 0.129 | 0.118 | 0.237 | 0.229 |

The bench in its present four transients (commit ac2c82d) ran at every corner, each with
`signoff sim signoff/aucqua.toml ddet --corner CORNER --out build/sims/new2_CORNER`, on the
schematic. The before rows are the CI run of 88c0816, whose deck was the single transient of the
tables above. Offsets and codes are in mV, the samples at 50% (CKI / CKIB / CKQ / CKQB) in uV.

| Corner | Run | offset_mv | offset_chop_mv | code48_mv | code80_mv | trim_step_mv | trim_margin_mv | samples at 50% | leak_uv | threshold_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | -0.180 | 0.359 | -6.595 | 6.466 | 0.4082 | 12.03 | 57 / 13 / 13 / 8 | -0.24 | 0.0117 |
| tt | after | -0.173 | 0.361 | -6.594 | 6.460 | 0.4079 | 12.03 | 61 / 26 / 25 / 17 | -0.20 | 0.0111 |
| ss_hot | before | -0.147 | 0.345 | -6.029 | 5.985 | 0.3755 | 10.01 | 90 / 36 / 37 / 33 | -0.44 | 0.0100 |
| ss_hot | after | -0.184 | 0.417 | -6.116 | 5.955 | 0.3772 | 10.08 | 88 / 41 / 41 / 37 | -0.42 | 0.0120 |
| ss_cold | before | -0.033 | 0.309 | -5.453 | 5.350 | 0.3376 | 7.73 | 55 / 14 / 14 / 10 | -0.09 | 0.0193 |
| ss_cold | after | -0.055 | 0.226 | -5.515 | 5.298 | 0.3379 | 7.73 | 54 / 28 / 27 / 21 | -0.11 | 0.0098 |
| ff_hot | before | -0.096 | 0.498 | -7.216 | 7.206 | 0.4507 | 14.80 | 57 / 12 / 13 / 4 | -0.41 | 0.0269 |
| ff_hot | after | -0.100 | 0.483 | -7.176 | 7.172 | 0.4484 | 14.65 | 64 / 21 / 23 / 10 | -0.43 | 0.0247 |
| ff_cold | before | -0.132 | 0.320 | -6.892 | 6.801 | 0.4279 | 13.33 | 38 / 2 / 3 / -6 | -0.15 | 0.0137 |
| ff_cold | after | -0.124 | 0.312 | -6.866 | 6.833 | 0.4281 | 13.35 | 51 / 23 / 22 / 7 | -0.20 | 0.0119 |

ripple_uv, ddet_vdd_ua, ddet_off_ua and dcc_added_mw moved by less than 1.5% at every corner
(tt: 76.9 uV, 17.29 uA, 0.011 uA, 0.1687 mW), and zero_ok and cmp_off_low stayed 1.

Every decision on the ramps falls on the same REF edge as before, except the chopped one at
ss_cold, which falls one edge later. By calculation the single transient's ramp still carried 30 to
100 uV of its start and of its turn at the windows, decaying with the slow pole of 58 to 107 ns,
where each ramp part now starts on the steady ramp. The readings therefore moved by up to 87 uV on
the same edges, and by 83 uV at ss_cold with CHOP high, within the decision of 0.16 mV. That last
move halves threshold_err_pct at ss_cold, and at ss_hot the figure rose by a fifth. The samples of
CKIB, CKQ and CKQB read 4 to 21 uV higher. The reference's 1 pF node starts about 10 uV below its
final value after the kickback start and recovers over 230 ns, which lifts sig minus refs, where the
single transient had let it recover for 600 ns. Those samples stay below CKI's, which is within a
few microvolts of settled, so the worst output still reads further from the threshold than settled
outputs would.

The split into leaves and the divider's swap ran with `signoff sim signoff/aucqua.toml ddet
--corner CORNER` on the schematic: the single sheet at 5d2fb3b, the leaves at d71a443 and the swap
at d4f957c (the ss_cold run on the working tree that became d4f957c, with the same netlists and
deck). Offsets and codes are in mV.

| Corner | Tree | offset_mv | offset_chop_mv | code48_mv | code80_mv | trim_margin_mv | threshold_err_pct | ddet_vdd_ua | dcc_added_mw | divider_shift_mean_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | single sheet | -0.173 | | -6.594 | 6.460 | 12.028 | 0.01109 | 17.288 | 0.16874 | |
| tt | leaves | -0.173 | 0.361 | -6.594 | 6.461 | 12.031 | 0.01110 | 17.288 | 0.16874 | |
| tt | swap | -0.170 | 0.377 | -6.592 | 6.462 | 12.029 | 0.01203 | 17.292 | 0.16874 | 0.00003 |
| ss_cold | swap | -0.051 | 0.242 | -5.512 | 5.303 | 7.740 | 0.01061 | 13.775 | 0.11828 | 0.00005 |

The leaves give the single sheet's figures to within 3 uV, the difference that a new order of the
same devices makes in the solver. With the swap, the chopped threshold at tt reads 16 uV higher. The
CHOP edge of the falling ramp now also switches the divider's halves, and the switching kicks the
reference's filter. In a short deck of ddet_reference alone at tt (ngspice -b on the netlist of
d4f957c), against the same run without the edge, a CHOP edge moved the reference filter's output by
-15 uV 70 ns later (when the falling window decides), -8 uV at 200 ns and -4 uV at 390 ns. At that
decay it is about 1 uV after the 160 REF cycles (640 ns) that the calibration waits after a code
change, and 15 uV is 0.002% of duty. The halves 2.13% apart moved the threshold by -0.5313% and
+0.5314% of duty at tt (-0.5314% and +0.5315% at ss_cold), and the mean by 0.00003% and 0.00005%,
against 0.05%.

The planted fault tests/faults/ddet-divider-swap.patch drives the swap's switches from EN and ENB
instead of CHOP and CHOPB, so the halves are never exchanged. On a patched copy of d4f957c after
`make cells`, the ddet bench at tt read divider_shift_low_pct = -0.5314 and divider_shift_high_pct
= -0.5314, so divider_shift_mean_pct = 0.531% and the row ddet_divider_chop missed, as it must; the
other rows were met (threshold_err_pct 0.0111%). Before the swap, the fault
tests/faults/ddet-divider-unequal.patch (403k against 400k) gave threshold_err_pct = 0.205% at tt;
the swap cancels it, so it was replaced.

The bench took 139 s of CPU at tt on the leaves (d71a443) and 155 s with the swap (d4f957c), run
one after the other on a shared machine, and 165 s on the patched copy. The DC sweeps take about
3 s of that, and the rest of the difference was not broken down. Runs under a heavier load took
174 s at tt and 175 s at ss_cold.

The area estimate (`python3 doc/area.py --top ddet`) is 1629 um2 placed, of which 850 um2 are the
capacitors and 234 um2 the resistors. The swap's 60 fins add about 0.2 um2 of devices.


### Comparator at mismatch seeds

The ddet_seeds bench (benches/ddet_seeds.py) runs the comparator and its trim, ddet_cmp and
ddet_trim, alone with mismatch on (`.param mm=1`) at the divider bench's 20 seeds, each seed set
by replacing the seed of a copy of the corner's header. SIG and REFS are each driven through
100 k into 100 fF (times rscale and cscale), as by the filters' second pole, with REFS at VDD/2,
and REF runs at 250 MHz with 20 ps edges. Each seed takes four runs of one ngspice thread. The
divider bench runs the procedure at its seeds, two at once, ahead of its calibration, and prints
the figures below; `signoff sim benches/studies.toml ddet_seeds --corner CORNER` runs it alone, with
`--workers N` seeds at once.

| Step | Method | Result |
|---|---|---|
| thresholds at code 64 | bisection by single decisions from the operating point, 9 probes over +-32 mV with CHOP low, then 6 over +-2.5 mV about minus that threshold with CHOP high | offset_mv, offset_chop_mv |
| null search | the logic's search with sig and refs both at VDD/2, one bit a decision from the MSB in each CHOP state, and the rounded mean of the two codes | null_trim |
| trim step | bisection with CHOP low at the null code, or 8 codes from 64 where the null lies nearer | trim_step_mv, the chord from code 64 |
| thresholds at the null code | a slow rise of sig at 0.15 mV a decision through +-0.3 mV about the residual at code 64, the comparator running, in each CHOP state | null_mv, null_chop_mv |
| residual | mean of the two thresholds at the null code over VDD | residual_pct |

A decision from the operating point reads up to 0.16 mV away from the threshold of the running
comparator (tt, seeds 1 to 6), whose trim gates and inputs carry the kickback of the decisions
before. That shifted the residual by up to 0.09 mV, so the thresholds at the null code come from
the ramps, whose first two decisions settle and are not read. Each ramp threshold is the midpoint
between the last decision low and the first high, within 0.075 mV, and it moved by 0.04 mV
between the longest steps of 50 and 5 ps. A ramp whose decisions do not change is run again
beside its window, a run whose step collapses is run again with `trtol=1`, and a decision
that does not change sense with CHOP on a rising ramp fails the bench.

`thresholds(settings, seeds, workers)` returns one dict for each seed, in the order of the seeds,
so that another bench can take the figures of each seed:

| Key | Meaning |
|---|---|
| seed | mismatch seed |
| offset_mv, offset_chop_mv | sig minus refs at which CMP flips at code 64, CHOP low and CHOP high (mV) |
| trim_step_mv | rise of the CHOP-low threshold per code above 64 (mV) |
| null_trim, search_codes | the code that the null search sets, and the codes of its two searches |
| null_mv, null_chop_mv | both thresholds at the null code (mV) |
| residual_pct | mean of the two thresholds at the null code over VDD (%) |

threshold_err_pct is the largest residual over the seeds, the residual alone. The ddet deck's
systematic terms (the clock samples, leakage and the divider) are not added, because benches
share no results, and the deck's own threshold_err_pct keeps its row, ddet_threshold_nominal.
trim_margin_mv is the smallest over the seeds of 63 of the seed's steps less the larger of its
two thresholds at code 64. offset_sigma_mv is the sample deviation of offset_mv over the seeds.

The comparator as first drawn, with 4-fin chopper switches straight onto the latch's inputs and
2-fin trim bit drivers, gave the figures below, each from `signoff sim signoff/aucqua.toml ddet_seeds
--corner CORNER --out build/sims/ddet_seeds_CORNER` on commit eb8981a (the leaves of d4f957c), one
bench at a time on a shared machine, schematic.

| Corner | Offset sigma (mV) | Largest offset (mV) | threshold_err_pct | trim_margin_mv | Smallest step (mV) | Runs repeated with trtol=1 | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 5.86 | +18.81 | 0.284 (seed 14) | 5.77 (seed 16) | 0.266 | 0 | 209 |
| ss_hot | 5.94 | +19.19 | 0.303 (seed 14) | 2.24 (seed 16) | 0.258 | 0 | 141 |
| ss_cold | 6.12 | +19.44 | 0.353 (seed 14) | 2.11 (seed 16) | 0.189 | 12 | 405 |
| ff_hot | 5.82 | +18.69 | 0.211 (seed 14) | 5.97 (seed 16) | 0.314 | 1 | 149 |
| ff_cold | 5.69 | +18.06 | 0.244 (seed 14) | 7.30 (seed 16) | 0.308 | 0 | 232 |

The ddet_threshold row was missed at every corner, by two to three and a half times. The chopper
switches lay outside the chopping loop, and the latch's kickback flowed through them during the
decision, so their mismatch left an offset of one sign in both CHOP states
(doc/failures/ddet-chopper-residual.md). The trim also lost a step at the carry from 63 to 64,
through the resistance of its bit drivers in series with the ladder legs
(doc/failures/ddet-trim-carry.md). A 20 fF capacitor on each latch input after the chopper now
takes the kickback, the trim's bit drivers are 32 fins and its ladders 250 k and 125 k, and the trim
pair is 12 fins. With those the divider bench's comparator runs on commit 5ec9851 give the figures
of the table in Duty error after calibration: a worst residual of 0.0093 to 0.0104% of duty, an offset
sigma of 4.18 to 4.73 mV (input pair 3.7 mV, trim pair 2.1 mV, latch 1.7 mV, the chopper switches
0.05 mV, from a study at tt with one group mismatched at a time) and a trim margin of 9.6 to 13.6 mV.
The comparator's seed runs take 248 to 356 s of CPU a corner in the divider bench.

### Detector driven by lvlup_dcc

The ddet_edge bench (benches/ddet_edge.py) drives the whole detector, filters and all, with
nominal devices from four lvlup_dcc on 2.0 GHz quadrature clocks of 0.55 V with 25 ps edges,
each true and complement input through its own 200 ohm, each output into 20 fF. It first finds,
at the corner, the codes whose duty at mid-rail lies nearest 50.25% and 49.75%. Runs of one
buffer for each code, from zero with `uic` for 1.2 ns, give the duty at mid-rail and the mean
over VDD of the last whole period, first at codes 0, 21, 42 and 63, then at the codes on either
side of each target found by interpolation, until the pair around each target is adjacent (at
most four runs). The trim is set to the nominal null, found by the logic's null search on the
comparator without mismatch with both inputs at VDD/2. The operating point of the whole detector
did not converge at ss_cold in that search.

CKI and CKQ then run at the code above 50%, CKIB and CKQB at the code below. One run selects
CKI and another CKIB, and in each the detector decides once with CHOP low and once with CHOP
high, CHOP moving 1.5 ns before the second REF edge. Each filter starts on its periodic state,
from the Fourier series of the one-buffer waveform at the code and the phase of its output, and
the reference at VDD/2, so each run is 5 ns long. A first version selected both outputs in one
run, and there sig read 0.3 mV above the newly selected output, the charge of its own capacitance
from the output before, which decays over 10 ns, where the logic waits 160 REF periods after a
select. CMP must be high on CKI and low on CKIB in both CHOP states, and edge_decisions_wrong
counts the decisions that are not. The row ddet_edge holds it to 0.

With the first lvlup_dcc, whose mean lay 0.55 to 1.25% under its duty at mid-rail, CKI at the code
above 50% read 2.4 to 6.6 mV under the reference at every corner and CMP was low in both CHOP
states, so two decisions were wrong at every corner (`signoff sim signoff/aucqua.toml ddet_edge
--corner CORNER` on commit e662d5d, doc/failures/ddet-edge-mean.md). With the balanced output stage
the figures are those below, each from `signoff sim signoff/aucqua.toml ddet_edge --corner CORNER
--out build/sims/edge_CORNER` on commit 5ec9851, schematic. Duty and mean are in percent at the
code, and sig minus refs (mV) and CMP are read at each REF edge.

| Corner | Code above 50%: duty, mean | Code below 50%: duty, mean | Trim | CKI, CHOP low | CKI, CHOP high | CKIB, CHOP low | CKIB, CHOP high | edge_decisions_wrong | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 35: 50.263, 50.263 | 43: 49.731, 49.731 | 64 | +1.84, 1 | +1.28, 1 | -1.89, 0 | -1.31, 0 | 0 | 66 |
| ss_hot | 29: 50.227, 50.197 | 36: 49.723, 49.693 | 64 | +1.31, 1 | +0.90, 1 | -2.04, 0 | -1.39, 0 | 0 | 68 |
| ss_cold | 35: 50.237, 50.225 | 42: 49.741, 49.729 | 64 | not run | | | | not measured | 32 |
| ff_hot | 34: 50.252, 50.275 | 42: 49.777, 49.800 | 64 | +2.03, 1 | +1.44, 1 | -1.48, 0 | -1.04, 0 | 0 | 69 |
| ff_cold | 39: 50.223, 50.237 | 47: 49.736, 49.752 | 64 | +1.75, 1 | +1.24, 1 | -1.83, 0 | -1.29, 0 | 0 | 77 |

Every decision is right at the four corners that ran. With CHOP high sig minus refs reads about
0.3 of its value smaller 4 ns after CHOP moves, as the 20 fF input capacitors and the reference's
exchanged halves settle, which the logic's 160-cycle wait after a CHOP change covers. At ss_cold the
operating point of the whole detector on four buffers is not reached by source stepping, and gmin
stepping passes through a singular matrix at the varactors' inner nodes, so the row is not measured
there and stands in signoff/pending (doc/failures/ddet-edge-cold-operating-point.md). The bench
takes 66 to 77 s of CPU a corner.

## Calibration

The calibration is logic in the control block (rtl/dcc.sv), specified with its timing in
doc/control.md (Duty-cycle calibration). After LOCK it raises EN and ZERO, waits 400 REF cycles for
the reference, and runs a binary search of the trim whose every probe adds 15 decisions with CHOP
low and 15 with CHOP high. Each output is then selected in turn and its code searched with the same
probes, waiting 160 REF cycles before each window. A search ends on a pair of adjacent codes whose
probes disagree. The two codes are measured again with 127 decisions in each CHOP state, and the
code whose count lies nearer half is stored. The trim's residual moves the two CHOP states' votes in
opposite directions, so it cancels in the count, and the code is rounded once. The whole
calibration takes 13,813 REF cycles (55.3 us), after which DCC_DONE rises. A search that ends at full
scale with its last probe unchanged raises DCC_FAIL.

Tracking is on after reset. Each round nulls the comparator again and then tests every output with
the trim set a dead band (2 trim steps after reset) above its null, so that CHOP low asks whether the
output's mean lies more than the band above the threshold and CHOP high whether it lies more than
the band below it. The code moves one step only on one of the two, so a code within the band of its
crossing holds still. A round of the four outputs takes 320 REF cycles, which follows a drift of
0.1% of duty per 4 us.

### Logic bench figures

The logic bench runs the calibration on the dcc module with a detector model (model/duty_detector.py):
a first-order filter of 91 ns on each output, a duty per code from the code-0 duty and the step at
each end of the range, a threshold in each CHOP state with a trim step, and 0.2 mV rms of Gaussian
noise on each decision from a fixed seed. The figures are typed in by
tests/cases/logic/generate_dcc.py, shaped like the tt and ss_hot rows above but not measured. The
table gives each code less the fractional code at which the output's mean meets VDD/2, from
`python3 tb/run.py` on commit bd31ccd (RTL with the model).

| Case | Comparator offset (mV) | Trim | CKI | CKIB | CKQ | CKQB |
|---|---|---|---|---|---|---|
| dcc_typical | -4.38 | 75 | -0.22 | +0.18 | -0.18 | +0.13 |
| dcc_slow_drift, before the drift | +11.80 | 33 | -0.46 | +0.26 | -0.20 | -0.22 |

Every code lies within one step of its crossing, which is the check. In dcc_slow_drift the duty of
CKI then rises by 0.6% over 24 us while the comparator's offset drifts by 3.6 mV, and with tracking
the worst distance of any code from its crossing after the first 4 us is 1.63 steps. Over 24 drawn
offsets and 96 codes (dcc_offset_sweep) the mean code error is -0.026 step and the worst +0.516.

## Duty error after calibration

The divider bench judges the duty error at the buffered outputs on transistors, at the codes that
the logic picks. At each of its 20 mismatch seeds it already runs the full path (ring, div2, divn and
the output stage) at code 0 and at codes 32 and 63. From each output's waveform in those runs it
takes the mean over VDD over one period about each whole pulse, which is what the detector's filter
settles to, and from those means and the seed's output period it writes the figures of the detector
model. It then runs the dcc module's calibration under cocotb on them, and runs the seed once more
on transistors with each output at its own code. One cocotb simulation calibrates all 20 seeds in
turn, resetting the module before each (case dcc_codes_seeds of tb/test_dcc.py). duty_err_pct is
the largest distance from 50% of any output's duty cycle at mid-rail there over the 20 seeds,
edge_shape_pct the largest distance between an output's mean over VDD and its duty cycle at mid-rail
there, and quad_cal_err_deg the worst quadrature error, measured as the quadrature run at code 0
measures it (doc/divider.md).

The detector in that loop is the model, fed with transistor figures of the seed. Before the
calibration the bench runs the comparator and its trim at each of the 20 seeds with mismatch on,
with the ddet_seeds procedure (Comparator at mismatch seeds, above), and each seed's model takes
that seed's two CHOP thresholds at code 64 and its trim step. The figures of each output's path
(sig minus refs at 50% through its filter and the select) are the ddet bench's nominal ones, with
ss_hot's at ss_cold, and each decision carries 0.2 mV rms of noise. The model takes each output's
filtered mean to be VDD times its figure, which is the measured mean, so the edge shape of
lvlup_dcc's real edges reaches the calibration. Between codes 0, 32 and 63 it takes the step to
grow linearly with the code, fitted exactly to the three measured means. The bench prints the
comparator's worst residual after trim and chopping over the seeds (threshold_err_pct) and its
smallest trim margin (trim_margin_mv), which the rows ddet_threshold and ddet_trim_range judge.

| Row | Figure | Limit |
|---|---|---|
| duty_err | divider.duty_err_pct | at most 1.0% at every corner |
| duty_err_goal (stretch) | divider.duty_err_pct | at most 0.5% |
| edge_shape | divider.edge_shape_pct | at most 0.15% at every corner |
| quad_cal | divider.quad_cal_err_deg | at most 3 degrees at every corner |

The figures below come from the schematic, each from `signoff sim signoff/aucqua.toml divider
--corner CORNER --out build/sims/divider_CORNER` on commit 5ec9851, the five corners run at once on
a shared machine. Duty cycles and means span the 20 seeds and four outputs at the picked codes, and
the CPU columns give the comparator's 20 seed runs, the logic's 20 calibrations, the 20 transistor
runs at the picked codes, and the whole bench.

| Corner | Duty at the codes (%) | duty_err_pct | Set by | Mean over VDD at the codes (%) | edge_shape_pct | Set by | Codes | Trim | quad_cal_err_deg | Set by | CPU: comparator, logic, runs at the codes (s) | Bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 49.913 to 50.033 | 0.087 | seed 7, CKQB | 49.915 to 50.031 | 0.011 | seed 17, CKI | 36 to 48 | 30 to 79 | 1.750 | seed 9 | 326, 22, 171 | 1077 |
| ss_hot | 49.949 to 50.077 | 0.077 | seed 11, CKIB | 49.918 to 50.046 | 0.042 | seed 20, CKQ | 29 to 42 | 26 to 79 | 1.651 | seed 9 | 272, 20, 194 | 1032 |
| ss_cold | 49.938 to 50.048 | 0.062 | seed 10, CKQB | 49.918 to 50.034 | 0.026 | seed 3, CKIB | 34 to 48 | 28 to 81 | 1.929 | seed 9 | 356, 23, 182 | 1088 |
| ff_hot | 49.910 to 50.022 | 0.090 | seed 8, CKQB | 49.935 to 50.047 | 0.033 | seed 8, CKQB | 37 to 49 | 30 to 77 | 1.528 | seed 9 | 248, 17, 176 | 962 |
| ff_cold | 49.877 to 49.993 | 0.123 | seed 10, CKQB | 49.891 to 49.998 | 0.035 | seed 8, CKI | 39 to 53 | 33 to 79 | 1.747 | seed 9 | 253, 20, 177 | 1012 |

The comparator's figures in the same runs:

| Corner | Offset sigma over the seeds (mV) | threshold_err_pct (worst residual) | Set by | trim_margin_mv | Set by |
|---|---|---|---|---|---|
| tt | 4.40 | 0.0093 | seed 12 | 11.85 | seed 16 |
| ss_hot | 4.56 | 0.0093 | seed 17 | 9.84 | seed 16 |
| ss_cold | 4.18 | 0.0094 | seed 12 | 9.57 | seed 16 |
| ff_hot | 4.73 | 0.0104 | seed 20 | 13.03 | seed 16 |
| ff_cold | 4.36 | 0.0100 | seed 20 | 13.64 | seed 16 |

Every row is met at every corner, and the goal of 0.5% as well. The edge-shape term at the
calibrated codes is 0.011 to 0.042%, under a third of its 0.15% budget, and the comparator's
residual after trim and chopping is 0.009 to 0.010% of duty against the budget's 0.1%. The duty
error is 0.062 to 0.123%, about one and a half of the corner's largest code steps (0.061 to 0.076%
of duty at 2.0 GHz). At ff_cold every output still ends below 50% (49.88 to 49.99%), as with the
first cell, and that bias has not been traced. The quadrature error at the codes lies within 0.05
degrees of that at code 0 at each corner, as expected where the adjuster moves the falling edge and
the phase steps are taken between rising edges. The error has not been split into its parts (the
search's rounding, the trim's residual, and the model's steps between the three measured codes).
The plots doc/plots/dcc_calibrated.png (`make dcc-calibrated-plot`) and doc/plots/dcc_duty_code.png
show these runs.

### Drift over temperature

With tracking off (DCC_CONTROL bit 1 clear) the codes stay as the calibration left them, so a part
calibrated at one temperature keeps its codes at another. `make dcc-drift` measures this between
ss_cold (-40 C) and ss_hot (125 C). It runs the divider bench at both corners, and then runs every
seed of each corner at the codes that the other corner's calibration picked for that seed (studies
divider_codes_from_cold and divider_codes_from_hot in benches/studies.toml, which run
`python3 benches/divider.py --codes-from LOG`). That run reads the codes from the calibration lines
of the other run's log, tunes the ring to 4.0 GHz at its own corner as the full bench does, and runs
the same quadrature deck as the run at the picked codes. It skips the range search, the code sweep
and the calibration. drift_duty_err_pct is the largest distance from 50% over the 20 seeds and four
outputs.

| Run at | Codes picked at | Duty (%) | Duty error (%) | Set by |
|---|---|---|---|---|
| ss_cold | ss_cold | 49.938 to 50.048 | 0.062 | seed 10, CKQB |
| ss_hot | ss_hot | 49.949 to 50.077 | 0.077 | seed 11, CKIB |
| ss_hot | ss_cold | 49.441 to 49.760 | 0.559 | seed 20, CKIB |
| ss_cold | ss_hot | 50.249 to 50.494 | 0.494 | seed 1, CKIB |

The first two rows are the divider bench at commit 5ec9851 (`signoff sim signoff/aucqua.toml
divider --corner ss_cold --out build/sims/divider_ss_cold`, and the same at ss_hot, the runs of the
table above). The last two are the studies at commit 5ec9851 with the drift option merged, reading
those two logs (`signoff sim benches/studies.toml divider_codes_from_cold --corner ss_hot --out
build/studies/divider_codes_from_cold`, and divider_codes_from_hot at ss_cold). All four are on the
schematic.

The outputs' duty at code 0 is about 0.3% longer cold (52.20 to 53.13%) than hot (51.88 to 52.82%),
so the calibration at ss_cold picks codes 4 to 7 steps higher than at ss_hot, 5.7 on average.
Carried to ss_hot, the cold codes shorten every duty to 49.44 to 49.76%. Carried to ss_cold, the
hot codes lengthen it to 50.25 to 50.49%. Both stay within the 1.0% of duty_err, and the cold codes
at ss_hot miss the 0.5% goal by 0.06%, so a part calibrated at one end of the temperature range
keeps about half the goal's margin at the other only with tracking on, which is its reset state.
An earlier run of the same studies on commit 64829c3, before the comparator's hold capacitors,
gave 0.573 and 0.784%, with 0.712 and 0.412% at the corners' own codes, which the chopper's
residual then set. Only the ss corners have been run, and neither tt nor the ff corners are
covered by a drift run.
