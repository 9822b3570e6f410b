# ddet_edge: the operating point of the detector on four lvlup_dcc fails at ss_cold

## Failure
With the comparator's hold capacitors and the resized trim (commit 5ec9851), the ddet_edge bench
stopped at ss_cold in its first detector run: `source stepping failed`, then `Timestep too small;
initial timepoint: trouble with node "ckiin"`, and the repeat with `trtol=1` failed the same way.
The code search and the null search had passed, and tt, ss_hot, ff_hot and ff_cold gave
edge_decisions_wrong = 0.
Run: `signoff sim signoff/aucqua.toml ddet_edge --corner ss_cold --out build/sims/edge_ss_cold`,
schematic.

## Cause
The bench solves the operating point by source stepping alone (`.options noopiter gminsteps=0`),
because gmin stepping meets a singular matrix at the varactors' inner nodes of lvlup_dcc, which
the log check refuses. The run's deck, taken from the run folder and run again by hand:

| Options | Result |
|---|---|
| source stepping alone, as the bench | source stepping fails, trouble at ckiin |
| the same with `gmin` at 1e-11 or 1e-10 | the same |
| the same with `rshunt=1e9` | converges, but with singular-matrix warnings at n.xcki.nm34#di and n.xckq.nm34#di |
| gmin stepping (`.options noopiter`) | converges, with singular-matrix warnings at n.xcki.nm30#t and n.xckqb.nm30#di |
| the default order | converges through gmin stepping, with warnings at the varactors' inner nodes |

Every run that converged gave CMP high on CKI at code 35 (50.237% at mid-rail, mean 50.225%) in
both CHOP states, as wanted, but each passed through a singular matrix on the way, so none is
admitted. The nodes at -40 C whose only conductance is leakage (doc/failures/ddet-cold-operating-point.md)
grew in number with the larger trim devices, and the whole detector on four buffers no longer
reaches its operating point by source stepping.

## Fix
Not made. A start with `uic` and `.ic` on the detector's slow nodes (the filters, the reference, the
trim gates and rail), as the one-buffer runs start, would avoid the operating point altogether.
The row ddet_edge stands in signoff/pending for ss_cold until then.
