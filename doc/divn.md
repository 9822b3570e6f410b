# divn, programmable divider

divn divides the in-phase output I of the divide-by-two by 6, 7 or 8 and gives DIV to the phase
detector through a level-restoring buffer. It is a pulse-swallow divider after *A High-Speed
Programmable Frequency Divider for a Ka-Band Phase Locked Loop-Type Frequency Synthesizer in 90-nm
CMOS* (Section 2): a /2/3 prescaler with a counter of P prescaler cycles, of which S are stretched to
three input cycles, so the ratio is M = 2P + S. Every flip-flop is a true single-phase-clock (TSPC)
flip-flop as in Section 2.1 of the same paper, with the prescaler's gates merged into the first stage
of its flip-flops as in Section 2.2. It runs on VRING (0.55 V) and is a hand-written level,
spice/divn.spice, over the leaf cells tspc_dff and tspc_dff_nand.

## Ports

| Port | Direction | Description |
|---|---|---|
| VRING | supply | 0.55 V regulated rail |
| VSS | supply | ground |
| CK | input | I from the divide-by-two, 1.5 to 2.0 GHz in lock, 0.55 V swing |
| NSEL1, NSEL0 | input | static ratio select, full-swing VDD logic |
| DIV | output | divided clock, 0.55 V levels, rising edge used by the phase detector |
| DIVB | output | complement of DIV, 0.55 V levels |

## Ratio

| NSEL | P | S | Ratio | DIV high, input cycles |
|---|---|---|---|---|
| 0 | 3 | 0 | 6 | 2 |
| 1 | 3 | 1 | 7 | 2 |
| 2 | 4 | 0 | 8 | 4 |
| 3 | 4 | 0 | 8 | 4 |

## Structure

The prescaler holds two flip-flops on CK. With Q1 and Q2 their states, it follows
Q1 <- NOR(Q1, Q2) and Q2 <- Q1 AND MC, so it divides by 2 while MC is low and by 3 while MC is high.
Both flip-flops are tspc_dff_nand cells, which take NAND(D, EN) at the clock rise, so they hold the
complements Q1B and Q2B and no gate stands between them.

The counter is clocked by PCK, a buffered copy of Q1B. PCK rises when Q1 falls, one input cycle
after the prescaler's output rises, and the prescaler samples MC again only when Q1 is next high, so
MC has two input periods to settle after each counter step. The counter holds A and B with
A <- NOR(B, A AND P3) and B <- A, which counts 3 states when P3 is high (NSEL1 low) and 4 when it is
low. MC is S AND B, with S high only for NSEL = 1, so one prescaler cycle in three is stretched.
DIV is B, buffered, and rises on the PCK edge that enters the state B = 1. That edge follows the
input rise that ends the count by a fixed latency (about 130 ps at tt), so the phase detector sees
an edge at a fixed count of input edges.

A cycle-level model of the four flip-flops shows that from any of their 16 states, and for every
NSEL, the first DIV rise comes within ten input cycles and every period after it has the right
length, so the divider needs no reset.

## Flip-flops

Both cells have the three TSPC stages. The first is a clocked gate (an inverter in tspc_dff, a NAND
in tspc_dff_nand) that follows its inputs while CK is low, with the clocked PMOS next to the stage
output so that the input PMOS cannot share charge onto it while CK is high. The second is
precharged while CK is low and evaluates at the rise. The third drives the output while CK is high
and leaves it floating while CK is low. tspc_dff adds a static inverter, so its Q equals D.

| Cell | Ports | Function at the CK rise |
|---|---|---|
| tspc_dff | VRING VSS CK D Q | Q = D |
| tspc_dff_nand | VRING VSS CK D EN QB | QB = NAND(D, EN) |

## Sizes

Every device is l = 20n. Speed is not short, so sizes are kept small to keep the clock load and the
current low.

| Devices | Fins | Reason |
|---|---|---|
| first-stage input and clocked PMOS | 2 | charge the first-stage node within half a period at the slow corners |
| first-stage NMOS (tspc_dff_nand, series pair) | 2 | the series pair pulls the node low as fast as one fin alone |
| precharge PMOS | 1 | has the whole low phase of the clock |
| evaluate NMOS (second stage) | 2 | the second stage must fall before the third stage fights it |
| third-stage NMOS stack | 1 | kept weak so the glitch at the evaluate edge stays shallow |
| third-stage PMOS | 2 | rising output edge |
| Q1 and PCK inverters | 2 | Q1 drives Xpre2 and the counter clock, PCK both counter clock pins |
| counter gates and NSEL decode | 1 | the counter runs at half the input rate or less |
| DIV and DIVB drivers | 6 | each drives the 24-fin lvlup input, taken as 12 fF |

The clock input CK sees eight gates: in each prescaler flip-flop one PMOS of 2 fins, one PMOS of 1 fin,
one NMOS of 2 fins and one NMOS of 1 fin.

## Results

