# Start-up: time step too small at node VBG when LDO_EN rises

## Symptom
A deck of the IP's power-up order stopped at the enable with "Timestep too small ... trouble with
node vbg". It held bias and ldo with ICP 24 and PRE_SEL at VPRE_MID, the ring as 275 ohm on VRING,
VDD and VBG (through 2 kohm) ramped over 20 us, and LDO_EN rising over 20 ns at 22 us, with a 5 ns
longest step. At tt the run stopped at 22.0075 us, with LDO_EN at 0.26 V, after cutting the step
to 6e-21 s. The same message stands in six earlier notes of the loop and pump benches.

## Cause
The deck was rerun at tt (hand decks on the working tree of d9c410a, models and cells from
`signoff sim`) with every node saved, and then varied one thing at a time.

- With `set ngdebug`, ngspice reports "non-convergence, node vbg is nan" at every retry. The
  solution is NaN, not merely slow to converge, and every shorter retry is NaN again.
- VBG is only the first unknown in node order that the convergence test meets. With VDD also
  through 2 kohm the same stop named node vdd.
- Nothing on VBG matters. Driving the bias's VBG and the regulator's VBG from separate ideal
  sources, moving M10's body from VBG to VDD, or shorting out M10 or M11, each left the stop at the
  same instant.
- The regulator alone (IBL from an ideal 6 uA source) stops at the same instant, and so does the
  bias alone.
- In the regulator alone, taking out any one of M2 to M5 (the amplifier's tail path) removes the
  stop. So does taking out one 0.15 fF wire capacitor on an unrelated net (Cw_VBGF, or Cw_D1 with
  the supply held), adding a 1 Tohm resistor ahead of the cells, or `pivrel=1e-6`. Changing
  reltol to 1e-2, vntol to 1e-4, trtol to 1e6, itl4 to 100, gear integration or the KLU solver
  does not.
- With VDD held and a 20 ps edge of LDO_EN, a longest step of 5 ns or 1 ns stops 1.8 ns after the
  edge, while 200, 50, 10 and 3 ps pass with VRING at 0.5517 V. After the 20 us ramp, 200 ps still
  stops. In the start-up bench a 100 ps longest step stopped 60 ps into the edge at tt.

A resistor, capacitor or source cannot return NaN, so one Newton trial of a long step across the
enable evaluates a transistor at a point far from the solution where the model returns NaN. Which
trial goes that far depends on the pivot order, so the stop moves or vanishes with changes that
have nothing to do with the circuit. Once the solution is NaN, every shorter retry fails too, and
the step is cut until ngspice gives up. The cells start normally whenever the steps are short.

## Fix
The deck, not the cells. The start-up bench (benches/startup.sp) runs the enable, the supply edges
and the settling after them at a longest step of 20 ps, and the quiet stretches (the ramp with
LDO_EN low, the flat part of the dip) at 2 ns, joined by `.ic` on every net of the fixture. At 20
ps the bench ran at all five corners without a stop (doc/startup.md). The model bench's regulator
deck already reruns at 2 ps when it meets the message (crossing-regulator-start-step.md), which
remains the fallback for a corner or crossing where 20 ps is not short enough.
