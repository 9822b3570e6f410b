# Pump: replica loops oscillate after the resize for code 63

## Symptom
With the pump resized for the crossing (commit 3941b9e, replica amplifier A folded, the new up trim
loop with amplifier C, CX and CY at 400 fF), the pump bench at tt stopped in its locked run
(`signoff sim signoff/aucqua.toml pump --corner tt`, schematic) with "the ripple is not periodic:
the last two periods differ by 453%". The same netlist at ss_hot with R and C at their low ends ran
and gave -71.2 dBc.

## Cause
The locked deck of that run was rerun with RR, RU, DUMP, VNX, VPX, PS, NS and the stack midpoints
saved. From the first reference edge on, RR, RU and DUMP oscillated with a period of about 3 ns
and a growing amplitude. By 20 ns RR swung from 0.13 to 0.51 V, RU from 0.15 to 0.42 V and DUMP
from 0.22 to 0.40 V, while VNX and VPX moved by about 10 mV. VCTRL took a different step at each
reference edge (from +0.2 to -8.9 mV), which the periodicity check caught.

The resize made the replica four times wider (RNS, RPS and RNI), so the gain from VNX to RR grew by
about four, and the new loop from VPX to RU has the same structure. With 400 fF at VNX and VPX the
crossover of both loops moved up to the pole of the high-impedance nodes RR and RU.

## Fix
CX and CY were raised to 1.6 pF (× cscale). The same locked deck then held VNX and VPX within
0.5 mV, the period difference fell to 1.4%, and the pump bench met every row at tt and ff_cold
(commit 49d2ee0, doc/pump.md).
