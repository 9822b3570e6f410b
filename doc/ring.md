# Ring oscillator

The ring is a three-stage pseudo-differential oscillator on the regulated 0.55 V rail VRING. It runs from
3.0 to 4.0 GHz in the loop, which it covers with 32 capacitor bands and the control voltage VCTRL. The
leaf cell is ring_stage (cells/ring_stage.sch), and spice/ring.spice joins three stages into the ring.
Every figure on this page comes from the schematic netlists (build/cells/ring_stage.spice,
build/cells/dlatch.spice and build/cells/lvlup.spice with spice/ring.spice, spice/div2.spice and
spice/outputs.spice), simulated by the ring bench.

## Ports

| Port | Direction | Function |
|---|---|---|
| VRING | supply | ring rail, 0.55 V from the regulator |
| VSS | supply | ground |
| VCTRL | input | control voltage from the loop filter, 0.15 to 0.50 V, frequency rises with it |
| BAND4 to BAND0 | input | band code in full-swing VDD logic, code 31 is the fastest band |
| CKP, CKN | output | differential clock from the third stage, into the divide-by-two |

## Topology

Each stage has two main inverters, INP to OUTN and INN to OUTP, and two cross-coupled inverters between
OUTP and OUTN. The NMOS sources of the main inverters share one node (SN). Three elements set the current
that SN can sink: a starving footer M5 with its gate on VCTRL, an always-on resistor R1 to VSS, and a PMOS
bleeder M6 from VRING whose gate is also on VCTRL and whose current opposes the footers. The rising edges are
not starved.

A pseudo-differential stage does not invert its differential signal, so spice/ring.spice swaps the pair at
the wrap (the first stage takes CKN on INP and CKP on INN). Each single-ended path then passes three inverters
around the loop. The cross-coupled inverters keep the two halves opposite, so CKP and CKN stay complementary.

The divide-by-two loads CKP and CKN. Its latches draw a DC current out of the clock node while the clock is
low, and their clocked PMOS loads add gate capacitance. spice/ring.spice therefore carries two dummy pairs of
dlatch on the first and second stage outputs, so every stage drives the same load. The loop must connect
one div2 to CKP and CKN and add no other dummy.

## Stage devices

| Device | Role | Fins | Length | Reason |
|---|---|---|---|---|
| M1, M3 | main pull-up PMOS | 60 | 20 nm | unstarved rising edge, sized against M8 and M10 to set the rail sensitivity |
| M2, M4 | main pull-down NMOS | 96 | 20 nm | strong enough to flip the cross pair through the footers |
| M5 | starving footer | 12 | 40 nm | carries Kvco above about 0.3 V |
| R1 | always-on footer | 200 ohm | | sets the lowest frequency and most of the current, with no rail-driven gate |
| M6 | bleeder PMOS | 12 | 40 nm | carries Kvco below about 0.3 V, where M5 is in weak inversion |
| M7, M9 | cross-coupled PMOS | 96 | 20 nm | holds the outputs apart and slows the starved fall as the rail rises |
| M8, M10 | cross-coupled NMOS | 96 | 20 nm | holds the outputs apart and slows the rise as the rail rises |
| C1 to C10 | band capacitors | 2.14 fF x 1, 2, 4, 8, 16 | | one binary set on each output |
| M11 to M20 | band switches, PMOS to VRING | 5 x 1, 2, 4, 8, 16 | 20 nm | off for a high band bit, small off-state load |

The main and cross-coupled inverters use the minimum length. At 40 nm their gate capacitance was about half
of each output's load, which left too small a share for the band capacitors to switch and held the top band
below the range (doc/failures/ring-band-ratio.md). The footer and the bleeder carry the control current and
load no output, so they keep twice the minimum length for lower flicker noise. Every device in the signal
path has four fins or more.

The band switches are PMOS to VRING so that a high band bit, which is 0.7 V and above VRING, turns its switch
off firmly and removes the capacitor. A low bit gives a gate drive of 0.55 V.

## Control

The threshold of nmos_lvt is about 0.27 V at tt and higher when cold, so a footer driven straight from VCTRL
adds little current below 0.25 V. The bleeder covers that end: its gate drive falls as VCTRL rises, so its
slope adds to the footer's (doc/failures/ring-kvco-linearity.md). The always-on resistor carries most of the
current, which holds Kvco near 0.45 times the frequency per volt at every corner.

## Rail sensitivity

