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

## Results

The 0.15f column is the `signoff run signoff/aucqua.toml` of `.ci/run` in a fresh clone of commit
28129a0. The 0.3f column is `signoff sim signoff/aucqua.toml BENCH -D wireload=spice/wire_doubled.spice`
at every corner, for the loop, model and pump benches on a clone of the same commit, and for the
ring, divider and divn benches on a clone of commit 5f02527, whose cells and benches for those
three are the same as 28129a0's. Every figure comes from the schematic, or from the model fed by
block simulations of the schematic, and the margin is the distance to the nearer limit (negative
where the limit is missed). The table was written by benches/wireload_table.py from the runs'
spec/values.csv, with the four loop rows at 0.3f filled in by hand from the loop bench's logs,
because the bench stopped at ss_cold there (below). The flow rows are left out.

| Row | Limit | 0.15f worst | Margin | 0.3f worst | Margin |
|---|---|---|---|---|---|
| ring_low | at most 3 GHz | 2.546 (ff_hot) | 0.454 | 2.54 (ff_hot) | 0.46 |
| ring_high | at least 4 GHz | 4.427 (ss_hot) | 0.427 | 4.332 (ss_hot) | 0.332 |
| ring_overlap | at least 20 % | 245.7 (ss_hot) | 225.7 | 242.1 (ss_hot) | 222.1 |
| lock_time | at most 5 us | 3.062 (ss_hot) | 1.938 | 3.062 (ss_hot) | 1.938 |
| bandwidth | at least 12, at most 25 MHz | 14.34 (ss_cold) | 2.34 | 15.37 (ff_cold) | 3.37 |
| phase_margin | at least 45 deg | 59.97 (ff_cold) | 14.97 | 59.77 (ss_cold) | 14.77 |
| random_jitter | at most 4 ps | 2.028 (ss_hot) | 1.972 | 2.141 (ss_hot) | 1.859 |
| random_jitter_stretch (stretch) | at most 3 ps | 2.028 (ss_hot) | 0.972 | 2.141 (ss_hot) | 0.859 |
| ref_spur | at most -35 dBc | -57.37 (ss_hot) | 22.37 | -56.43 (ss_hot) | 21.43 |
| supply_jitter | at most 12 ps | 1.183 (ss_hot) | 10.82 | 1.184 (ss_hot) | 10.82 |
| supply_jitter_stretch (stretch) | at most 6 ps | 1.183 (ss_hot) | 4.817 | 1.184 (ss_hot) | 4.816 |
| quadrature | at most 3 deg | 2.187 (ss_cold) | 0.813 | 2.179 (ss_cold) | 0.821 |
| divider_low | at most 3 GHz | 0.06922 (tt) | 2.931 | 0.06922 (tt) | 2.931 |
| divider_high | at least 4 GHz | 10.31 (ss_hot) | 6.31 | 10.31 (ss_hot) | 6.31 |
| divider_prediction (stretch) | at most 20 % | 45.05 (ff_hot) | -25.05 | 41.59 (ff_hot) | -21.59 |
| power | at most 20 mW | 2.173 (tt) | 17.83 | 2.175 (tt) | 17.83 |
| lock_typical | at most 10 ps | 2.521 (tt) | 7.479 | 2.497 (tt) | 7.503 |
| lock_corners | at most 10 ps | 3.869 (ss_hot) | 6.131 | 2.497 (tt), ss_cold not measured | 7.503 over four corners |
| lock_count | at most 0 | 0 (tt) | 0 | 0 at four corners, ss_cold not measured | 0 |
| lock_sign | at least 1 | 1 (tt) | 0 | 1 at four corners, ss_cold not measured | 0 |
| model_agreement | at most 20 % | 17.2 (ss_hot) | 2.8 | 19.36 (ss_hot), ss_cold not measured | 0.64 over four corners |
| logic_bench | at most 0 | 0 (tt) | 0 | no wire load |  |
| logic_calibration_fault | at least 1 | 1 (tt) | 0 | no wire load |  |
| logic_reset | at most 0 | 0 (tt) | 0 | no wire load |  |
| model_cases | at most 0 | 1 (ss_cold) | -1 | 1 (ss_cold) | -1 |
| pump_enable_sign | at least 1 | 1 (tt) | 0 | 1 (tt) | 0 |

