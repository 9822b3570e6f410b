# Model bench: ring staircase stopped at a band edge at ff_cold with R and C high

## Symptom
At the crossing of ff devices at -40 C with R and C at their high ends
(`signoff sim signoff/aucqua.toml model --corner ff_cold --at rscale=1.2 --at cscale=1.1`,
schematic, commit 9b1156a), the model bench stopped in its first ring staircase
(model_ring_coarse) after 31 s. The transient aborted at 25.552 ns with a time step of 2.5e-24 s,
naming the branch of the BAND4 source.

## Cause
At 25.552 ns the staircase leaves band 9 for band 10 (BAND0 falls and BAND1 rises over 20 ps) with
VCTRL held at 0.20 V, and every PWL source of the deck has a breakpoint there. The deck was rerun
to 26.2 ns with the three stages' footer nodes SN, the inner phases P1, N1, P2 and N2, CKP, CKN,
VCTRL and the band bits saved.

- At the bench's 2 ps step the run aborts at the same instant. Up to it the ring runs at 1.85 to
  2.4 GHz in band 9 at VCTRL = 0.20 V, every SN swings between 3 and 190 mV, and the stage outputs
  reach both rails.
- At a 0.5 ps step the same deck passes the band edge, and the ring runs on in band 10 with
  periods of 0.54 ns.
- The whole staircase at a 1 ps step runs to its end (146 s of CPU).

The ring keeps oscillating through the edge, so the stop is the solver's, at a breakpoint shared by
every source while the ring runs slowly at the bottom of its range.

## Fix
`ring_staircase` in model/blocks.py runs a staircase again at a 1 ps step when ngspice reports a
time step too small, and prints that it did. The 2 ps step stays for every corner that passes, so
their CPU time is unchanged. With the three other deck changes of
doc/failures/crossing-presets-operating-point.md, doc/failures/crossing-pump-sweep.md and
doc/failures/crossing-regulator-start-step.md, the bench ran to its end at this crossing
(doc/crossings.md), with the first staircase run again at 1 ps.
