# Supply-induced jitter

A sine on the shared VDD reaches the clock outputs by four paths. The ring sees it only through the
regulator, as a ripple on VRING that moves its frequency, and the loop removes the low-frequency
part of the phase that this frequency error builds up. The output buffers and the DIV buffer are on
VDD, so their delays follow it directly. The detector and the pump are on VDD as well, and their
errors enter at the loop's input. The model (model/supply.py) measures each path on the schematic at
the bench's corner and adds them as phasors over the 1 to 100 MHz sweep of row 6.

## Paths

Times are edge delays, positive when an output edge comes later. v is the peak phasor of the
ripple on VDD (5 mV, phase 0), R(f) is the complex transfer from VDD to VRING, and H(f) is the sampled
loop's closed-loop timing transfer from the detector's input to the output.

| Path | Output timing phasor | Measured quantity |
|---|---|---|
| ring | −(S / V_RING) R v / (j2πf) (1 − H) | S, the ring's rail sensitivity (%/%) at the lock point |
| buffers | (b_CKI − H b_DIV) v + (r_CKI − H r_DIV) R v | delay of CKI and DIV per volt of VDD (b) and of VRING (r) |
| detector | H d v | change of REF-to-UP less DIV-to-DN per volt of VDD (d) |
| pump | −H t_rst p v / I_UP | change of UP less DN current per volt of VDD (p), at the lock VCTRL |

The magnitude of the ring path is the budget's Δt_pk = S (5 mV / 0.55 V) 10^(−PSRR/20) |1 − H| / (2πf).
DIV and CKI come from the same lvlup cell with the same 20 fF stub, so below the loop bandwidth the
loop cancels most of the buffers' delay change, and above it the CKI buffer's change passes
unfiltered. A pump mismatch ΔI moves the locked phase by t_rst ΔI / I_UP, where t_rst is the
detector's reset pulse, so a supply-driven mismatch acts as a phase error at the input.

Every path has a known phase. R(f) carries its own, and the buffer, detector and pump changes are
quasi-static, so each has the sign of its measured slope. The paths are therefore added as
phasors, and the result is twice the magnitude of the sum (peak-to-peak). The sum of the paths'
magnitudes is printed beside it as a bound. The sweep has 41 points, log spaced from 1 to 100 MHz,
with 2, 5, 20, 30 and 50 MHz added, and row 6 takes its worst point.

S carries its sign. A ring whose frequency falls as VRING rises has a negative S, and its path
then turns by 180 degrees against the others. At fast devices, −40 C and high R and C the ring
bench reads −0.59 to −0.72 %/% (doc/crossings.md), and there the ring path adds to the buffers'
path, which it partly cancels at the nominal corners.

S is measured at each ratio's own lock point, the band and VCTRL of its cold start, because it
changes from band to band as well as from corner to corner. One ring staircase (lock_rail in the
rail folder of the run) holds each lock point for a point that is thrown away after the band
switch, then at VRING and at VRING ±1%, for at least four ring periods each.
S is the frequency change between the two rail points over the nominal frequency, divided by 2%.
Where the lock point carries no S of its own, `supply_jitter` takes ring.rail_sensitivity from
the parameters.

## Block measurements

`supply_paths(settings, params, folder)` runs five decks at the corner of settings. The ring and
its load are taken at the band that the model's ring staircase chose for N = 7, with VCTRL where
that band gives 3.5 GHz.

