# Loop: probe operating point at ff_cold

## Symptom
The loop bench at ff_cold, with the band (12) and code (22) that the logic chose and the start
VCTRL of 0.3347 V, stopped in its probe: "Transient op failed, timestep too small ... initial
timepoint: trouble with node ref" (`signoff sim signoff/aucqua.toml loop --corner ff_cold`,
schematic). The same bench had passed at ff_cold with code 24 and a start of 0.3355 V.

## Cause
The probe deck of that run was rerun by hand three ways. With the iteration and stepping limits
raised (itl1 = 1000, 100 gmin and source steps) and with gmin = 1e-10 the operating point still
failed. With only the held VCTRL moved by 1 mV, to 0.3357 V, it converged and the probe ran to its
end. The `.ic` values hold about forty nodes of a circuit that is not at rest (the ring runs), and
ngspice's operating point under them fails for a few start values. No circuit node was out of its
normal range in the failing deck.

## Fix
The bench moves the start VCTRL and the C1 node together by 1 mV and then 2 mV each way when the
probe fails, and uses the start that converged for the closed loop as well, which starts from the
same `.ic`. The start VCTRL that was used is in loop_figures.json.

The nudge was later removed. Both probes now start with `.ic` on every node of the IP, taken from
the block runs, so the operating point has only the devices' internal nodes left to solve
(doc/failures/loop-uic-start.md). The lock run at ff_cold then started from the settling run's lock
VCTRL of 0.3299 V without a nudge (`signoff sim signoff/aucqua.toml loop --corner ff_cold`, commit
0279cf8).
