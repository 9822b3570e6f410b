# Duty-cycle adjuster

lvlup_dcc is the level-restoring buffer of the four clock outputs (CKI, CKIB, CKQ, CKQB) with a
6-bit code that shortens the high time of OUT. CNT and DIV keep the plain lvlup. The input switch
(M1 to M4) is lvlup's, so IN and INB carry exactly lvlup's load and div2 stays balanced, and OUT
rises through M5 as soon as AB falls, as in lvlup.

The fall no longer waits for AB. G, a NOR of A and OBD, rises as soon as A falls while OUT is still
high, and M11 pulls OUT down. OBD is OUT through three small inverters, so it is still low when A
falls and still high through the next rising edge, when A is low but OUT is already rising. G
therefore stays low then, and M11 never fights M5. M6 only holds OUT low between edges.

The code sets how fast G rises. Six PMOS varactors of binary weight (2 to 64 fins at l=200n) have
their gate on G and their source and drain on the inverted code bit. A bit at 0 holds its varactor's
source and drain at VDD, so its channel is on while G is low and loads G's rise. A bit at 1 holds
them at VSS, and the channel stays off. Code 0 gives the slowest G and the longest high time, code
63 the shortest. No node of the trim floats, so each weight is its own fins and the steps follow the
binary weights without a decoder. The inverter pull-ups scale with the weight (1 to 32 fins), so
every varactor charges through the same resistance per fin.

## Ports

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

## Devices

| Device | Type | Fins | Reason |
|---|---|---|---|
| M1, M2 | NMOS input pair | 24 | as lvlup, so the load on IN and INB is unchanged |
| M3, M4 | PMOS cross-coupled loads | 6 | as lvlup; restore 0.55 V to VDD at every corner |
| M5 | PMOS output pull-up | 12 | strong enough for a 20 fF rise, late enough that the fastest trimmed fall comes 5 ps or more before the rise at ff_cold |
| M6 | NMOS output pull-down on AB | 4 | holds OUT low; weak, so that at code 0 the untrimmed path does not take over and flatten the low codes |
| M7 | PMOS, G pull-up on A | 22 | fast G rise as A falls |
| M8 | NMOS, G pull-down on A | 4 | holds G low while A is high |
| M9 | PMOS on OBD, in series with M7 | 40 | already on when A falls, so it adds little to the G rise; off through the rising edge |
| M10 | NMOS on OBD | 4 | holds G low through the rising edge |
| M11 | NMOS, OUT pull-down on G | 48 | beats M5 while AB is still low |
| M12 to M17 | three inverters, OUT to OBD | 2 | a delay of three small gates, longer than A's rise after OUT rises |
| M18 to M29 | code inverters, PMOS and NMOS | 32/4, 16/2, 8/1, 4/1, 2/1, 1/1 | hold the varactors' source and drain; pull-up in proportion to the weight |
| M30 to M35 | PMOS varactors on G, l=200n | 64, 32, 16, 8, 4, 2 | binary weights; 2 fins per code step sets the step below 0.6 ps at ss_hot |

M7 and M8 take the place of lvlup's balancing inverter on A. A carries the gates of M3, M7 and M8
(32 fins) and AB those of M4, M5 and M6 (22 fins). The two sides no longer need to match, since the
fall now starts from A and the rise from AB.

## Choice of trim

Legs in parallel with M6 gated by AB, or with the restoring load M3 gated by A, were tried first on
one buffer at ss_hot. With 12 fins fully on they shortened the high time by 7.2 and 16.2 ps, against
about 28 ps needed, and the M3 legs moved the rising edge by 4 ps. Both wait for AB, which rises
through M3 alone and stalls while OUT falls, and legs on M3 fight M1 on the next rising edge. A
pull-down timed by A and by OUT's own state reaches the range without touching the rising edge
(doc/failures/dcc-falling-edge-legs.md). Switched capacitors on G, each on its own node, gave uneven
steps (1.42 ps at 31 to 32), because the parts of each node that do not scale with the weight are as
large as an LSB (doc/failures/dcc-switched-capacitor-steps.md). The varactors have no such node.

The delay of G grows with its load a little less than linearly, so the step shrinks from code 63
towards code 0, by a ratio of about 1.7 at ss_hot and ff_cold. The weights themselves are exact
multiples, so every code step has the same sign.

## Rising edge and restoring

OUT rises 30 ps after IN crosses mid-rail at tt (lvlup: 23 ps) and 40 ps at ss_hot (28 ps), because
M5 is 12 fins rather than 20. The rising path is M1 (24 fins) and M5 (12 fins), and its delay moves
by at most 0.5 ps from code 0 to 63 at any corner. Codes 0 and 63 at every corner with VDD at 0.665
and 0.735 V gave full swings (OUT within 10 mV of VSS and VDD), so the buffer restores 0.55 V to VDD
across the supply range. These runs used one buffer on the sweep's drive, outside signoff
(build/dcc decks on the netlist of commit 59cf5f4).

