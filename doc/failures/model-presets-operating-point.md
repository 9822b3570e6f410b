# Model: preset deck without an operating point at ss_cold

## Symptom
With the wire load doubled (`-D wireload=spice/wire_doubled.spice`, cwire = 0.3f), the loop bench
stopped at ss_cold in the model's preset deck (model_presets, `presets` in model/blocks.py) on
commit 9b1156a. Dynamic gmin stepping, true gmin stepping, source stepping and the transient
operating point all failed, and ngspice named node VBG. No time step was taken, so the model bench
and the loop bench both had no result at that corner.

## Cause
The deck of that run was rerun by hand at ss_cold with its own header and cells, once with the
doubled and once with the nominal wire load. Both failed in the same way. The deck holds one bias
block, the pump with CP_EN low, the filter with PRE_EN high and the ring's three stages on VCTRL
with the band of the loop ratio, and it differed from the deck that passed at ss_cold with the
nominal load only in that band (28 against 27). The doubled wire load moves the ring's bands, so
the search picked another one. The capacitors are open in the operating point, so the wire load
cannot move it.

The operating point alone was then solved with the bias, filter and band nodes printed (VBG, T,
VPU, KX, KG, SU, VGN, VGP, IBL, VBP, VBN, VPRE, VCTRL and the C1 node), in eight variants at each
wire load. The results did not depend on the wire load.

| Band | `.nodeset` near VPRE_LO | `.options itl1=500` | Operating point |
|---|---|---|---|
| 27 | yes | no | converges |
| 27 | yes | yes | converges |
| 27 | no | no | fails |
| 27 | no | yes | converges |
| 28 | yes | no | fails |
| 28 | yes | yes | fails |
| 28 | no | no | fails |
| 28 | no | yes | converges |

Every variant that converges gives the same point, with T at 0.4490 V against VBG at 0.45 V, the
start-up kick off (KG at 0 V), IBL at 0.3540 V and VPRE, VCTRL and the C1 node at 0.2041 V. A
transient of the band-28 deck from zero with `uic` and a 1 ns supply ramp reaches the same values
within 0.1 mV, with the bias settled 10 ns after the ramp. The circuit reaches the same state from
every start tried, and the Newton solve has no margin at ss_cold, so the band code, the node set
and the iteration limit decide whether it converges. Only the larger limit without the node set
converged with both bands, and nothing shows that it would hold at the other corners, bands and
crossings.

## Fix
The preset deck no longer solves an operating point. Its supply ramps up from zero in 1 ns with
`uic`, as in the regulator start deck, and the `.nodeset` is gone. The filter then charges to
VPRE_LO through its own presets. From zero VCTRL is within 1 mV of VPRE_LO after 110 ns and within
0.1 mV after 152 ns at ss_cold, the slowest corner, so PRE_SEL first steps at 150 ns instead of
5 ns. The holds (80 ns), the 2 ns windows of the settled values and the time constants are as they
were. Both filter nodes must also hold within 2 mV over the 20 ns before the first step, or the
deck raises an error, because each time constant is taken from VPRE_LO.

The power-up itself has a hazard. At ss_cold with VDD at 0.735 V (`--at vdd=0.735`, band 27), the
1 ns ramp stopped with a time step too small at 1.525 ns, again naming VBG. Saved with the bias
nodes, the run showed the start-up kick letting go at that moment (KG falling from 0.73 to 0.21 V
while T rose through VBG to 0.55 V). A 5 ns ramp passed that point, but it stopped in the same way
at 3.9 ns at ff_cold with R and C high (`--at rscale=1.2 --at cscale=1.1`), where the 1 ns ramp
passes. A 10 ps maximum step also passed at 0.735 V, at 107 s of CPU. The deck therefore runs with
the 1 ns ramp and, only when ngspice reports a time step too small, runs once more with the 5 ns
ramp. The failure comes within the first few nanoseconds, so the retry costs little.

The deck run alone at each corner with the doubled wire load and the study's band of the loop
ratio gives the same figures as the old deck where the old deck converged (model view, through a
driver with the corner's header and the cells of commit 9b1156a).

| Corner | Band | model_tau_pre_ns, old deck | new deck | model_preset_offset_mv, old deck | new deck |
|---|---|---|---|---|---|
| tt | 23 | 17.05 | 17.05 | 1.184 | 1.184 |
| ss_hot | 28 | 22.41 | 22.40 | 5.291 | 5.291 |
| ss_cold | 28 | fails | 22.96 | fails | -7.750 |
| ff_hot | 12 | 12.35 | 12.35 | 0.1644 | 0.1644 |
| ff_cold | 13 | 12.45 | 12.45 | 0.08525 | 0.08525 |
| ss_cold, VDD 0.735 V | 27 | 23.75 | 23.75 (5 ns ramp) | 4.730 | 4.730 |
| ff_cold, R and C high | 28 | 21.11 | 21.11 | 1.969 | 1.969 |

The old figures of the last two rows are from model bench runs at those crossings with
`itl1=500` added to the old deck. The deck's CPU rose from about 10 s to 13 to 17.5 s a corner in
the first runs alone, and to 16 to 25 s in later runs with the machine more heavily loaded. In the
model bench at ss_cold it took 15 s with the nominal wire load and 14 and 19 s in two runs with
the doubled one. With the filter's C2 at 3.8p (the planted fault of
tests/faults/lpf-c2-decimal.patch applied to a copy of the cells), the deck still runs at ss_cold
and gives a time constant of 34.3 ns.

## Under the filter fault
In the CI run of commit 28129a0 the planted C2 fault (tests/faults/lpf-c2-decimal.patch, 3.8p for
380f) stopped the model bench at ss_hot in this deck: over the 20 ns before the first step at
150 ns, VCTRL still moved by 2.5 mV, so the deck's start-up check raised an error and the fault
gave a crash in place of a moved row. Rerun by hand from that run's deck with the first step at
300 ns, both filter nodes moved by 0.017 mV over the same window, so the first step is now at
300 ns. The deck then took 24.5 s of CPU under the fault at ss_hot.
