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
one buffer at ss_hot. With 12 fins fully on they shortened the high time by 7.3 and 12.3 ps, against
about 28 ps needed, and the M3 legs moved the rising edge by 4 ps. Both wait for AB, which rises
through M3 alone and stalls while OUT falls, and legs on M3 fight M1 on the next rising edge. A
pull-down timed by A and by OUT's own state reaches the range without touching the rising edge
(doc/failures/dcc-falling-edge-legs.md). Switched capacitors on G, each on its own node, gave uneven
steps (1.42 ps at 31 to 32), because the parts of each node that do not scale with the weight are as
large as an LSB (doc/failures/dcc-switched-capacitor-steps.md). The varactors have no such node.

The delay of G grows with its load a little less than linearly, so the step shrinks from code 63
towards code 0, by a ratio of about 1.7 at ss_hot and ff_cold. The weights themselves are exact
multiples, so every code step has the same sign.