Doubling the wire load lowers the ring's top frequency by 2% (4.427 to 4.332 GHz at ss_hot) and
moves every other row by a few percent or less. The bandwidth's worst case moves from ss_cold to
ff_cold because the ring's bands shift and the search picks other bands, and random jitter rises
by 6% at ss_hot, mostly from the ring. The divider, the pump and the supply paths barely move.
divn has no row. At 0.3f its ratio error was 0 and it divided from 0.5 to 10 GHz, the ends of its search, at every corner. The rows that fail at 0.15f fail
at 0.3f too and for the same reasons: model_cases at ss_cold and the stretch row
divider_prediction at ff_hot.

At 0.3f the loop bench of 28129a0 stopped at ss_cold before its transistor run, in its static
point (the operating point of bias, regulator, detector, pump and filter that starts the loop),
with "trouble with node vbg". The doubled load moved the ring's bands, so the start VCTRL was
0.362 V where it is 0.334 V at 0.15f, and rerun by hand the operating point converged at 0.334 V,
or at 0.362 V with `.options itl1=500` (doc/failures/wireload-loop-static-point.md). The loop now
starts from the preset, with VCTRL at VPRE, and the same bare operating point with PRE_EN high
still failed at ss_cold with the load of band 28 while it converged with those of bands 26 and 27.
The static point is therefore no longer an operating point. Its supply ramps up from zero with
`uic` and the filter charges through the presets for 250 ns, the same fix as in the model's preset
deck (doc/failures/loop-static-point-power-up.md).

With that change the loop bench ran through at ss_cold with the doubled load
(`signoff sim signoff/aucqua.toml loop --corner ss_cold -D wireload=spice/wire_doubled.spice --out build/cosim/ss_cold_wire2`,
working tree of 2026-12-21, schematic, 25 settling cycles). The power-up with the 1 ns ramp
stopped with a time step too small, and the 5 ns ramp passed, with VPRE, VCTRL and C1 at 0.3244 V,
VRING at 0.5523 V and every held node within 0.5 mV over the last 20 ns. The probe and the closed
loop ran, and the logic released the loop on the chosen edge with band 27 and code 24. The ring
ran 72 MHz (2.1%) slow at the preset, and DIV lagged by up to 190 ps on the fifth cycle.

| Figure | Value |
|---|---|
| lock_err_ps | 26.9 (fails the 10 ps rows) |
| count_err | 0 |
| sign_ok | 1 |
| power_mw | 1.70 |
| step_err_pct | 12.2 |

The lock error is the tail of that frequency error. Within the same waveform the spread falls by
about 1.55 times for every five more settling cycles (41.5 ps with 20 cycles), so the 45 cycles
that the bench then settled would give about 3 ps, an estimate. The static point itself no longer
fails at this crossing.

The loop bench now makes the two runs of doc/loop.md. At ss_cold with the doubled load
(`signoff sim signoff/aucqua.toml loop --corner ss_cold -D wireload=spice/wire_doubled.spice --out build/coord/two_ss_cold_wire2`,
working tree of 2026-12-21, schematic, 45 settling cycles) the model chose band 27 and code 22, the
behavioural ring ran 66 MHz slow at the preset, and the logic released the loop on the chosen edge.

| Figure | Run | Value |
|---|---|---|
| lock_err_ps | settling | 6.01 |
| count_err | lock | 0 |
| sign_ok | lock | 1 |
| power_mw | lock | 1.68 |
| step_err_pct | lock and model | 6.75 |

Every loop row is met there. The bench took 1239 s of CPU.