The ring's frequency moves by about 0.3 to 0.43 % for 1 % of VRING. Two effects oppose each other. The
unstarved pull-ups speed up with the rail, and the cross-coupled pair, whose strength also grows with the
rail, slows the edge that has to overcome it. The always-on footer is a resistor so that its current does
not follow the rail (doc/failures/ring-rail-sensitivity.md). The pull-up width is the fine adjustment: four
fins less on M1 and M3 lowers the figure by about 0.15 %/%.

## Results

Each row is one run of `signoff sim signoff/aucqua.toml ring --corner NAME` on the schematic, with div2 on
CKP and CKN, the loop's next stage on the outputs of div2 and the dummy latches inside the ring. The current
is the ring's own rail current, dummy latches included, at its highest point. The CPU time is that of the
whole bench (Python and both ngspice runs), as it printed it on a machine shared with other simulations.
The runs were made on a clone of commit 9b1156a with this bench and with lvlup among the ring bench's cells.

| Corner | f_low (GHz) | f_high (GHz) | Worst overlap (% of step) | Kvco (GHz/V) | Kvco at 3 GHz (GHz/V) | Chord ratio | Rail sensitivity (%/%) | Current (mA) | Bench CPU time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.865 | 5.304 | 353 | 1.10 to 2.55 | 1.62 | 0.85 to 1.15 | 0.31 | 2.25 | 117 |
| ss_hot | 1.466 | 4.427 | 246 | 0.74 to 1.87 | 1.41 | 0.83 to 1.06 | 0.32 | 1.84 | 142 |
| ss_cold | 1.475 | 4.654 | 292 | 0.86 to 2.25 | 1.67 | 0.60 to 1.42 | 0.43 | 1.79 | 171 |
| ff_hot | 2.546 | 6.294 | 385 | 1.31 to 2.69 | 1.42 | 0.75 to 1.07 | 0.39 | 3.03 | 130 |
| ff_cold | 2.531 | 6.563 | 475 | 1.57 to 3.34 | 1.72 | 0.65 to 1.33 | 0.41 | 2.89 | 124 |

Kvco here is the slope from VCTRL 0.15 to 0.50 V in each band. Every band spans at least 3.38 band steps at
every corner, and at least 1.44 times twice the sum of its step and 31 MHz (both at ss_hot). Band steps run
from 30 MHz at the bottom of the slow corners to 197 MHz at the top of the fast ones.

The Kvco above 2.5 GHz/V belongs to top bands that start above 4.0 GHz (band 31 at tt, bands 29 to 31 at
ff_hot and 22 to 31 at ff_cold), which the loop does not use. The chord ratio misses its target of 0.85 to
1.15 at every corner, at tt only just (1.1504 in band 31 near 0.425 V) and at ss_hot by 0.02 (0.83 near
0.475 V). At ss_cold the local Kvco dips to 0.60 of the chord near 0.275 V and rises to 1.42 near 0.425 V,
because the thresholds of both the footer and the bleeder are high when cold. At ff_hot it falls to 0.75 of
the chord at 0.475 V, where the footers no longer limit the falling edge. These places were read from the
chord ratio of every point, computed again from each run's staircase.txt.

### Next-stage load

Until this bench carried the next stage, each output of div2 was loaded by 2 fF standing in for the buffers.
The real load moves the ring by a few MHz, well inside every limit. The earlier figures are those of the
same command with the 2 fF load, a 1 ps step and points of 1.15 periods.

| Corner | f_low (GHz), 2 fF | f_low (GHz), next stage | f_high (GHz), 2 fF | f_high (GHz), next stage | Overlap (%), 2 fF | Overlap (%), next stage |
|---|---|---|---|---|---|---|
| tt | 1.869 | 1.865 | 5.306 | 5.304 | 354 | 353 |
| ss_hot | 1.467 | 1.466 | 4.428 | 4.427 | 248 | 246 |
| ss_cold | 1.486 | 1.475 | 4.654 | 4.654 | 293 | 292 |
| ff_hot | 2.552 | 2.546 | 6.292 | 6.294 | 386 | 385 |
| ff_cold | 2.543 | 2.531 | 6.562 | 6.563 | 480 | 475 |

The bench's two other changes also move the figures a little, so at tt the load was measured alone as well,
with the whole divn on I, the 1 ps step and points of 1.15 periods. It lowers every band by 3 to 12 MHz (0.1
to 0.4%), which gives f_low 1.864 GHz, f_high 5.298 GHz and an overlap of 355%. The 2 ps step raises the bands
by 0 to 0.14%. The longer points move f_low and f_high by 1 MHz at most and the overlap by up to 6 points
(379 to 385% at ff_hot).

