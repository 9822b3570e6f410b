# Divide-by-two and output buffers

The quadrature divide-by-two (div2) halves the ring's 3.0 to 4.0 GHz into I, IB, Q and QB on the
0.55 V ring rail. Six level-restoring buffers (lvlup) in the output stage (outputs) bring the phases,
the count clock and the divided clock to the 0.7 V rail. Every figure on this page comes from the
schematic netlists (build/cells/*.spice with spice/div2.spice, spice/divn.spice, spice/outputs.spice
and, for the quadrature run, spice/ring.spice).

## Latch

div2 is two dynamic D latches in a loop, after *A novel wideband low phase noise 2:1 frequency
divider* (Section 2, Fig. 1). The I latch is clocked by CKP and samples QB; the Q latch is clocked
by CKN and samples I, so Q lags I by a quarter of the output period. Each latch samples while its
clock is low and holds while it is high, so it needs a single clock phase.

| Device | Role | Fins | Reason |
|---|---|---|---|
| M6, M7 | clocked PMOS loads | 10 | set the rising sampling time constant; the largest I-Q skew term |
| M3, M4 | NMOS input pair | 10 | set the falling sampling time constant |
| M5 | NMOS switch from the clock to the common node of M3 and M4, gate on VRING | 20 | in series with each input device |
| M1, M2 | cross-coupled NMOS hold pair | 5 | half the load, so that sampling overrides it and it fights the rising edge less |

Every device is at the minimum length of 20 nm. The kit's mismatch is a threshold offset per fin, which
a longer channel does not reduce, and the latch needs the speed.

The latch's input-pair current returns through M5 into the clock node, so CKP and CKN sink a DC
current (about 120 uA each at tt) while they are low. The ring's pull-down devices carry it.

The sizes are a balance between matching and ring load. A run with a 10 mV offset on one device at a
time showed that the rising output edge carries most of the skew, because the clocked load turns on
at a clock level set by its own threshold. With 16-fin loads the skew from div2 and the buffers was
0.48 ps sigma from a pulse clock, but the clock load held the ring below 4.0 GHz at ss_cold. With
10 fins the ring reaches 4.0 GHz at every corner, and the skew sigma from the ring, div2 and the
buffers together is 0.70 to 0.93 ps (doc/failures/divider-skew.md).

## Time constants

The sampling and holding time constants follow Section 3 of the same paper (equations 1 to 4).
The divider bench measures them from the admittance of one output node, driven in the state that
each equation assumes and loaded as the phases are in the loop (three buffer inputs, a divn clock
load and the wire). C is taken at 1 GHz and R at low frequency.

| Constant | Equation | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| sampling, Q rising, C_Q (r_on7 ‖ r_on2) | 2 | 8.4 ps | 9.9 ps | 10.2 ps | 6.7 ps | 6.7 ps |
| sampling, QB falling, C_QB (r_on6 ‖ (r_on3 + r_on5)) | 1 | 10.8 ps | 12.6 ps | 12.8 ps | 8.7 ps | 8.6 ps |
| holding, C_Q R_LQ | 3, 4 | 193 ns | 4.9 ns | 8.1 us | 4.3 ns | 7.0 us |

The node capacitance is about 4.8 fF at tt. The holding time constant is longest when cold, where
leakage is smallest, and shortest at ff_hot, where it is still 17 times the 250 ps hold at 2.0 GHz
input. The divider therefore divides down to the bench's search floor at every corner, and its upper
limit comes from the sampling time constants.

## Level-restoring buffer

lvlup is a differential cascode voltage switch on VDD, with a 24-fin NMOS pair driven by IN and
INB from the ring rail and 6-fin cross-coupled PMOS loads, followed by an inverter of 20 PMOS and
12 NMOS fins that drives the 20 fF spine stub. An equal inverter on the other side of the switch
balances its two nodes. OUT follows IN. The VRING pin is not used inside the cell.

| Corner | OUT rising after IN | OUT falling after IN | VDD current at 2 GHz |
|---|---|---|---|
| tt | 23 ps | 38 ps | 52 uA |
| ss_hot | 28 ps | 48 ps | 48 uA |
| ss_cold | 26 ps | 44 ps | 47 uA |
| ff_hot | 20 ps | 33 ps | 60 uA |
| ff_cold | 19 ps | 31 ps | 59 uA |

The divider bench takes these (lvlup_rise_ps, lvlup_fall_ps, lvlup_vdd_ua) from a differential
pulse input with 25 ps edges from 0 to 0.55 V, through 200 ohm, into 20 fF. The falling
edge passes through both sides of the switch and is the slower one. Every quadrature figure uses
rising edges only, so the difference shows as a duty cycle of about 53% on each output and not as
quadrature error.

## Output stage

spice/outputs.spice holds the six buffers and the dummy loads that make the four phases see equal
loads.

| Buffer | IN | INB | Output |
|---|---|---|---|
| XCKI | I | IB | CKI |
| XCKIB | IB | I | CKIB |
| XCKQ | Q | QB | CKQ |
| XCKQB | QB | Q | CKQB |
| XCNT | I | IB | CNT |
| XDIV | DIVR | DIVRB | DIV |
| XCNTQ (dummy) | Q | QB | local CNTQ |

The divn clock input on I is copied onto IB, Q and QB by `ckload`, a gate load of 6 PMOS and 6 NMOS
fins, equal to the two tspc_dff_nand clock pins of divn. The count buffer on I and IB is copied onto
Q and QB by XCNTQ. Each phase node then carries three buffer inputs and one divn clock load.

## Divider bench

benches/divider.py runs at one corner through signoff and prints:

| Figure | Meaning |
|---|---|
| f_min_ghz, f_max_ghz | lowest and highest input frequency that divides, searched between 2.0 and 12.0 GHz to 0.125 GHz |
| quad_err_deg | largest departure from 90 degrees of the four phase steps between the buffered outputs, one line for each of the seeds 1 to 20 |
| quad_err_worst_deg, iq_skew_sigma_ps | worst of the 20 seeds and the spread of the CKI to CKQ skew, for information |
| duty_cki_pct, duty_ckq_pct, duty_ckib_pct, duty_ckqb_pct | duty cycle of each buffered output at the seed farthest from 50%, for information |
| tau_sample_rise_ps, tau_sample_fall_ps, tau_hold_ns | the time constants above, for information |
| lvlup_rise_ps, lvlup_fall_ps, lvlup_vdd_ua | the buffer delays and current above, for information |
| div2_ring_rail_ua, outputs_vdd_ua | div2 current from VRING (divn has its own copy of the rail) and output stage current from VDD, at 4.0 GHz input from the pulse clock |
| quad_ring_band, quad_ring_vctrl_v, quad_output_ghz | the ring setting found for the quadrature run and its output frequency |
| cpu time | CPU seconds of the bench and its simulations, the last line |

For the range, div2 is driven by a differential pulse clock through 200 ohm with edges of one sixth
of the period, and loaded by divn on I and by the output stage with 20 fF on each quadrature output.
A frequency divides when I, Q, CKI and CKQ each have one full-swing rising edge for every two clock
edges over eight clock cycles, after two cycles to settle, and CKQ follows CKI by 45 to 135 degrees.
The search starts at 4.0 GHz and bisects towards 12.0 and 2.0 GHz. A figure equal to a search bound
means that the divider still divides there.

For quadrature, the transistor ring drives div2. The bench finds the band nearest 4.0 GHz at a VCTRL
of 0.325 V by a binary search (with lumped capacitors standing in for the phase loads, which reads
about 0.3% fast), then sets VCTRL within 0.15 to 0.50 V by secant steps on the full circuit to within
10 MHz. It fails if the ring cannot come within 1% of 4.0 GHz. Each seed then runs the whole circuit
for 2.0 ns with `.param mm=1`, so every device of the ring, div2, divn and the output stage carries
its offset. The signoff header already sets a seed, and ngspice keeps the first one that it reads, so
the bench writes a copy of the header with the seed replaced (doc/failures/divider-seed.md).

The quadrature error is taken at the buffered outputs from their rising VDD/2 crossings between 0.5
and 2.0 ns, which is three output cycles. An edge counts only when the output swings past VDD/2 by a
quarter of VDD on both sides. The four phase steps are CKI to CKQ, CKQ to CKIB, CKIB to CKQB and
CKQB to the next CKI. Each step is the circular mean over the window of the delay from an edge to the
next edge of the following output, in degrees of the output period (twice the mean ring period in
the window). The four steps add up to 360 degrees, so a skew on one output shows with opposite signs
in the two steps on either side of it. The duty cycle of an output is the time from each rising
crossing to the next falling crossing, as a share of that cycle, averaged over the window.

The bench stops with an error when an output has fewer than two rising edges in the window, when its
edges are out of order, when a cycle holds other than one falling edge, or when an interval between
rising edges departs from the output period by more than 25%. The last check keeps a missing edge
from wrapping into a plausible phase. At tt and ss_cold the steps of every seed moved by at most
0.05 degrees between windows starting at 0.3, 0.5 and 1.0 ns, so the outputs have settled by 0.5 ns.

## Results

The figures below come from `signoff sim signoff/aucqua.toml divider --corner NAME` on the
schematic, one run for each corner, with the ring netlist of the same tree. The quadrature limit is
the specification's 3 degrees at the worst seed, and the range limits are at most 3.0 GHz for f_min
and at least 4.0 GHz for f_max.

The four-phase measurement was run at tt and ss_cold.

| Corner | worst quadrature error (deg) | worst seed and step | duty cycle CKI, CKQ, CKIB, CKQB (%) | output (GHz) | bench CPU (s) |
|---|---|---|---|---|---|
| tt | 1.913 | seed 9, CKQ to CKIB | 53.5, 53.4, 53.5, 53.5 | 1.996 | 293 |
| ss_cold | 2.187 | seed 9, CKQ to CKIB | 53.9, 53.8, 53.9, 54.0 | 1.984 | 346 |

Both corners meet the limit. The CKQ to CKIB step has the widest spread over the seeds (1.08 ps
sigma at tt and 1.24 ps at ss_cold, against 0.57 to 0.93 ps for the other three steps) and sets the
worst seed at both corners. The mean of every step over the 20 seeds lies within 0.2 degrees of 90,
so the error comes from mismatch and not from unequal loads. The duty cycle is 52.6 to 53.5% at tt
and 53.0 to 54.0% at ss_cold over all outputs and seeds, and comes from the slower falling edge of
lvlup.

The remaining figures are for all five corners. The tt and ss_cold rows are from the runs above.
The ss_hot, ff_hot and ff_cold rows are from earlier runs of the bench, which measured CKI to CKQ
alone over 0.5 to 1.5 ns and have not been repeated with the four-phase measurement. At tt and
ss_cold the four-phase worst is about 1.75 times the CKI to CKQ worst. The four-phase bench did run
at all five corners in the `signoff run` of `.ci/run` on commit 3385243, where the worst
quad_err_deg over the corners and seeds was 2.187 degrees, at ss_cold, and the duty cycles of the
four outputs lay within 52.7 to 54.9% (54.9% at ss_hot). Its other figures were not kept from that
run.

| Corner | f_min (GHz) | f_max (GHz) | worst CKI to CKQ error (deg) | CKI to CKQ skew sigma (ps) | div2 from VRING (uA) | outputs from VDD (uA) | ring band, VCTRL (V) | output (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.0 | 11.75 | 1.10 | 0.81 | 172 | 279 | 26, 0.328 | 1.996 |
| ss_hot | 2.0 | 10.375 | 1.06 | 0.80 | 137 | 268 | 30, 0.352 | 1.997 |
| ss_cold | 2.0 | 7.875 | 1.25 | 0.93 | 143 | 241 | 30, 0.304 | 1.984 |
| ff_hot | 2.0 | 12.0 | 0.91 | 0.70 | 217 | 385 | 18, 0.310 | 1.998 |
| ff_cold | 2.0 | 12.0 | 1.10 | 0.83 | 219 | 313 | 18, 0.319 | 1.994 |

An f_min of 2.0 GHz and an f_max of 12.0 GHz are the search bounds, so the divider divides there and
its true range is wider. The output frequency is the mean over the seeds. The ring is tuned to
4.0 GHz without mismatch, and the offsets move it by up to 0.8%. Without mismatch the CKI to CKQ
phase at ss_hot is 90.07 degrees, so unequal loads add under 0.1 degree to that step.

The earlier CKI to CKQ measurement was also run outside signoff at two crossings of the corner
ranges. With ff devices at 125 C and VDD = 0.665 V (R 0.8, C 0.9), the worst error was 0.89 degrees
with a skew sigma of 0.69 ps and a range of 2.0 to 12.0 GHz. With ss devices at -40 C, VDD = 0.735 V
and fast passives (R 0.8, C 0.9), the worst error was 1.41 degrees with a skew sigma of 0.89 ps and
a range of 2.0 to 7.875 GHz.

The bench takes 5 to 6 minutes of CPU at one corner. Most of it is the 20 seeds, each 2.0 ns of the
ring, div2, divn and the output stage at a 1 ps step.