## Budget and measured figures

The plan asks for a range of at least each corner's need (the worst code-0 excess over 50% at 2 GHz
over 20 seeds and four outputs, plus 0.5 ps), a step of at most 0.6 ps at every corner, a duty cycle
that never rises with the code, and at most 60 uA more than lvlup from VDD at 2 GHz at tt at code 63.
The need is lvlup_dcc's own. Its code-0 duty cycle is lower than lvlup's at ss_hot (53.8% at the
worst seed against 54.9%) and higher at ff_cold (54.2% against 52.8%), so its need is 19.7 ps at
ss_hot and 21.5 ps at ff_cold, against the plan's estimates of about 28 and 16 ps for lvlup.

One buffer without mismatch, 2.0 GHz differential pulse with 25 ps edges through 200 ohm, 20 fF,
all 64 codes (schematic netlist of cells/lvlup_dcc.sch at commit 59cf5f4, run by the same deck as the
divider bench's code sweep from build/dcc outside signoff; the ss_hot row was repeated by the bench
itself with the same figures):

| Corner | Duty at code 0 (%) | Duty at code 63 (%) | Range (ps) | Largest step (ps) | Smallest step (ps) | VDD at code 63 (uA) | lvlup (uA) |
|---|---|---|---|---|---|---|---|
| tt | 53.53 | 48.34 | 25.9 | 0.485 | 0.313 | 66.7 | 52.3 |
| ss_hot | 53.04 | 47.28 | 28.8 | 0.545 | 0.322 | 61.5 | 47.8 |
| ss_cold | 53.71 | 47.96 | 28.8 | 0.520 | 0.388 | 59.9 | 47.2 |
| ff_hot | 53.11 | 48.71 | 22.0 | 0.415 | 0.230 | 77.1 | 60.1 |
| ff_cold | 53.61 | 49.00 | 23.1 | 0.437 | 0.267 | 74.8 | 58.9 |

Every step is positive at every corner, and the added current at code 63 is 14 uA at tt against the
60 uA allowed. At code 0 every varactor switches with G, and the buffer draws 108 uA at tt, 56 uA
more than lvlup. The lvlup column is the divider bench's lvlup_vdd_ua on the same drive, from the
runs below at tt, ss_hot and ff_cold and from a run of the main tree for ss_cold and ff_hot.

The divider bench, `signoff sim signoff/aucqua.toml divider --corner CORNER`, schematic, 20 seeds
with the full path (ring, div2, divn, output stage):

| Corner | Commit | Need (ps) | Smallest range (ps) | Margin (ps) | Step (ps) | Monotonic | Added at code 63 against code 0, four outputs (uA) | Worst code-0 duty (%) | Worst quadrature error (deg) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 59cf5f4 | 19.68 | 28.65 | 8.97 | 0.545 | 1 | -118.5 | 53.8 | 1.657 |
| ff_cold | 046f6c1 | 21.51 | 22.71 | 1.20 | 0.437 | 1 | -232.9 | 54.2 | 1.781 |
| tt | 147b1ed | 21.41 | 25.62 | 4.20 | 0.485 | 1 | -166.5 | 54.2 | 1.805 |
| ss_cold | f1b6bb1 | 22.45 | 28.25 | 5.80 | 0.520 | 1 | -111.3 | 54.3 | 2.093 |

Every row is met at the four corners run. At ff_hot the bench (commit 85724ff) was stopped during
its seed runs at codes 32 and 63, so the range margin and the added current there are not known. Its
quadrature run gave a worst error of 1.567 degrees (I-Q skew sigma 0.880 ps), and its code sweep a
step of 0.415 ps over a range of 22.01 ps, the same as the single-buffer sweep above. ff_cold has the
least margin. Its code-0 duty cycle is higher than lvlup's there, because the untrimmed fall through
the 4-fin M6 is slow while the varactors hold G back, and its fastest fall comes only 5 ps before the
rise. The added current is negative because code 63 takes every varactor off G, so the output stage
draws less than at code 0. The seed runs cost 194 to 254 s of CPU a corner and the code sweep 122 to
163 s.

The rising edge is 7 ps later than lvlup's at tt, and the I-Q skew sigma of the quadrature run grew
from 0.81 to 1.01 ps there. The supply-jitter and random-jitter figures also take the buffers from
spice/outputs.spice and were not run again with lvlup_dcc.
