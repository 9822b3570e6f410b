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
The static point is now a power-up from zero with PRE_EN high, as the model's preset deck does
(doc/failures/loop-static-point-power-up.md). With it the loop bench at ss_cold with the doubled
wire load reaches its closed-loop run (build/cosim/ss_cold_wire2, doc/wireload.md).
