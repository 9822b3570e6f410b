# ddet: transient stops at a REF edge with "timestep too small"

## Failure
Runs of the ddet bench stopped with `Timestep too small ... trouble with node` naming a filter
node or a clock pin (cki, xd.fi1, xd.fi2), always 45 to 85 ps after a rising edge of REF, while the
comparator evaluated. It happened with the 1-fin trim pair at tt (1.521 us, and 5.17 ns without
`chgtol`), and with the 8-fin trim pair on the 500 k ladders at ss_cold (69.17 ns, then 5.18 ns).
Neither `itl4=100`, `method=gear`, `gmin=1e-10` nor `rshunt=1e10` removed it.

## Cause
The ss_cold run was repeated to 5.184 ns with every node written out. During the evaluation the
two trim gates, vtrim and vmid, fell from 0.31 V to 0.17 V: they were held only by the ladders'
250 k output resistance and a 0.15 fF wire load, so the kickback of the 8-fin trim pair moved them
by 140 mV and dragged the ladders' inner nodes with it. Nodes of a fraction of a femtofarad behind
hundreds of kilohms, kicked by a regenerating latch, leave the solver no step that converges.

## Fix
A 100 fF capacitor holds each trim gate, and the ladders went to 125 k and 62.5 k, so the gates
settle in 6 ns after a code change and move by a few mV in a decision. The deck keeps
`chgtol=1e-17` and `itl4=100`, and runs the clock phase at code 48 so that the latch is never
near balance while the clocks run.

## Still open at ss_cold
With the capacitors in, ss_cold ran past the clock phase but stopped at 1.649 us, and again at
1.521 us, each time in a ramp window where the filter voltage crosses the comparator's threshold,
about 70 ps after the REF edge. There the latch starts its evaluation almost exactly balanced, and
at ss_cold it regenerates slowly. 20 fF on inp and inn did not remove it (the 1.521 us stop) and
shrank the trim step to 0.21 mV at tt, so they were taken out again. The KLU solver (`option klu`) did not reach the first operating point at ss_cold. The other
corners complete.
Runs: `signoff sim signoff/aucqua.toml ddet --corner ss_cold --out build/sims/ddet_ss_cold` on
commits 6cd3f23 with the ladder capacitors in the working tree, and 1175f67.

## Cause at ss_cold
The run was repeated with the latch's nodes saved and stopped at 1.5252 us, 75 ps after a REF
edge, with sig minus refs at +29 uV (threshold at code 64). The precharge was complete (dp, dn, xn
and xp within 0.1 mV of VDD at the edge), and the tail sat at 0.207 V, charged through the input
pair while the tail device was off. At ss_cold the integrating nodes dp and dn reached the tail
(0.01 V) while xn and xp were still both near mid-rail and only 3 to 11 mV apart, so the latch then
regenerated from its balanced point with both outputs falling at 11 V/ns. The solver had grown its
step to 7.7 ps there, 85 mV per step, and the next step did not converge at any size. Decisions
with 130 uV or more of input had split xn and xp by 10 mV or more at the same moment and ran
through at steps of 12 ps.

## Fix at ss_cold
The deck sets `trtol=1` (from 7), which shortens the steps only where the truncation error
limits them, that is through the latch's evaluations. With it the ss_cold transient ran to the
end (2.43 us), but the operating point for the leakage that follows it failed with a timestep too
small at node cki, so the run is still void and both ss_cold rows stay pending. That operating
point has not been examined. The run took about 13.5 CPU minutes at ss_cold. A second run that
also raised the transient's largest step from 20 to 50 ps gave the same figures and saved no
time, so it was not kept. The ramp parts of the deck of ac2c82d, each a transient of its own,
run at 50 ps (doc/failures/ci-cpu-aim.md, attempt 17). Neither tt nor ff_hot has been run again with `trtol=1`.
Runs: `signoff sim signoff/aucqua.toml ddet --corner ss_cold --out build/sims/ddet_ss_cold_a`
(and `_b` for the 50 ps step) on the working tree of branch ddet2 over 2ea1e5e.

## Leakage operating point at ss_cold
The operating point that stopped the ss_cold run needed more than the default 100 Newton
iterations. Its cause and fix (`itl1=500`) are in doc/failures/ddet-cold-operating-point.md, and
with them the ss_cold run gives every figure (threshold 0.019%, trim margin 7.7 mV).
