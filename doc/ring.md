# Ring oscillator

The ring is a three-stage pseudo-differential oscillator on the regulated 0.55 V rail VRING. It runs from
3.0 to 4.0 GHz in the loop, which it covers with 32 capacitor bands and the control voltage VCTRL. The
leaf cell is ring_stage (cells/ring_stage.sch), and spice/ring.spice joins three stages into the ring.
Every figure on this page comes from the schematic netlists (build/cells/ring_stage.spice and
build/cells/dlatch.spice with spice/ring.spice and spice/div2.spice), simulated by the ring bench.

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
CKP and CKN and the dummy latches inside the ring. The current is the ring's own rail current, dummy latches
included, at its highest point. The CPU time is that of the whole bench (Python and both ngspice runs) on a
machine shared with other simulations. An earlier tt run of the same circuit on a quieter machine took 162 s.

| Corner | f_low (GHz) | f_high (GHz) | Worst overlap (% of step) | Kvco (GHz/V) | Kvco at 3 GHz (GHz/V) | Chord ratio | Rail sensitivity (%/%) | Current (mA) | Bench CPU time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.869 | 5.306 | 354 | 1.10 to 2.54 | 1.62 | 0.85 to 1.14 | 0.31 | 2.25 | 206 |
| ss_hot | 1.467 | 4.428 | 248 | 0.74 to 1.86 | 1.41 | 0.84 to 1.05 | 0.32 | 1.84 | 212 |
| ss_cold | 1.486 | 4.654 | 293 | 0.84 to 2.25 | 1.66 | 0.60 to 1.42 | 0.43 | 1.79 | 237 |
| ff_hot | 2.552 | 6.292 | 386 | 1.31 to 2.68 | 1.42 | 0.76 to 1.06 | 0.38 | 3.02 | 178 |
| ff_cold | 2.543 | 6.562 | 480 | 1.55 to 3.33 | 1.71 | 0.65 to 1.34 | 0.41 | 2.89 | 175 |

Kvco here is the slope from VCTRL 0.15 to 0.50 V in each band. Every band spans at least 3.4 band steps at
every corner, and at least 1.45 times twice the sum of its step and 31 MHz. Band steps run from 31 MHz at
the bottom of the slow corners to 195 MHz at the top of the fast ones.

The Kvco above 2.5 GHz/V belongs to the bands above about 5.5 GHz at the fast corners, which the loop does
not use. The chord ratio meets its target of 0.85 to 1.15 only at tt, and ss_hot misses it by 0.01. At
ss_cold the local Kvco dips to 0.60 of the chord near 0.275 V and rises to 1.42 near 0.425 V, because the
thresholds of both the footer and the bleeder are high when cold. At ff_hot it falls to 0.76 of the chord at
0.475 V, where the footers no longer limit the falling edge.

### Bands and control voltage for the loop frequencies

| Corner | 3.0 GHz | 3.5 GHz | 4.0 GHz |
|---|---|---|---|
| tt | band 17 at 0.322 V | band 22 at 0.337 V | band 26 at 0.334 V |
| ss_hot | band 24 at 0.284 V | band 27 at 0.368 V | band 30 at 0.367 V |
| ss_cold | band 23 at 0.348 V | band 27 at 0.339 V | band 30 at 0.331 V |
| ff_hot | band 4 at 0.325 V | band 12 at 0.318 V | band 18 at 0.310 V |
| ff_cold | band 5 at 0.311 V | band 12 at 0.333 V | band 18 at 0.322 V |

### Band table at tt

Frequencies in GHz at VCTRL 0.15, 0.325 and 0.50 V.

| Band | 0.15 V | 0.325 V | 0.50 V |
|---|---|---|---|
| 0 | 1.869 | 2.047 | 2.253 |
| 4 | 2.019 | 2.212 | 2.436 |
| 8 | 2.201 | 2.410 | 2.653 |
| 12 | 2.411 | 2.641 | 2.908 |
| 16 | 2.650 | 2.929 | 3.226 |
| 20 | 2.990 | 3.274 | 3.607 |
| 24 | 3.396 | 3.717 | 4.096 |
| 28 | 3.918 | 4.289 | 4.721 |
| 31 | 4.416 | 4.827 | 5.306 |

The bench prints the full table of all 32 bands at each corner.

## Bench

benches/ring.py runs two ngspice decks at one corner. The first finds the lowest frequency of bands 0 and 31,
which sets how long each later point lasts. The second is a single transient in which the band bits, VCTRL
and VRING step through every point in turn, so the ring starts once. Each point lasts 80 ps of settling and
then 1.15 times the period expected at that band's lowest frequency. The frequency of a point comes from the
differential zero crossings inside its window, each counting as half a period (benches/ring_measure.py).

| Points | Bands | VCTRL (V) | VRING (V) |
|---|---|---|---|
| range and Kvco | all 32 | 0.15, 0.325, 0.50 | 0.55 |
| chord ratio | 0, 15, 31 | 0.15 to 0.50 in steps of 0.05, and 0.325 | 0.55 |
| rail sensitivity | 0, 15, 31 | 0.325 | 0.5555 and 0.5445 |

The chord ratio is the local slope at 0.175 to 0.475 V, each taken over plus and minus 25 mV, divided by the
chord from 0.20 to 0.45 V. The overlap of two bands adjacent in frequency is the top of the lower band less
the bottom of the upper one, as a share of the difference of their frequencies at 0.325 V. The rail
sensitivity printed is the worst of the three bands.
