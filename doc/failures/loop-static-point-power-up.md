# Loop static point from the preset at ss_cold

## Symptom
With the loop now starting from the preset (PRE_EN high, VCTRL and C1 at VPRE), the static point
was first kept as an operating point with VCTRL no longer forced. Run alone at ss_cold with the
doubled wire load (cwire 0.3f), pump code 24 and the ring stood in by a resistor, the operating
point converged with the load of band 26 (Rring 299.9 ohm) and band 27 (300.4 ohm) but failed with
that of band 28 (300.7 ohm). Dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed, with "trouble with node vbg", as in the earlier case at
0.362 V of forced VCTRL (doc/failures/wireload-loop-static-point.md).

## Cause
A change of 0.3 ohm in the load moves the solution by less than 0.1 mV, so the failure is the
Newton solve of the bias cell at ss_cold without margin, the same as in the model's preset deck
(doc/failures/model-presets-operating-point.md), and not a state of the circuit. Where the
operating point converged, it gave VPRE, VCTRL and C1 at 0.3244 V, IBL at 0.354 V and VRING at
0.5509 V for every one of the three loads.

## Fix
The static point is no longer an operating point. Its supply ramps up from zero in 1 ns with
`uic`, every high control bit (LDO_EN, PRE_EN, PRE_SEL0 and the code bits) follows the ramp, and
the run lasts 250 ns, so the filter charges to VPRE through its own presets. Where ngspice reports
a time step too small, the run is repeated once with a 5 ns ramp. The values of the held nodes at
the end become the loop's start, and each of them must move by less than 0.5 mV over the last
20 ns, or the bench stops.

The VBG filter node of the regulator (VBGF, 4.7 Mohm) starts at VBG by `.ic`, because from zero
it charges over microseconds. A first version raised LDO_EN 2 ns after the ramp, so that the
filter's own switch would precharge VBGF, but the bias start-up then failed at 7.26 ns with both
ramps (time step too small, node VBG).

Run alone at ss_cold with the doubled wire load, the power-up gave VPRE, VCTRL and C1 at
0.3244 V with the band-28 load (1 ns ramp) and the band-27 load (5 ns ramp after the 1 ns ramp
stopped), the values of the operating point where it converged. VBGF ended 1.2 mV above its
operating-point value after the 5 ns ramp, and VRING 1.4 mV above, because VBGF is lifted during
the ramp and then decays over microseconds. The power-up costs about 20 to 40 s of CPU, against a
few seconds for the operating point.
