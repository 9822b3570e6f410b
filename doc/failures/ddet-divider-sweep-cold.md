# ddet: the divider's unequal sweep does not converge at ss_cold

## Failure
With the 12-fin trim pair, the ddet bench at ss_cold gave every figure of its transients, and then
its divider part stopped at `doAnalyses: DC: Timestep too small; vchop = 0.665: trouble with
node "xd.fi1"`, after dynamic gmin, true gmin and source stepping had failed. The sweep with
equal halves had converged at both points, so divider_shift_low_pct and divider_shift_high_pct
were empty and every row of the bench was void.
Run: `signoff sim signoff/aucqua.toml ddet --corner ss_cold --out build/sims/ddet12_ss_cold` on
commit 33f729d, schematic.

## Cause
The divider part alone, cut from the run's deck (build/diag_divider), fails the same way. A finer
sweep of eight steps fails at its fourth point (vchop = 0.3325 V), so the step is not the cause.
The point is one of those at -40 C whose nodes only leakage sets (doc/failures/ddet-cold-operating-point.md),
and the larger trim pair moved it out of reach of the iterations that the deck allows.

## Fix
Both divider sweeps set `rshunt=1e9`, with which the cut deck converged at both points. The
shunts load both sweeps alike, so the shift between them stays, and the transients keep their
options.
