# Operating points at -40 C with the detector or the adjusters in the netlist

## Symptom
The CI run of 57dc927 failed its spec check. Rerun one bench at one corner, three operating points
failed with "Transient op failed, timestep too small" after dynamic gmin, true gmin and source
stepping had each failed:
- the ddet bench's leakage operating point at ss_cold (trouble with node cki), after its
  transient had run to the end;
- the ddet bench's power run at ff_cold and at ss_cold (trouble with node pi), after the
  transient and the leakage point had given their figures;
- the loop bench's lock probe at ss_cold (trouble with node vbg), so the loop bench exited with 1
  and gave no lock_count, lock_sign or model_agreement there.

## Cause
Leakage operating point and lock probe. The converged point (reached with more iterations) shows
ddet nodes that only subthreshold leakage sets: the StrongARM tail at 0.337 V while its device
is off, and chains of nodes between series off transistors whose voltages halve from node to
node (0.46, 0.91, 1.8, 3.6 mV and 23 to 365 mV). At -40 C their conductance is so small that
Newton from the starting guess needs several hundred iterations, more than the default of 100
(itl1), and each stepping then fails too. The lock probe of the whole macro at ss_cold converged
with the ddet instance removed from the netlist, and failed with it in, whether DDET_EN was high or
low. A 1 G shunt on every node (rshunt=1e9) or itl1=500 each let the point converge.

Power run. Its clock sources all started low, so at time zero each buffer saw IN and INB both low,
a state that never occurs in use. Both input devices are off, and A and AB are left to leakage and
to the adjuster's feedback from OUT. The same point converged when pib and pqb start high, or with
itl1=500.

## Fix
benches/ddet.sp sets `itl1=500`, and its power run starts the sources of pib and pqb high, with the
same edges after 100 ps as before. The loop bench's transient decks set `itl1=500`. A converged
point is the same with either limit, so the figures at the corners that passed are unchanged.

Runs: `signoff sim signoff/aucqua.toml ddet --corner ss_cold` and `--corner ff_cold`, and
`signoff sim signoff/aucqua.toml loop --corner ss_cold`, on 57dc927 and then on the fixed tree;
the failing points were repeated alone from the run folders' decks with the nodes printed.
