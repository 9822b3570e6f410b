# Bandwidth at ss_hot with R and C at their low ends

## Symptom
At the crossing of ss devices at 125 C and VDD = 0.665 V with R and C at their low ends
(`signoff sim signoff/aucqua.toml model --corner ss_hot --at rscale=0.8 --at cscale=0.9`, model fed
by schematic blocks, commit 9b1156a), model_cases is 11 against a limit of 0. The three cold starts
lock in 2.73 to 2.98 us with code 47 at every ratio, and give 12.17, 12.02 and 12.63 MHz with 58.3
to 58.8 degrees of margin, just inside row 3. Three targets of the band-step sweep lock at 10.97 to
11.56 MHz, and every point of the window sweep lies under its 13 MHz floor (12.63 MHz in band 24
and 9.96 MHz in band 23). At ss_hot itself the same cases give 15.4 to 16.2 MHz with codes of 25 to
27 (CI run of 4d3c478).

## Cause
Three effects add up at this crossing.

The ring's gain halves. Each stage's pull-down is the always-on resistor R1 (200 ohm × rscale)
beside the VCTRL footer. At 160 ohm with slow, hot devices R1 carries a larger share of the stage
current, and the share that VCTRL controls shrinks. The model bench's curves give a local Kvco of
0.86, 0.98 and 1.14 GHz/V at the three lock points, against 1.51, 1.73 and 1.95 GHz/V at ss_hot.
The pump bench at the same crossing reads 0.93 GHz/V for band 16 and 1.06 GHz/V for band 21 at
VCTRL = 0.325 V.

The trim answers with code 47, because the count difference between VPRE_LO and VPRE_HI falls to
23, 27 and 31 counts against 42, 50 and 54 at ss_hot. The unit current follows the resistor as
designed (IBL is 7.81 uA here and 5.20 uA at ss_hot, and its product with the filter resistor is
36.9 mV against 36.8 mV).

The pump does not deliver that code. The model bench's pump deck was rerun as an operating point
with UP on at VCTRL = 0.325 V and the nodes VBN, VBP, the weight outputs, PS, NS and VNX printed,
here and at ss_hot with the netlist of the CI run of 4d3c478:

| Code | UP current, this crossing | share of code × I_u | UP current, ss_hot | share of code × I_u |
|---|---|---|---|---|
| 24 | 152 uA | 0.81 | 117 uA | 0.94 |
| 47 | 192 uA | 0.52 | 170 uA | 0.70 |

At code 47 PS sits at 0.560 V, so the UP switch NMPU (16 fins) drops 0.235 V and leaves 0.105 V
across the source stack, which is in triode. This is the loss of
doc/failures/pump-code-linearity.md, made worse here by a 50% larger unit current at the low
supply. The replica loop trims DN to the same current, and the pump bench's UP to DN mismatch over
0.15 to 0.50 V reaches 9.0% at this crossing.

The model takes the current at code 47 by linear interpolation between its curves at codes 24 and
63, which gives 4.5 uA per code at 0.325 V against the 4.1 uA of the operating point. Its
bandwidths at this crossing are therefore about 10% high, and the three cold starts would sit near
11 MHz (estimate, not run).

## Attempts
One operating point, with NMPU doubled to 32 fins and nothing else changed, raised UP at code 47 to
259 uA (0.71 of code × I_u) and at code 24 to 173 uA (0.93). DN did not move, because the replica's
RPU (4 fins) was not scaled with it.

A full resize of the pump and its bias diodes then removed the eleven failed cases at this crossing
(bandwidth 18.72, 19.31 and 19.21 MHz), but it broke the loop bench's operating points at ss_cold
and ff_cold in CI and was taken back (doc/failures/pump-code-linearity.md, Attempt).

