# Loop: singular matrix when the start state held every bias node

## Symptom
The first version of the start from presets held, with `.ic`, every node of the bias and the
regulator that the static operating point gave, except those within 5 mV of a rail. At tt and
ff_cold the probe and the closed loop ran. At ss_hot the probe's operating point stopped with
`singular matrix: check nodes n.xip.xbias.npgm#di and xip.xbias.vsel`, and the bench failed
(`signoff sim signoff/aucqua.toml loop --corner ss_hot`).

## Cause
VSEL, the follower's input in the bias, is joined to the tap MID by the preset transmission gate
(NPGM, NNGM), which is on at PRE_SEL = 1. Both nodes were held, at 324.25 and 324.40 mV, so the
current of the gate's devices was set by two held voltages and the internal drain node of NPGM was
left without a defined solution. An earlier trial at tt had met the same with a pump node held at
VDD through a fully-on device, which the 5 mV rail margin then excluded.

## Fix
Of the static blocks only IBL, VBP, VBN, VPRE, VRING, the regulator's pass gate and the filter's
C1 node are held. They are the nodes that the ring's load or the preset moves. The other bias,
regulator, detector and pump nodes are left to the operating point, which already solves them
with their real loads in the whole deck. The ring's and dividers' nodes are still all held.

The bench now holds every node of the IP, each from the last point of one block run, so that the
operating point solves only the devices' internal nodes (doc/failures/loop-uic-start.md). VSEL and
MID then come from the same transient state and agree with the gate between them. The singular
matrix did not return: the loop bench at ss_hot passed both probes and both runs (`signoff sim
signoff/aucqua.toml loop --corner ss_hot`, commit 0279cf8, build/sims/loop_ss_hot).
