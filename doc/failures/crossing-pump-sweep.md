# Model bench: pump sweep lost its operating point at ss_cold with VDD = 0.735 V

## Symptom
At the crossing of ss_cold devices and temperature with the highest supply
(`signoff sim signoff/aucqua.toml model --corner ss_cold --at vdd=0.735`, schematic, commit
9b1156a), the model bench stopped in its pump deck (model_pump) before any figure was printed. The
upper leg of the DC sweep of VCTRL ran at 0.300, 0.325 and 0.350 V and then failed at 0.375 V after
dynamic gmin, true gmin and source stepping, with ngspice naming node VBG. The bench exited with
`model_pump: ngspice exited with 1`, and every model row was left without a value.

## Cause
The deck was rerun from the same header and netlist with its nodes saved (VBN, VBP, VPU, the
replica output VNX, PS, NS and the currents of every pump, at codes 8, 24 and 63).

- A sweep of the same upper leg in 5 mV steps converged at every point from 0.300 to 0.730 V. The
  UP and DN currents and every saved node move smoothly through 0.375 V.
- A transient in which VCTRL ramps from 0.300 to 0.735 V over 1 us follows that sweep to within
  7 nA on every UP current and 1.5 uA on the DN currents, whose replica loop lags the ramp. VBG
  stays at 0.450 V.
- An operating point computed from scratch with VCTRL at 0.375 V fails in the same way, and so does
  the sweep in 12.5 mV steps.

The circuit therefore has a single smooth solution across the sweep, and the failure is the
solver's. The step from 0.350 to 0.375 V needs more than the 50 Newton iterations that ngspice
allows a point of a DC sweep by default, and the fallbacks that it then tries start from zero and
fail at this corner.

## Fix
The pump deck in model/blocks.py (`pump_currents`) is given `.options itl2=200`. With it the deck
ran through both legs at this crossing, and its currents equal those of the 5 mV sweep to within
1 nA. At corners where the 25 mV steps already converge the option does not change the result.
The model bench at the crossing, rerun with this change, went on to fail in its preset deck
(doc/failures/crossing-presets-operating-point.md).
