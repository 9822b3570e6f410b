# Pump bench: no operating point with the pump disabled at ss_cold

## Symptom
The first version of the pump bench's enable run held CP_EN low from time zero, so that the
detector was in reset and the pump steered into its dump node while DIV ran alone. At tt, ss_hot,
ff_hot and ff_cold it ran. At ss_cold the transient's operating point failed after gmin and
source stepping (`signoff sim signoff/aucqua.toml pump --corner ss_cold`).

## Cause
The same deck with `op` alone fails with both CP_EN inputs low, and with the detector enabled and
the pump disabled. It converges with the pump enabled and the detector disabled, and a gmin of
1e-10 S does not help. So the failure is in the pump with CP_EN low, where both mirror currents
flow into the dump node and only the 2-fin output stage of the dump follower can take their
difference.

The start-up deck of the pump bench at ss_cold, which needs no operating point (`uic`, CP_EN low
until 12 ns), was rerun with the pump's nodes saved. From 8 ns to 12 ns DUMP sat at 113 mV while
VCTRL was at 324 mV, and the sink's source node NS was at 61 mV, so the sink stack was out of
saturation and balanced the source only through its drain voltage. The replica loop's output VNX
was still rising (0.12 V at 8 ns, 0.18 V at 12 ns). With CP_EN low the operating point therefore
has to find two large, nearly equal currents on a node that no strong device holds, which the
solver does not manage at this corner. With CP_EN high the currents flow into VCTRL, which the
preset follower holds.

## Fix
In the enable run CP_EN now starts high and falls with PRE_EN at 0.5 ns, before the first clock
edge at 1.3 ns, and the detector's evaluate nodes get the same `.ic` as in the locked run. The case
is unchanged from 0.5 ns on, and enable_sign_ok is 1 at every corner (doc/pump.md). The dump node's
distance from VCTRL while the pump is disabled is a property of the pump cell and is left for it.