| Deck | Circuit | Stimulus | Result |
|---|---|---|---|
| supply_ring | ring and divide-by-two on a VRING source (the ring bench's circuit) | 1% sine near 200 MHz on VRING, whose period holds an even number of ring periods | mean current, incremental conductance and capacitance on VRING, from the Fourier component over one period |
| supply_rejection | two copies of the ldo and bias, VBG through 2 kohm, each loaded by the ring's conductance to a voltage that draws its mean current, beside its capacitance | AC 1 on VDD, the control inputs of one copy on a quiet source and of the other on VDD | R(f) of the copy with the lower rejection at each frequency, 20 points a decade from 1 to 100 MHz with the listed tones |
| supply_buffers | div2 and the outputs level, each phase loaded as in the loop, DIVR from sources with the ring's edge | VDD at nominal, ±20 mV and VRING at ±10 mV, 0.8 ns each | b and r of CKI and DIV |
| supply_pfd | detector loading the pump, bias cell | REF and DIV together at 1 GHz, VDD at ±35 mV for one cycle each | d |
| supply_pump | bias and two pumps with UP or DN held on | DC sweep of VCTRL from 0.15 to 0.50 V at VDD ±20 mV | p per unit of code |

The ring's small-signal load is its incremental conductance, not its mean voltage over its mean
current. At tt the ring and divide-by-two draw 2.29 mA at 0.55 V (240 ohm) but take 11.8 mS
(85 ohm) for a change of VRING, because their current grows much faster than the rail. Their
capacitance on VRING is 0.05 to 0.23 pF, small against the regulator's 50 pF.

Edge times are mid-supply crossings at the nominal VDD. Half of the actual VDD would track the
threshold of a receiver on the same rail and gives a buffer slope near 1 ps/V instead of 19 ps/V at
tt, so the fixed threshold is the larger of the two. The detector runs at 1 GHz instead of 250 MHz
to stay inside the CPU budget. Its slope is below 5 ps/V at both rates, and the detector path stays
below 0.04 ps.

Not modelled are VBG's own supply rejection (VBG is an input of the IP), the band bits' gate
coupling into the ring's capacitor switches, the supply coupling of the pump's off devices into
VCTRL, and divn's delay change with VRING.

## Use in the model bench

`supply_jitter(params, paths, lock, closed_loop)` takes the block parameters, the paths of
`supply_paths`, the lock point (`band`, `vctrl`, `icp`, `f_ring_hz`, and `rail_sensitivity` where it
was measured there) and a function that returns H(f) for a frequency in Hz. It raises SupplyError on a missing or garbled input, a rejection curve that
does not span the sweep, or an H that is not finite.

| Key | Contents |
|---|---|
| sij_pp_ps | peak-to-peak of the phasor sum at the worst frequency, ps |
| worst_hz | that frequency |
| phase_deg | phase of the sum there, against a ripple of cos(2πft) |
| ring, buffers, detector, pump | each path's peak-to-peak at worst_hz, ps |
| magnitude_sum_pp_ps, magnitude_worst_hz | worst of the sum of the paths' magnitudes, and where |
| rail_sensitivity | S that was used |
| curve | the sweep, with the sum's peak-to-peak and phase and each path's peak-to-peak |

## Results

From the model bench of the `signoff run signoff/aucqua.toml` of `.ci/run` in a fresh clone of
commit 10fffe6, at the lock points of the cold starts (model fed by schematic block measurements):

| Corner | sij_pp_ps at N = 6, 7, 8 | Worst | Worst frequency | Rejection at 1, 10, 30, 100 MHz |
|---|---|---|---|---|
| tt | 0.277, 0.278, 0.277 | 0.278 ps | 100 MHz | 54.3, 55.7, 52.5, 34.4 dB |
| ss_hot | 1.183, 1.179, 1.179 | 1.183 ps | 100 MHz | 51.2, 44.6, 35.5, 21.3 dB |
| ss_cold | 0.412, 0.410, 0.402 | 0.412 ps | 100 MHz | 57.6, 51.8, 42.2, 29.0 dB |
| ff_hot | 0.438, 0.435, 0.436 | 0.438 ps | 100 MHz | 50.9, 49.3, 42.7, 30.8 dB |
| ff_cold | 0.365, 0.395, 0.425 | 0.425 ps | 8.9 to 10 MHz | 48.1, 47.4, 48.2, 41.2 dB |

Row 6 (at most 12 ps) and its stretch (6 ps) are met at every corner. The rejection curves of that
run are drawn in doc/plots/regulator_rejection.png (`make rejection-plot`).

### Rail sensitivity at the lock points

`signoff sim signoff/aucqua.toml model --corner CORNER` (schematic), with the model bench of commit
d3a32da run from its working tree, one run a corner. X4 is ff_cold with `--at rscale=1.2 --at
cscale=1.1` (doc/crossings.md). S of the loop band is model_ring_rail_sensitivity, read in the
dense staircase at VPRE_MID, which the loop bench's behavioural ring takes.

| Corner | S of the loop band | S at the lock points, N = 6, 7, 8 | sij_pp_ps at N = 6, 7, 8 | Worst frequency |
|---|---|---|---|---|
| tt | 0.2476 | 0.2534, 0.2488, 0.2279 | 0.2860, 0.2854, 0.2742 | 100 MHz |
| ss_hot | 0.2511 | 0.2945, 0.2775, 0.2794 | 1.322, 1.273, 1.278 | 100 MHz |
| X4 | −0.6797 | −0.6528, −0.6468, −0.7468 | 0.870, 0.874, 1.067 | 40 to 45 MHz |

At X4 the worst frequency lies at 40 to 45 MHz rather than at the top of the sweep. Row 6 is met
at all three (at most 12 ps, stretch 6 ps).

### Development runs


Outside CI, `supply_paths` and `supply_jitter` were called at each corner on the netlists and
corner headers that `signoff sim` made from the working tree on commit 9b1156a (the ldo with its
VBG filter), through a configuration with the same cells and spice includes as
signoff/aucqua.toml, with the block parameters of `model/blocks.py` `measure()` at the same corner. The lock point was N = 7 with code 24 at the VCTRL where the chosen band meets 3.5 GHz, and
H(f) was the sampled loop of model/analysis.py at that point. The figures come from the model fed by
schematic block measurements. The model bench's own figure, at the lock points of its cold starts,
replaces them once the bench calls these functions.

| Corner | sij pk-pk | Worst frequency | Ring | Buffers | Detector | Pump | Magnitude sum | ngspice CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.27 ps | 100 MHz | 0.15 ps | 0.20 ps | 0.004 ps | 0.0005 ps | 0.35 ps | 23 s |
| ss_hot | 1.18 ps | 100 MHz | 0.71 ps | 0.48 ps | 0.005 ps | 0.006 ps | 1.20 ps | 33 s |
| ss_cold | 0.42 ps | 100 MHz | 0.40 ps | 0.35 ps | 0.002 ps | 0.0005 ps | 0.77 ps (at 40 MHz) | 35 s |
| ff_hot | 0.44 ps | 100 MHz | 0.36 ps | 0.09 ps | 0.005 ps | 0.0009 ps | 0.45 ps | 22 s |
| ff_cold | 0.36 ps | 10 MHz | 0.28 ps | 0.05 ps | 0.036 ps | 0.001 ps | 0.37 ps (at 11 MHz) | 24 s |

In the model, row 6 (at most 12 ps, stretch 6 ps) is met at every corner, by a factor of ten at
ss_hot. The transistor check below finds a path inside the loop bandwidth that the model misses. The
worst frequency is the top of the sweep at four corners, because the rejection falls faster than
1/f above 30 MHz where the loop no longer helps. At ff_cold the rejection is flat to 50 MHz and the
worst lies near the loop bandwidth. The block measurements took 22 to 35 s of ngspice CPU a corner
against a budget of 40 s, on a machine shared with other simulations.

| Corner | S (%/%) | Ring current | Conductance | Capacitance | b_CKI | b_DIV | r_CKI | d |
|---|---|---|---|---|---|---|---|---|
| tt | 0.23 | 2.29 mA | 11.8 mS | 0.14 pF | −19.1 ps/V | −14.6 ps/V | −124 ps/V | −2.1 ps/V |
| ss_hot | 0.25 | 1.86 mA | 8.5 mS | 0.10 pF | −41.2 ps/V | −37.3 ps/V | −127 ps/V | −3.3 ps/V |
| ss_cold | 0.34 | 1.82 mA | 10.3 mS | 0.05 pF | −35.0 ps/V | −33.3 ps/V | −142 ps/V | −1.2 ps/V |
| ff_hot | 0.35 | 3.07 mA | 14.1 mS | 0.21 pF | −8.5 ps/V | −1.5 ps/V | −110 ps/V | −2.3 ps/V |
| ff_cold | 0.37 | 2.97 mA | 16.4 mS | 0.23 pF | −6.6 ps/V | −2.3 ps/V | −117 ps/V | −3.0 ps/V |

r_DIV is zero because DIVR came from sources that do not follow VRING. The rejection curves are in
doc/regulator.md.

With the loop's bandwidth forced to 12 and 25 MHz by scaling the pump current in H(f), the same
paths give at most 1.14 and 1.30 ps (ss_hot, 100 MHz). At ff_cold the worst moves to 8 and 13 MHz,
with 0.53 and 0.28 ps.

### Transistor check

benches/supply_check.py runs the model at tt (block measurements at N = 7 and the supply paths)
and then the closed loop in transistors, the whole IP as the loop bench builds it, twice from the
same start: once quiet and once with a 5 mV peak sine on VDD at the model's worst frequency (or,
where two periods would not fit after lock in 60 reference cycles, the lowest frequency that
does). The loop starts in phase (no step), settles for 10 reference cycles, and is compared over
at least 10 more that hold whole periods of the tone. The figure is the peak-to-peak of the toned
run's CKI rising edges less the quiet run's, at the nominal mid-supply level. The bench also fits a
sine at the tone to that difference, and reads the rejection at the tone from VRING.

