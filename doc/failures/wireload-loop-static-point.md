# Loop static point at ss_cold with doubled wire loads

## Symptom
With cwire at 0.3f (`signoff sim signoff/aucqua.toml loop -D wireload=spice/wire_doubled.spice`,
commit 28129a0) the loop bench stopped at ss_cold in its static point, the operating point of bias,
regulator, detector, pump and filter that starts the transistor loop, with "trouble with node vbg".

## Cause
The doubled load moved the ring's bands, so the start VCTRL was 0.362 V where it is 0.334 V at the
nominal load. Rerun by hand from the run folder's deck, header and cells, the operating point
converged with VCTRL at 0.334 V, and at 0.362 V once `.options itl1=500` was added, with the same
solution. The capacitors are open in an operating point, so the wire load reaches it only through
VCTRL. This is the bias cell's operating point at ss_cold with little Newton margin, which the
model's preset deck met too (doc/failures/model-presets-operating-point.md).

## Fix
Not made. The static point in benches/loop.py should not rest on a bare `op` at ss_cold, for example
by a power-up from zero as the preset deck now does, and the change must then run through CI. Listed
in signoff/pending (wireload-loop-static-point).
