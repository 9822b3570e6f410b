# Doubled wire loads

No analog block is drawn on ASAP7, so this study stands in for a layout. Every local net of the
schematics carries an estimated wire capacitance of `{cwire*cscale}` (doc/devices.md), with cwire
0.15f in CI. The study runs every bench at every corner with cwire at 0.3f and compares each row's
worst figure and its margin with the CI run at 0.15f.

The wire load is chosen by the `wireload` variable of signoff/aucqua.toml, which names the include
that sets cwire (spice/wire.spice for 0.15f, spice/wire_doubled.spice for 0.3f). `make wireload`
runs the ring, divider, divn, pump, model and loop benches at every corner with
`-D wireload=spice/wire_doubled.spice` and writes the table below with benches/wireload_table.py
from the two runs' spec/values.csv. The logic bench has no wire load and is left out. The study is
outside CI.
