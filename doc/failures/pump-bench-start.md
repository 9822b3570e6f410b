# Pump bench: no operating point at the cold corners

## Symptom
The locked run stopped at its operating point at ss_cold and ff_cold ("timestep too small",
trouble with node vbg), although the same deck without the detector converged.

## Cause
With both clocks low, node B of each detector flip-flop is held by neither its pull-up (gated by
node A, which is high) nor its evaluate stack (gated by the clock). In dc it is set by leakage
alone, which at -40 C leaves the matrix nearly singular. Setting the ring's outputs with .ic in
the same run made it fail at tt as well.

## Fix
The bench starts both B nodes at VDD with .ic, their idle level, and adds 1 TΩ shunts for the other
dynamic nodes. The precharged A nodes are started at VDD as well, because without them the operating
point at tt went through a singular matrix after the bias gained its start-up kick. The load ring on
VCTRL is held still instead of started with .ic.