### Bands and control voltage for the loop frequencies

| Corner | 3.0 GHz | 3.5 GHz | 4.0 GHz |
|---|---|---|---|
| tt | band 17 at 0.326 V | band 22 at 0.340 V | band 26 at 0.337 V |
| ss_hot | band 24 at 0.285 V | band 27 at 0.369 V | band 30 at 0.367 V |
| ss_cold | band 23 at 0.350 V | band 27 at 0.341 V | band 30 at 0.332 V |
| ff_hot | band 4 at 0.330 V | band 12 at 0.323 V | band 18 at 0.314 V |
| ff_cold | band 5 at 0.317 V | band 12 at 0.337 V | band 18 at 0.327 V |

### Band table at tt

Frequencies in GHz at VCTRL 0.15, 0.325 and 0.50 V.

| Band | 0.15 V | 0.325 V | 0.50 V |
|---|---|---|---|
| 0 | 1.865 | 2.043 | 2.249 |
| 4 | 2.012 | 2.208 | 2.431 |
| 8 | 2.190 | 2.404 | 2.648 |
| 12 | 2.400 | 2.635 | 2.902 |
| 16 | 2.667 | 2.922 | 3.220 |
| 20 | 2.983 | 3.268 | 3.601 |
| 24 | 3.389 | 3.711 | 4.090 |
| 28 | 3.912 | 4.283 | 4.718 |
| 31 | 4.411 | 4.825 | 5.304 |

The bench prints the full table of all 32 bands at each corner.

### Planted fault

tests/faults/ring-band-bit3.patch enters the bit 3 band capacitors C7 and C8 at the bit 4 value (34.24f).
Codes 7 and 8, and likewise 23 and 24, then lie nine capacitor units apart instead of one, and the bands
next to those steps no longer meet. On a patched clone of commit 9b1156a with this bench, one
`signoff sim signoff/aucqua.toml ring --corner NAME` at each corner gave these worst overlaps, against the
limit of at least 20%, with f_low and f_high still inside theirs.

| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Worst overlap (%) | -30.2 | -41.7 | -37.7 | -28.4 | -16.4 |

## Bench

benches/ring.py runs two ngspice decks at one corner. The first finds the lowest frequency of bands 0 and 31,
which sets how long each later point lasts. The second is a single transient in which the band bits, VCTRL
and VRING step through every point in turn, so the ring starts once. Each point lasts 80 ps of settling and
then 1.3 times the period expected at that band's lowest frequency, on a straight line in the band code
between bands 0 and 31. A band can run up to 30% slower than that line and still hold one whole period, which
a band capacitor of the wrong weight needs (doc/failures/fault-ring-slow-band.md). The frequency of a point
comes from the differential zero crossings inside its window, each counting as half a period
(benches/ring_measure.py). Both decks use a time step of at most 2 ps, which is at least 76 steps a period
at the fastest band (6.56 GHz at ff_cold).

| Points | Bands | VCTRL (V) | VRING (V) |
|---|---|---|---|
| range and Kvco | all 32 | 0.15, 0.325, 0.50 | 0.55 |
| chord ratio | 0, 15, 31 | 0.15 to 0.50 in steps of 0.05, and 0.325 | 0.55 |
| rail sensitivity | 0, 15, 31 | 0.325 | 0.5555 and 0.5445 |

The chord ratio is the local slope at 0.175 to 0.475 V, each taken over plus and minus 25 mV, divided by the
chord from 0.20 to 0.45 V. The overlap of two bands adjacent in frequency is the top of the lower band less
the bottom of the upper one, as a share of the difference of their frequencies at 0.325 V. The rail
sensitivity printed is the worst of the three bands.

The outputs of div2 drive the loop's next stage, all on div2's own copy of the rail (VRD), so the ring's
current stays its own. VDD is the corner's supply, and band bits high are at VDD.

| Node | Load |
|---|---|
| I, IB, Q, QB | spice/outputs.spice: the four phase buffers, the count buffer and its dummy, each a lvlup to VDD |
| I | ckload, the gate load of the divn clock input that spice/outputs.spice also places on IB, Q and QB |
| CKI, CKIB, CKQ, CKQB | 20 fF spine stub, scaled by cscale |
| CNT, DIV | 2 fF logic input, scaled by cscale |
| DIVR, DIVRB | held at 0 and VRD, so the DIV buffer is still |

