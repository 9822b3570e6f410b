# Model bench: no operating point for the preset deck at two cold crossings

## Symptom
With the pump sweep mended (doc/failures/crossing-pump-sweep.md), the model bench stopped in its
preset deck (model_presets) at two crossings, both at -40 C:

- ss_cold devices with VDD = 0.735 V (`--corner ss_cold --at vdd=0.735`),
- ff_cold devices with R and C at their high ends
  (`--corner ff_cold --at rscale=1.2 --at cscale=1.1`).

The transient's operating point failed after gmin and source stepping, with ngspice naming node
VBG, and no time step was taken.

## Cause
The deck holds one bias block, a pump with CP_EN low, the filter with PRE_EN high, the ring's three
stages as load, and a `.nodeset` of VCTRL, the C1 node and VPRE at VPRE_LO, which was added because
the operating point failed at ss_cold without it. The operating point alone was rerun with the
bias, filter and ring nodes printed (VBG, VBP, VBN, VPU, T, VGN, VGP, KX, SU, IBL, VPRE, VCTRL).

| Variant | ff_cold, R and C high | ss_cold, 0.735 V |
|---|---|---|
| deck as written | fails | fails |
| without the ring load | converges | not run |
| without the pump | converges | not run |
| without the `.nodeset` | converges | fails |
| with `.options itl1=500` | converges | converges |

Every variant that converges gives the same point at ff_cold, with T at 0.4496 V against VBG, VPRE
and VCTRL at 0.2030 V and IBL at 4.85 uA. The circuit is in its expected state, and the solver
needs more than the default 100 Newton iterations to reach it from the node set before its
fallbacks take over.

## Fix
`.options itl1=500` let the deck converge at both crossings, and the model bench ran to its end
there with it (doc/crossings.md). The same deck then failed at ss_cold with the loop's band 28
under the doubled wire load, with the option and the `.nodeset` together
(doc/failures/model-presets-operating-point.md), so the preset deck no longer solves an operating
point at all. It powers up from zero with `uic`, and the option was left out.

## A third cold crossing
The deck that powers up from zero stops at ss_cold with R and C at their low ends (`signoff sim
signoff/aucqua.toml model --corner ss_cold` runs that point for the row model_cases_crossing,
whose own corner is ss_hot). ngspice prints "Timestep too small; time = 4.54042e-09 ... trouble
with node vbg" during the 5 ns supply ramp. The same deck with the bias and pump cells from before
the up trim loop stops at the same time with the same message, so the pump change did not cause
it. The deck was rerun to 4.53 ns with the bias and pump nodes saved. T rises through VBG at
4.51 ns while VDD is at 0.60 V, and the kick gate KG falls from 0.597 V to 0.499 V in the last
20 ps, so the stop comes as the unit loop's start-up kick lets go, as on the fast ramp of
doc/failures/model-presets-operating-point.md. The pump nodes are still moving slowly there (VPX
and VNX at 1 mV). The deck already falls back from a 1 ns to a 5 ns ramp on this
message, and the 5 ns run is the one that stops. No row is judged at that point.