| Run | Tone | Edges compared | CKI difference pk-pk | Sine fit pk-pk, phase | Model pk-pk, phase | Rejection (transistors) | CPU |
|---|---|---|---|---|---|---|---|
| model's worst | 100 MHz | 73 | 0.378 ps | 0.326 ps, −148° | 0.277 ps, −143° | 34.4 dB | 1353 s |
| near the loop bandwidth (`--tone 12.5e6`) | 12.5 MHz | 283 | 0.626 ps | 0.580 ps, −53° | 0.169 ps, −157° | 60.0 dB | 2356 s |

`make supply-check` runs the bench at tt through benches/studies.toml. The runs in the table are
`signoff sim` of benches/supply_check.py at tt through a configuration with the same cells and
spice includes as signoff/aucqua.toml, on the working tree with the ldo's VBG filter. An earlier
run at 100 MHz, before the bench printed phases, gave the same figures. Phases are those of the
edge delay against a ripple of cos(2πft). At 100 MHz the model and the transistors agree within 16%
in magnitude and 5 degrees in phase, and the difference of the two runs holds the tone cleanly (a
sine at the tone accounts for all but 0.05 ps of its peak-to-peak), so numerical noise is small
against it.

At 12.5 MHz, inside the loop's bandwidth, the transistors move CKI three times more than the model
predicts, with a phase 104 degrees away. Referred to the detector's input the missing part is
about +59 ps/V in phase with VDD, and its source is not found yet (doc/failures/supply-model-loop-band.md).
It leaves row 6 far from its limit at tt. Through |H| of at most 1.3, the same +59 ps/V would add
at most 0.8 ps peak-to-peak at any corner, an estimate that assumes the path is no larger there,
where no transistor check has run. At 100 MHz the loop no
longer acts and the model holds. The model column of the 100 MHz run used the quiet copy of the
rejection deck alone, which is the lower one at 100 MHz at tt.