The whole divn on I (spice/divn.spice at N = 7, started from the state of the model's divider deck) was run
once at tt in its place, with the 2 ps step and points of 1.15 periods. Its band table agreed with that of
ckload to 1 MHz at every point, and the bench took about half again the CPU (219 s against 146 s), so the
bench keeps ckload. The bench needs lvlup in the netlist that signoff passes it.

## Phase noise

The free-running ring's phase noise is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in transient. model/ring_noise.py measures the impulse sensitivity of the
ring's outputs with small charge kicks in one transient, takes each device's noise from `.noise` at
bias points frozen from the same transient, and adds the two as the noise page describes. The
figures come from the schematic netlists (ring with its dummy latches, div2 on CKP and CKN), with
VCTRL and VRING (0.55 V) held by sources at each ratio's lock point.

| Corner | N | Band | VCTRL (V) | f (GHz) | a (s²/Hz) | b (s³/Hz) | Flicker corner (kHz) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) | P (mW) | FOM (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 17 | 0.317 | 2.999 | 1.69e-17 | 3.17e-12 | 187 | −84.5 | −105.1 | 1.17 | 154.1 |
| tt | 7 | 22 | 0.333 | 3.501 | 1.60e-17 | 3.16e-12 | 198 | −83.3 | −104.0 | 1.17 | 154.3 |
| tt | 8 | 26 | 0.329 | 4.003 | 1.60e-17 | 3.22e-12 | 201 | −82.2 | −102.9 | 1.16 | 154.3 |
| ss_cold | 6 | 23 | 0.347 | 3.001 | 1.96e-17 | 5.89e-12 | 300 | −83.4 | −104.4 | 0.93 | 154.4 |
| ss_cold | 7 | 27 | 0.336 | 3.504 | 1.92e-17 | 5.43e-12 | 284 | −82.2 | −103.2 | 0.93 | 154.6 |
| ss_cold | 8 | 30 | 0.324 | 4.006 | 1.88e-17 | 5.35e-12 | 284 | −81.2 | −102.1 | 0.92 | 154.7 |

Each group of rows came from a study configuration kept outside the repository, which called
`ring_noise` at the lock points of the model bench's cold starts in the CI run of commit 4d3c478.
The model bench now makes the same measurement at every corner and prints it
(model_ring_pn_1mhz_dbc_nN and the lines beside it). P is the power from
VRING of the ring and its two dummy latch pairs, and FOM is −L(1 MHz) + 20 log(f/1 MHz) −
10 log(P/1 mW) from the white term alone. The white term gives κ = 1.78e-8 √s at tt and 1.94e-8 √s
at ss_cold (N = 7), or 0.30 and 0.33 ps of jitter a period.

| Devices (each of the three stages) | Share of a, tt | Share of a, ss_cold | Share of b, tt | Share of b, ss_cold |
|---|---|---|---|---|
| cross-coupled PMOS M7, M9 | 36% | 38% | 13% | 12% |
| cross-coupled NMOS M8, M10 | 29% | 28% | 14% | 15% |
| main pull-up PMOS M1, M3 | 14% | 14% | 65% | 65% |
| always-on footer R1 | 12% | 12% | 0 | 0 |
| main pull-down NMOS M2, M4 | 6% | 6% | 8% | 8% |
| footer M5, bleeder M6 | 1% | 1% | 0.4% | 0.3% |
| divide-by-two and dummy latches | 2% | 2% | below 0.1% | below 0.1% |
| band switches | below 0.1% | below 0.1% | below 0.1% | below 0.1% |

Shares are at N = 7. The cross-coupled pairs set two thirds of the white term, because they conduct
hard through most of each transition, when the outputs are most sensitive. The pull-ups set two
thirds of the flicker term. They are unstarved, at the minimum length, and only one edge direction
passes through each, so their slow noise does not cancel over the cycle. The starving devices carry
little of either term. A longer pull-up would lower the corner but cost the band range
(doc/failures/ring-band-ratio.md).

An ideal inverter ring at its thermal limit reaches a FOM of about 165 dB, some 11 dB better than
this ring. The cross-coupled pairs add noise of their own, and R1 draws a steady current that adds
power but no swing. At 1 MHz the flicker term adds 0.8 dB at tt and 1.1 dB
at ss_cold to the white term.
