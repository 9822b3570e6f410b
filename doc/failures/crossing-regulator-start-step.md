# Model bench: regulator start stopped as LDO_EN rose at ff_cold with R and C high

## Symptom
With the ring staircase, pump and preset decks mended, the model bench at the crossing of ff
devices at -40 C with R and C at their high ends
(`signoff sim signoff/aucqua.toml model --corner ff_cold --at rscale=1.2 --at cscale=1.1`,
schematic) stopped in its regulator deck (model_ldo). The transient aborted at 3.03 ns, 30 ps
into the 50 ps rise of LDO_EN, with a time step of 2.5e-23 s, naming node VBG.

## Cause
The deck (bias and ldo from a supply ramp, with the ring's mean current as a resistor) was rerun to
3.2 ns with VBG, LDO_EN, VRING, IBL, VBP, VBN, VPRE and the bias nodes VPU, T, VGN, VGP, KX, KG,
SU and ENB saved.

- At the bench's 20 ps maximum step the run aborts at the same instant, and `.options itl4=100`
  does not move it.
- At a 0.5 ps step the same deck passes the edge. LDO_EN couples VGP and KX about 7 mV above VDD,
  ENB falls, and the bias starts as designed: SU rises by 3.1 ns, the kick turns on through KG at
  3.2 ns, and VGN, T and VGP move toward their settled levels. VBG stays at 0.450 V throughout.
- The whole deck at a 2 ps maximum step runs to its end in 36 s of CPU, with VRING settling at
  0.5504 V.

The bias starts normally, so the stop is the solver's, on the fast edge of LDO_EN into the bias's
enable inverter at this corner.

## Fix
`regulator` in model/blocks.py runs the deck again at a 2 ps maximum step when ngspice reports a
time step too small, and prints that it did. The 20 ps step stays at every corner that passes. With
the three other deck changes the model bench ran to its end at this crossing, and the regulator
start was run again at 2 ps there (doc/crossings.md).