Two resizes of the steering switches alone followed, with the bias cell left as it is. Both were
run on clones of commit ce0f9fa with cells/cp.sch changed (the design column is a run of that
commit as it is), and each was checked with the model bench
at this crossing, the pump bench, and the start of the loop bench at N = 7 (band choice, start run,
static point and probe, benches/loop.py's functions run from a small driver with a corner header of
the usual form) at ss_cold (band 27, code 24) and ff_cold (band 12, code 22). The currents below are
operating points of the model bench's pump deck at this crossing with UP or DN on at VCTRL =
0.325 V.

| Run | Design | A: switches twice | B: UP switches four times, DN twice |
|---|---|---|---|
| Devices (fins) | MPU, MPD 16, RPU 4, MNU, MND 16, RNU 4 | MPU, MPD 32, RPU 8 | MPU, MPD 64, RPU 16, MNU, MND 32, RNU 8 |
| UP and DN at code 24 | 152 and 153 uA (0.81) | 173 and 174 uA (0.92) | 180 and 180 uA (0.96) |
| UP and DN at code 47 | 192 and 213 uA (0.52, 0.58) | 259 and 261 uA (0.71) | 297 and 306 uA (0.81, 0.83) |
| model_cases at this crossing | 11 | 3 | 0 |
| Bandwidth, cold starts | 12.14 to 12.71 MHz | 14.44 to 14.92 MHz | 16.18 to 16.68 MHz |
| Bandwidth, band-step sweep | 10.95 to 12.41 MHz | 13.06 to 14.71 MHz | 14.88 to 16.44 MHz |
| Bandwidth, window phase (13 to 20 MHz) | 9.97 to 12.71 MHz | 11.83 to 14.92 MHz | 13.44 to 16.68 MHz |
| Pump bench, ss_hot | met (doc/pump.md) | no figures (operating point) | met, spur -62.2 dBc, mismatch 1.35% |
| Pump bench, ff_cold | met (doc/pump.md) | no figures (operating point) | met, spur -66.2 dBc, mismatch 0.26% |
| Loop start, ss_cold, VCTRL 0.3328 V | static point fails, converges 1 mV away | converges | converges |
| Loop start, ff_cold, VCTRL 0.3349 V | converges | converges | probe fails at every start |

The model figures come from `signoff sim signoff/aucqua.toml model --corner ss_hot --at rscale=0.8
--at cscale=0.9` (model fed by schematic blocks) and the pump figures from `signoff sim
signoff/aucqua.toml pump --corner NAME` (schematic). Phase margins are 58.1 to 59.9 degrees with A and
59.3 to 60.3 degrees with B, and lock times 2.73 to 3.04 us.

A does not reach the window phase cases. Three of the eight phases pick band 23, which meets the
target at VCTRL = 0.401 V with a local Kvco of 0.98 GHz/V, and give 11.83 MHz against the floor of
13. It also stops the pump bench at ss_hot and at ff_cold in its first deck (pump_operating), where
ngspice prints "singular matrix: check node n.xb1.nmibla#t" (n.xb2.nmibla#t at ff_cold) during
dynamic gmin stepping, which the bench takes as a failure. The ss_hot deck with the design's cells
completes its gmin stepping without the warning.

B clears every case at this crossing and meets the pump bench at ss_hot and ff_cold with less spur
and mismatch than the design (-57.4 dBc and 2.19% at ss_hot, -64.1 dBc and 0.36% at ff_cold).
At tt, ss_cold and ff_hot its pump bench met every row as well (spur -72.4, -72.9 and -71.2 dBc,
mismatch 0.86%, 0.50% and 0.64%, enable sign 1). At ff_cold the static point converges, but the
probe's operating point fails at all five start values of the bench (0.3329 to 0.3369 V) and at
0.310, 0.320 and 0.345 V, with "Timestep too small, trouble with node vbg" after gmin and source
stepping fail, and it still fails with `.options itl1=500`. The design's cells converge with the same driver and header. This is the
failure that ended the full resize, so the loop bench would stop at ff_cold with B as it did then.
Note that the static point is fragile with the design's cells too: at ss_cold it fails at the
driver's start of 0.3328 V with the same message and converges at 0.3318, 0.3338 and 0.3348 V or
with itl1=500, as with the doubled wire load (doc/wireload.md). The probe of B at ff_cold fails over
a span of 35 mV, which is more than that fragility.

The three-count trim of doc/failures/bandwidth-band-position.md (attempt 4) does not help here on
its own. Its cases rerun through the logic on the params.json of the design's run give 11 failures
with its code ceiling of 50 (bandwidth 10.11 to 12.84 MHz) and 27 without it, since A = 215 asks
for codes 54 to 63. On the params.json of B's run it gives no failure (13.89 to 17.30 MHz, every
code 50).