The figures below come from the schematic netlists of tspc_dff and tspc_dff_nand with
spice/divn.spice, run by `signoff sim signoff/aucqua.toml divn --corner NAME` (benches/divn.py).
The bench drives CK with a 25 ps-edge square wave through 1 kOhm, loads DIV and DIVB with 12 fF
each (the 24 input fins of lvlup at an estimated 0.5 fF per fin), holds VRING at 0.55 V and NSEL at
the corner's VDD. It counts the input edges in each DIV period, over three periods for each ratio at
1.0, 2.0 and 3.0 GHz, and sweeps ratio 7 upward from 3.0 to 10.0 GHz and downward from 1.0 to
0.5 GHz. A sweep that counts right at its last stage gives that stage as its limit, so the true limit
lies beyond it.

| Corner | Ratio error | f_max (GHz) | f_min (GHz) | VRING current at 3 GHz (uA) | at 2 GHz, ratio 6 (uA) |
|---|---|---|---|---|---|
| tt | 0 | 10 or more | 0.5 or less | 13.9 | 9.3 |
| ss_hot | 0 | 10 or more | 0.5 or less | 14.9 | 10.0 |
| ss_cold | 0 | 10 or more | 0.5 or less | 14.2 | 9.5 |
| ff_hot | 0 | 10 or more | 0.5 or less | 14.2 | 9.6 |
| ff_cold | 0 | 10 or more | 0.5 or less | 13.2 | 8.8 |

The current is the largest of the ratios (ratio 6) and includes the charge of the two 12 fF loads.
It is far below the 0.4 mA budget, because TSPC stages draw almost nothing but the charge of their
own small nodes.

Three checks were run outside the bench with its own deck builder. With VRING moved by its 3%
tolerance, ratios 6, 7 and 8 counted right at 3 GHz with VRING at 0.533 V at ss_hot, and at 1 GHz
with VRING at 0.567 V at ff_hot. Ratio 7 at 0.3 GHz at ff_hot gave periods of 5, 8 and 8 input
cycles, so the leakage limit at the hot fast corner lies between 0.3 and 0.5 GHz, against the 1.0 GHz
that the loop can ask for.

## Bench notes

The bench starts every transient with uic from a preset state (Q1 high, A high, B low, second
stages precharged), so DIV rises at the first input edge and no cycles are spent on start-up. This is
also needed because the DC operating point of the divider does not converge at ss_cold: the outputs
of the third stages float while CK is low and drive static gates, and neither gmin nor source stepping
resolves them. Any deck that includes divn must start with uic or give those nodes initial values.

The upward sweep deck at ff_hot, rerun with the internal nodes saved, shows DIV rising in 33 ps
(20 to 80%) into its load. In the same run the evaluate-edge glitch on Q1B, at the edge where it
stays high in a divide-by-3 cycle, reaches down to 0.41 V, and on Q2B to 0.35 V. Both stay above
the threshold of the gates they drive, and a down-going glitch on a NAND input of the first stage
cannot discharge its node.

The bench takes about 300 to 360 s of CPU at one corner on a loaded machine. Most of it is the 1 ps
time step over the 1.0 and 0.5 GHz runs. No mismatch run was made, since the divider has
no matched pair and its range reaches past 10 GHz against the 3 GHz that it needs.

## Edge jitter

The DIV rising edge at N = 7 carries the noise of every stage from the I edge that ends the count
to DIV, measured as described on the noise page. From `python3 model/edge_noise.py` run by `signoff sim` at tt and ss_cold, with the bench configuration on
the noise page (schematic). σ is per DIV edge, at 250 MHz.

| Node | Edge | Slope tt (V/ns) | Noise tt (mV) | σ tt (fs) | Slope ss_cold (V/ns) | Noise ss_cold (mV) | σ ss_cold (fs) |
|---|---|---|---|---|---|---|---|
| Y of Xpre1 | fall | 44.9 | 9.70 | 216 | 42.7 | 10.17 | 238 |
| Q1B | rise | 42.0 | 5.16 | 123 | 39.6 | 5.22 | 132 |
| Q1 | fall | 60.2 | 7.99 | 133 | 55.0 | 8.06 | 146 |
| PCK | rise | 39.5 | 4.14 | 105 | 38.4 | 4.24 | 111 |
| Y of Xcnt2 | fall | 55.8 | 8.32 | 149 | 49.3 | 8.65 | 175 |
| QB of Xcnt2 | rise | 56.5 | 6.71 | 119 | 51.3 | 6.61 | 129 |
| BB | fall | 35.6 | 6.64 | 187 | 32.7 | 6.98 | 214 |
| B | rise | 31.9 | 3.98 | 124 | 31.1 | 4.12 | 132 |
| BX | fall | 40.7 | 7.54 | 186 | 38.7 | 7.75 | 201 |
| DIVR | rise | 54.3 | 3.54 | 65 | 51.4 | 3.61 | 70 |
| divn alone | | | | 465 | | | 513 |
| AB of XDIV | fall | 63.6 | 3.35 | 53 | 59.7 | 3.26 | 55 |
| A of XDIV | rise | 49.2 | 2.05 | 42 | 45.1 | 2.04 | 45 |
| DIV | rise | 115.0 | 2.29 | 20 | 101.9 | 2.17 | 21 |
| with the buffer | | | | 470 | | | 519 |

The small gates of the path dominate. NM8 of Xpre1 (the evaluate stack's clocked device), NM11 of
Xcnt2 (the 1-fin output inverter that pulls BB down) and the 2-fin NMOS of the BX inverter give 16% of
the variance each.
