# Loop: lock run started with uic

## Symptom
The lock probe was first started with `uic` and `.ic` on every node of the IP, taken from the last
point of the ring start run and of the static point at the lock VCTRL. At ff_cold (band 12, code
26, VCTRL 0.330 V, working tree of 2026-12-21 with the cells of commit d9c410a) the probe ran to its
end, but VRING fell from 0.552 V to 0.484 V within 1.2 ns, rose to 0.591 V at 2 ns and rang with a
period of about 2.7 ns. The swing was still 10 mV at the earliest enable (3 ns) and 1 mV at 9 ns.
VCTRL and C1 sat 0.35 mV below their `.ic` values from the first time point on.

## Cause
The probe deck was rerun to 3 ns with the pass gate, VBGF, IBL, VBP and VBN saved. At the first
time point the pass gate stood at 1.05 V against its `.ic` of 0.427 V, VBP at 0.94 V against
0.367 V and IBL at 0.467 V against 0.336 V. `uic` starts every node without an `.ic` at zero, and
the BSIM-CMG devices have internal drain nodes (`#di`) that `.ic` cannot name (ngspice answers "IC
on non-existent node") and that OSDI does not initialise. Each of them starts at zero and jumps to
its drain's voltage in the first step, and the charge that moves through the gate-drain
capacitance kicks every high-impedance gate. The pass device (2000 fins, drain on VRING) takes the
largest kick, which turns it off until the regulator's amplifier pulls its gate back. VBGF moved by
0.5 mV, which would then decay only with its 4.7 Mohm and 100 fF. This is the failure of
doc/failures/loop-operating-point.md, met again with every node given.

## Fix
The deck keeps `.ic` on every node but runs without `uic`. ngspice then holds every node that has
an `.ic` during its operating point, so the only unknowns left are the devices' internal nodes and
the branch currents of the sources. The same deck at ff_cold started with VRING at 0.5518 V,
within 0.3 mV of it over the first 3 ns, and VCTRL and C1 at 0.3300 V. The operating point
converged in the same way at ss_hot (band 27, code 30, 0.354 V) and at ss_cold (band 27, code 28,
at 0.331 V and at 0.3328 V, where the earlier static point had failed).
With the pump and bias cells of the pump resize (branch pump at 49d2ee0, merged in a scratch
worktree) the lock probe's operating point converged at ff_cold with band 12, code 22 and 0.3349 V,
the start at which an earlier resize's probe failed at every nudge
(doc/failures/crossing-bandwidth-low-r.md), and at ss_cold with 0.3328 V.