## Attempt 4: the up source trimmed at VCTRL
The mirrors were kept, and both pump currents are now trimmed at the operating VCTRL
(doc/pump.md). The UP source is 1.5 times too large and is bled down by amplifier C until a
quarter-scale reference branch carries a copy of the bias diode's current with its output at
VCTRL. The DN sink follows UP through the replica loop as before. The bias copies are steered into a
dump diode while their bit is low, so that their switches do not leak into VBN at 125 C. The bias
diodes, the sources, the replicas and the switches were widened with them (NMOS diode 96 fins,
PMOS diode 64, UP source 384, DN sink 544, MPU 128, MNU 64).

The pump bench now prints iu_spread_pct, the largest difference of the current per unit of code
between codes 8 and 63 over VCTRL 0.20 to 0.45 V, UP or DN. At this crossing it is 2.93%
(`signoff sim signoff/aucqua.toml pump --corner ss_hot`, which also runs this crossing for the row
pump_iu_spread_crossing, commit f4b4a00, schematic). The model bench's pump sweep there gives
8.06 uA per unit at code 63 and VCTRL = 0.45 V against 8.21 uA at code 8, and a hand operating
point of bias and pump at that point showed about a quarter of the UP source bled off, so the
source still has room. The pump bench met every row at all five
corners (doc/pump.md).

The model bench at this crossing (`signoff sim signoff/aucqua.toml model --corner ss_hot --at
rscale=0.8 --at cscale=0.9`, commit f4b4a00, model fed by schematic blocks) now fails on the other
side. Every trim stops at the code ceiling of 50, the cold starts give 21.08 to 21.82 MHz with
59.8 to 60.0 degrees of margin and lock within 3.33 us, and the band-step sweep gives 19.86 to
21.35 MHz. Five of the eight window phases lock in band 24 at VCTRL = 0.272 V, where the local
Kvco is 1.15 GHz/V, and give 21.08 MHz against the window sweep's ceiling of 20 MHz, so
model_cases is 5. The three phases in band 23 (VCTRL = 0.401 V, 0.98 GHz/V) give 18.60 MHz.

At tt, ss_cold and ff_cold the same change met every gated row of the model bench
(`signoff sim signoff/aucqua.toml model --corner NAME`, commit f4b4a00) with model_cases 0. The
cold starts gave 18.43 to 19.12 MHz, 15.18 to 17.36 MHz and 17.62 to 19.61 MHz, with at least
61.4, 61.4 and 60.2 degrees of margin and lock within 3.32, 3.32 and 3.06 us. The model bench was
not run at ss_hot and ff_hot.

Code 50 with the 7.96 uA unit, R = 4.72 kΩ and that Kvco gives Icp·R·Kvco/(2π·2N) = 21.5 MHz at
N = 8, so the model reads the pump as the bench does. The trim takes its gain from the counts
between VPRE_LO and VPRE_HI (504 and 535 counts in band 24), which average the ring's slope over
0.20 to 0.45 V. At this crossing the slope at 0.272 V is well above that average, so the trim asks
for more code than the lock point needs, and the ceiling at 50 limits it. With the pump short of
its code, as in run B, that error was hidden.

## Fix
The pump part is made (commit f4b4a00). The crossing itself stays open, because the trim's gain
estimate, not the pump, now sets the bandwidth at this corner. A trim that measures the gain near
the lock point, or a ring whose slope varies less over the preset range at the slow hot corner, is
needed. The case is listed in signoff/pending under the row model_cases_crossing.
