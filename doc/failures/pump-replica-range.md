# Pump: replica loop ran out of range at high VCTRL

## Symptom
The first pump mirrored VBN into a sink of 96 fins and added a trim sink in parallel, driven by the
replica amplifier. At tt the replica loop saturated above VCTRL = 0.35 V (trim gate at its floor,
replica node stuck at 0.31 V), and UP and DN differed by 11% at 0.50 V. A sink of 72 fins with a
larger trim fixed tt but failed at ss_hot, where the UP source loses headroom near 0.50 V and the
mismatch reached 16.5%.

## Cause
The trim could only add DN current, so it needed its gate to fall as VCTRL rose. The amplifier's
output cannot go low at a high common mode, because its NMOS half stops at its own source node and
its PMOS half is cut off there.

## Fix
The main sink is oversized (136 fins, stacked) and the replica amplifier drives an NMOS from VDD into
the midpoint of the sink stack, which takes current away from the DN path. The feed gate now rises
with VCTRL, which the amplifier can follow at both ends of the range. The amplifier inputs were
swapped to keep the loop negative. UP and DN now agree within 2.1% from 0.15 to 0.50 V at every
corner (operating-point sweep in the pump bench).
