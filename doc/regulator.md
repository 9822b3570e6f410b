# Ring-rail regulator

The ldo cell makes VRING, the 0.55 V rail of the ring, the divide-by-two and the TSPC divider, from
the chip bandgap voltage VBG (0.45 V) and the shared 0.7 V supply. A PMOS pass device feeds VRING
from VDD, and a five-transistor error amplifier compares VBG with VRING divided by a resistive
divider. Every figure on this page comes from the schematic (build/cells/ldo.spice), never from a
layout, and each table names the run that made it.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 0.7 V supply, 0.665 to 0.735 V over corners |
| VSS | supply | ground |
| VBG | input | bandgap reference, 0.45 V, entering through its source resistance (2 kohm in the bench) |
| EN | input | VDD logic, high turns the regulator on |
| IBL | input | bias current of about I_u (5 to 7.5 uA) sourced by the bias block from VDD into a diode-connected NMOS |
| VRING | output | regulated ring rail, 0.55 V |

## Circuit

The input pair (M4, M5) compares the feedback node FB with VBG. FB drives the device on the
mirror-diode side (M4), so a rise of VRING raises the pass gate and lowers the pass current. The
tail (M2) mirrors IBL from the diode M1 with a gain of six. EN low opens the tail switch M3 and pulls
the pass gate to VDD through M8, which turns the pass device off.

VBG reaches the input device M5 through a low-pass filter, R3 and C4, whose corner lies near
0.34 MHz, far below the PLL bandwidth of 12 to 25 MHz. The loop removes what the filter passes below
its bandwidth, and above it the filter has cut both the bandgap's noise and R3's own by about 29 dB
at 10 MHz. C4 is small because it must charge through the bandgap's source resistance (2 kohm in the
benches) between power-up and EN. While HOLD is asserted the switches M10 and M11 short R3, so VBGF
follows VBG within about 2 ns of the supply. HOLD is asserted while EN is low and for a while after
any fast rise of the supply (below). When it falls the switches open together, and their charge at
turn-off moves VBGF by 1 mV or less (+1.0 mV at ff_hot, -0.6 mV at ss_cold in the model's regulator
start deck with the earlier cell, whose switches opened at EN), which decays with R3·C4, about
0.5 us. M10's body is tied to VBG,
because a body on VDD couples the supply's ripple into the high-impedance VBGF. The overlap
capacitance of M5 to the pass gate still couples some ripple in, which costs up to 13 dB of
rejection from 1 to 10 MHz at the slow and cold corners, down to 39.4 dB at 10 MHz at ss_hot in an
AC run with EN on VDD (doc/failures/ldo-vbg-filter.md).

### Filter bypass after a supply change

A supply that ramps with EN already high would leave VBGF behind VBG by the ramp rate times R3·C4,
about 0.2 V at the end of a 1 us ramp, and VRING would need close to two microseconds to follow
(doc/failures/startup-ramp-vbg-filter.md). A slew detector therefore keeps the bypass closed while
the supply moves. C5 couples every change of VDD onto SLEW, and R4 drains it with a time constant of
20 us. The NOR of SLEW and ENB (M14 to M17) gives HOLDB for M10, and M18 and M19 give HOLD for M11.
The NOR's pull-down on SLEW is twice its pull-up stack, so with the supply at its full value HOLD
falls when SLEW drops below 0.28 to 0.31 V over the corners.

A ramp shorter than R4·C5 leaves SLEW close to VDD, and the bypass stays closed until SLEW has
decayed to the trip point, 12 to 23 us after the end of a 1 us ramp. For a slower ramp SLEW settles
at VDD·R4·C5 over the ramp time, so the bypass opens before the end of ramps longer than about 30 us
(ff) to 50 us (ss). There the filter lag is at most the ramp rate times R3·C4 (under 6 mV) and is
back within the 1% band of VBG (4.5 mV) 400 ns after the ramp. R4 and C5 follow rscale and cscale as
R3 and C4 do, so the hold lengthens at the corners where the filter is slower. In steady state SLEW
sits at ground and sees only the supply ripple, which is far below the trip point, so the filter and
its switches work as they did before the detector. A short dip of the supply does not assert HOLD,
because the fall drives SLEW below ground by as much as the rise brings it back. The start-up bench
holds VBG through its dip, so the filter has nothing to follow there.

| Ramp of VDD, VBG and EN | Corner | SLEW at the end of the ramp | Bypass opens, from the end of the ramp | VBG − VBGF 400 ns after the ramp |
|---|---|---|---|---|
| 1 us | tt | 0.683 V | +16.7 us | 0.00 mV |
| 1 us | ss_hot | 0.652 V | +22.7 us | 0.00 mV |
| 1 us | ss_cold | 0.652 V | +20.7 us | 0.00 mV |
| 1 us | ff_hot | 0.710 V | +12.9 us | 0.00 mV |
| 1 us | ff_cold | 0.710 V | +11.9 us | 0.00 mV |
| 10 us | tt | 0.551 V | +12.4 us | 0.00 mV |
| 10 us | ss_hot | 0.553 V | +18.4 us | 0.00 mV |
| 10 us | ss_cold | 0.553 V | +16.4 us | 0.00 mV |
| 10 us | ff_hot | 0.530 V | +8.7 us | 0.00 mV |
| 10 us | ff_cold | 0.530 V | +7.7 us | 0.00 mV |
| 30 us | tt | 0.363 V | +4.0 us | 0.00 mV |
| 30 us | ss_hot | 0.397 V | +9.6 us | 0.00 mV |
| 30 us | ss_cold | 0.397 V | +7.6 us | 0.00 mV |
| 30 us | ff_hot | 0.309 V | +1.0 us | 0.00 mV |
| 30 us | ff_cold | 0.309 V | -0.5 us | 1.33 mV |
| 50 us | tt | 0.257 V | -12.3 us | 1.92 mV |
| 50 us | ss_hot | 0.298 V | +2.1 us | 0.00 mV |
| 50 us | ss_cold | 0.298 V | +0.0 us | 0.41 mV |
| 50 us | ff_hot | 0.205 V | -19.5 us | 1.05 mV |
| 50 us | ff_cold | 0.205 V | -22.5 us | 1.06 mV |
| 60 us | ss_hot | 0.262 V | -5.9 us | 0.28 mV |
| 60 us | ss_cold | 0.262 V | -13.3 us | 2.55 mV |

The table comes from a hand deck of the ldo alone (IBL from a 6 uA source, 275 ohm load, VBG
through 2 kohm, VDD, VBG and EN ramped together from zero) on the cells of commit 06b82a6, with a
longest step of 5 ns. The 1% band of VRING allows 4.5 mV on VBGF, and an entry of 0.00 mV means
that the bypass was still closed 400 ns after the ramp.

R4 and C5 take most of the detector's area. `make area` (doc/area.py) puts the placed ldo at
9240 um2, against 7890 um2 before the detector, and R4 alone at about 800 um2 drawn. A larger C5
with a smaller R4 would save about a third of that at the same time constant.

Note that a deck started under `uic` with the supply at its full value applies a step of the
supply at time zero. SLEW then starts at VDD and the bypass stays closed for 12 to 23 us (SLEW at
0.696 V and HOLDB at ground 100 ns into such a hand deck at tt). The regulator study, the loop bench
and the model's transient decks start this way, so they run with VBGF on VBG through the switches.
A deck that must see the filter in steady state sets `.ic v(xldo.slew)=0` beside its `.ic` on
VBGF. Decks that start from an operating point (the AC and noise runs) have SLEW at ground (17 uV
at tt).

The divider sets VRING = VBG (1 + R1/R2) = 0.45 V x 110/90 = 0.55 V. R1 and R2 are the same
resistor type, so the ratio holds while rscale moves both by 20%.

| Device | Size | Reason |
|---|---|---|
| M1 | NMOS, 2 fins, l = 40 nm | diode for IBL, reference of the tail mirror, long for matching |
| M2 | NMOS, 12 fins, l = 40 nm | tail, six times IBL (36 uA at 6 uA, about 27 uA at its low drain voltage) |
| M3 | NMOS, 12 fins, l = 20 nm | enable switch in the tail, wide for a drop of about 10 mV |
| M4, M5 | NMOS, 16 fins, l = 30 nm | input pair in weak inversion, the most transconductance for the tail current |
| M6, M7 | PMOS, 8 fins, l = 30 nm | mirror load in weak inversion, so M7 stays saturated with the pass gate high at light load |
| M8 | PMOS, 2 fins, l = 20 nm | holds the pass gate at VDD while EN is low |
| M9 | PMOS, 2000 fins, l = 20 nm | pass device, 5 mA at ss_hot with 115 mV of headroom and its gate above 0.3 V |
| R1 | 20 kohm x rscale | divider top |
| R2 | 90 kohm x rscale | divider bottom, 5 uA through the divider |
| C1 | 50 pF x cscale | decoupling for the ring's switching current |
| C2 | 20 fF x cscale | lead across R1 (zero near 400 MHz) for phase margin |
| C3 | 5 fF x cscale | supply feedforward from VDD into FB |
| R3 | 4.7 Mohm x rscale | VBG filter, corner 0.34 MHz with C4, large so that its own noise above the PLL bandwidth stays under that of the divider's R1 |
| C4 | 100 fF x cscale | charges through the 2 kohm VBG source within 2 ns of power-up |
| M10 | PMOS, 16 fins, l = 20 nm, body on VBG | shorts R3 while HOLD is asserted, sized for ss_cold |
| M11 | NMOS, 16 fins, l = 20 nm | charges VBGF from zero, equal to M10 so that their turn-off charges cancel |
| M12, M13 | PMOS and NMOS, 1 fin, l = 20 nm | EN complement for the hold gate |
| C5 | 1 pF x cscale | supply slew sense, large against the gate capacitance on SLEW |
| R4 | 20 Mohm x rscale | drains SLEW in 20 us, so the hold outlasts the filter lag of ramps up to about 45 us |
| M14, M15 | PMOS, 1 fin, l = 20 nm | pull-up stack of the hold NOR |
| M16 | NMOS, 1 fin, l = 20 nm | asserts HOLD while EN is low |
| M17 | NMOS, 2 fins, l = 20 nm | asserts HOLD while SLEW is high, twice the pull-up so the trip point is low |
| M18, M19 | PMOS and NMOS, 1 fin, l = 20 nm | HOLD from HOLDB for M11 |

The decoupling is 50 pF. The ring and the divide-by-two draw a nearly constant current (six edges a
cycle), so 50 pF holds their ripple on VRING to a fraction of a millivolt, and with the ring's
85 ohm small-signal load it keeps the output pole above the loop's crossover. More decoupling
lowers that pole into the crossover and costs rejection from 10 to 30 MHz.

### Supply feedforward

At ss_hot the pass device works with 115 mV across it, and its output conductance is close to that
of the load, so VDD reaches VRING almost unattenuated wherever the loop has no gain. The amplifier's
mirror makes the pass gate follow VDD, but the pass current only holds still when the gate moves by
(1 + gds/gm) times the supply step, and above the gate pole (a few MHz) the amplifier lags. C3 injects
the supply ripple into FB with a 90 degree lead, which cancels that lag from about 5 to 100 MHz.
Its size is a compromise. In hand AC decks 10 fF gave 3 to 4 dB more at 30 MHz with a 5 mA load, but
with the ring's 2 mA load the supply then reached VRING with only 1 dB of rejection near 200 MHz at
ss_cold, so 5 fF was kept. With a 5 mA, 30 ohm load the cell gives 22 to 23 dB at ss_hot from 1 to
30 MHz, short of 24 dB; the ring as simulated draws about 2 mA, where the margin is wide.

## DC regulation

Hand decks of the schematic with IBL = 6 uA, VBG through 2 kohm, and a resistive load to a fixed
voltage that draws 2 mA at 0.55 V with 85 ohm small-signal (the ring and the divide-by-two, as
measured on a fixed rail). The 4 mA column adds 270 ohm to ground.

| Corner | VRING at 2 mA | VRING at 4 mA |
|---|---|---|
| tt | 0.552 V | 0.550 V |
| ss_hot | 0.553 V | 0.549 V |
| ss_cold | 0.551 V | 0.550 V |
| ff_hot | 0.553 V | 0.551 V |
| ff_cold | 0.551 V | 0.550 V |

VRING stays within 0.5335 to 0.5665 V (0.55 V +-3%) at every corner. At ss_hot VDD is 0.665 V, so
the regulator works with 112 to 116 mV of dropout.

## Start-up and load step

Same hand decks. EN rises in 200 ps; at 600 ns the load steps from 2 to 4 mA in 100 ps, and back at
800 ns.

| Corner | 90% of VRING after EN | Start-up peak | Dip at the step | Peak at the release |
|---|---|---|---|---|
| tt | 1.2 ns | 0.607 V | 0.534 V | 0.566 V |
| ss_hot | 1.4 ns | 0.590 V | 0.531 V | 0.569 V |
| ss_cold | 1.3 ns | 0.601 V | 0.536 V | 0.564 V |
| ff_hot | 1.1 ns | 0.607 V | 0.533 V | 0.570 V |
| ff_cold | 1.2 ns | 0.613 V | 0.537 V | 0.564 V |

The start-up rings at about 300 MHz for 10 ns and settles within 15 ns. The fixed voltage behind the
hand load holds VRING at 0.42 V before EN rises, so these rise times are shorter than from zero; the
regulator bench repeats the start-up from zero with the ring running (below). The load step settles
within 5 ns with one overshoot. A 2 mA step in 100 ps takes VRING below 0.5335 V for under 2 ns at
ss_hot, tt and ff_hot.

### With the VBG filter

A hand deck, benches/noise_ldo_start.sp (IBL = 6 uA, VBG through 2 kohm, 85 ohm to 0.38 V as the
2 mA load, EN through 500 ohm rising in 200 ps at 20 ns, 2 mA more from 600 to 800 ns), was run at
every corner with the cell before and after the VBG filter. With the filter, VRING moved by at most
0.3 mV at 2 mA and at 4 mA, the start-up peak by at most 0.7 mV, and the time from EN to 0.495 V by
at most 0.002 ns. The model bench (`signoff sim signoff/aucqua.toml model --corner NAME`) gave
model_ldo_start_ns = 4.149 at tt and 5.089 at ss_hot with the filter. Its regulator start deck
(model/blocks.py regulator()) run on its own with one load gave 4.146 and 5.083 ns with the filter
and 4.156 and 5.098 ns without it.

| Corner | 90% after EN | Start-up peak | VRING at 2 mA | Dip at the step | VRING at 4 mA | Peak at the release | VBGF at 590 ns |
|---|---|---|---|---|---|---|---|
| tt | 1.22 ns | 0.619 V | 0.5516 V | 0.5341 V | 0.5499 V | 0.5664 V | 0.44992 V |
| ss_hot | 1.38 ns | 0.597 V | 0.5534 V | 0.5311 V | 0.5488 V | 0.5698 V | 0.44997 V |
| ss_cold | 1.31 ns | 0.609 V | 0.5509 V | 0.5354 V | 0.5495 V | 0.5643 V | 0.44982 V |
| ff_hot | 1.12 ns | 0.622 V | 0.5533 V | 0.5323 V | 0.5505 V | 0.5701 V | 0.44999 V |
| ff_cold | 1.16 ns | 0.626 V | 0.5509 V | 0.5362 V | 0.5500 V | 0.5638 V | 0.44989 V |

The deck includes noise_ldo_start.inc, which holds the `.include` lines of a corner's header and
netlist, and is run with `ngspice -b` from the folder that holds both.

## Supply rejection

Rejection is 20 log10 of a ripple on VDD over the ripple that it leaves on VRING, with the ring and
the divide-by-two as the regulator's load. The limit is 24 dB from 1 to 30 MHz and 10 dB at
100 MHz. The model's supply path (doc/supply.md) takes it from an AC analysis of the ldo and the
bias cell, VBG through 2 kohm, with the ring replaced by its small-signal load on VRING: its
incremental conductance to a voltage chosen so that it draws its mean current, beside its
capacitance. Both are measured at the corner on the running ring with a 1% sine on its rail. The
incremental conductance is 2.5 to 3.2 times the mean current over the rail voltage, so the mean
V/I alone would overstate the rejection.

The deck holds two copies of the regulator. The control inputs (EN, ICP, PRE_SEL) of one come from
a quiet source, as in the regulator and loop benches, and those of the other are the VDD node, as
they are from the control logic. The table gives the lower rejection of the two at each frequency.

| Corner | 1 MHz | 10 MHz | 30 MHz | 100 MHz | Lowest, 1 to 30 MHz | Ring load (band at 3.5 GHz) |
|---|---|---|---|---|---|---|
| tt | 54.3 dB | 55.7 dB | 52.5 dB | 34.4 dB | 52.5 dB | 2.29 mA, 11.8 mS (band 22) |
| ss_hot | 51.2 dB | 44.6 dB | 35.5 dB | 21.3 dB | 35.5 dB | 1.86 mA, 8.5 mS (band 27) |
| ss_cold | 57.6 dB | 51.8 dB | 42.2 dB | 29.0 dB | 42.2 dB | 1.82 mA, 10.3 mS (band 27) |
| ff_hot | 50.9 dB | 49.3 dB | 42.7 dB | 30.8 dB | 42.7 dB | 3.07 mA, 14.1 mS (band 12) |
| ff_cold | 48.1 dB | 47.4 dB | 48.2 dB | 41.2 dB | 47.4 dB | 2.97 mA, 16.4 mS (band 12) |

Each row is `supply_paths()` of model/supply.py at that corner in the model bench of the
`signoff run signoff/aucqua.toml` of `.ci/run` in a fresh clone of commit 10fffe6 (schematic). An
earlier call outside CI, on the working tree of commit 9b1156a with the same cells, gave the same
figures. The ldo has its VBG filter (R3, C4, M10 to M13), and the ring runs at the band that the
model's staircase chose for N = 7. doc/plots/regulator_rejection.png shows the five curves of the
CI run (`make rejection-plot`, generated by doc/plot_rejection.py). Every corner meets both limits, with 11 dB to
spare at ss_hot from 1 to 30 MHz. The two copies differ most below 20 MHz at tt and ff_cold, by up
to 7 and 8.5 dB, and there the copy with its control inputs on VDD is the lower one.
The ripple on VRING is close to opposite in phase to VDD at low frequency, because the supply
feedforward through C3 slightly overcorrects the pass device's output conductance there.

The slew detector puts M10's gate on VDD through the hold NOR in both copies, where the quiet copy
used to hold it on its quiet EN. The same AC rejection with and without the detector:

| Corner | Cells | 1 MHz | 10 MHz | 30 MHz | 100 MHz | Lower copy |
|---|---|---|---|---|---|---|
| ss_hot | without the detector, commit 34aa013 | 51.2 dB | 44.6 dB | 35.5 dB | 21.3 dB | quiet |
| ss_hot | with the detector, commit 06b82a6 | 52.8 dB | 45.1 dB | 35.7 dB | 21.4 dB | logic |
| tt | without the detector, commit 34aa013 | 54.3 dB | 55.7 dB | 52.5 dB | 34.4 dB | logic, quiet from 18 MHz |
| tt | with the detector, commit 06b82a6 | 54.3 dB | 55.7 dB | 63.9 dB | 35.6 dB | logic |

Each row is `supply_paths()` in `signoff sim signoff/aucqua.toml model --corner NAME` on the
schematic, with each commit's cells. At ss_hot, over the 46 frequencies from 1 to 100 MHz, the
quiet copy rose by 0.1 to 4.3 dB with the detector and the copy with its control inputs on VDD
moved by less than 0.02 dB, so the lower of the two rose by 0.1 to 1.6 dB and is now that copy.
At tt the lower copy lost at most 0.001 dB and gained up to 11.6 dB near 30 MHz. The other figures
of the model bench did not move at either corner (bandwidth 17.66 and 17.31 MHz, rj_ps 1.639 and
1.996, lock_us 3.318 and 3.398, no failed case), except sij_pp_ps, which fell from 0.286 to
0.274 ps at tt and from 1.322 to 1.314 ps at ss_hot.

The closed transistor loop of the supply check (doc/supply.md), whose control inputs come from
quiet sources, gave 34.4 dB at 100 MHz at tt, where the quiet copy of the AC deck gives 34.4 dB.

### Transient study

The AC analysis stands in for a transient, which it matches. The regulator study
(`make regulator`, benches/regulator.py under `signoff sim benches/studies.toml`) runs the ldo with
the ring (band 20, VCTRL at VPRE_MID) and the divide-by-two running from VRING, with 5 mV tones at
1, 10, 30 and 100 MHz on VDD together, and takes each tone's Fourier component on VDD and VRING over
whole periods of a 1 us window, which leaves out the ring's own ripple near 3.5 GHz. It ran once
outside CI at ss_hot and ss_cold with a step of at most 3 ps, the ring at 2.66 and 2.68 GHz drawing
1.90 and 1.84 mA. The ss_cold run used the same cells as the CI run of commit 2820815, and the ss_hot
run the bias cell before its two enable switches (MKOFF, MRX), which move I_u by at most 0.2%. The
AC rows below are `ring_admittance()` and `rejection()` of model/supply.py at the same band and
VCTRL, on the cells of commit 9b1156a, whose ldo has no VBG filter yet, with the control inputs
from a quiet source as in the study.

| Corner | Run | 1 MHz | 10 MHz | 30 MHz | 100 MHz |
|---|---|---|---|---|---|
| ss_hot | transient study, 1 us window | 47.0 dB | 42.9 dB | 34.9 dB | 21.0 dB |
| ss_hot | AC with the measured load (8.7 mS, 0.30 pF, 1.87 mA) | 46.6 dB | 42.8 dB | 35.0 dB | 21.1 dB |
| ss_cold | transient study, 1 us window | 50.5 dB | 48.0 dB | 41.1 dB | 28.6 dB |
| ss_cold | AC with the measured load (10.6 mS, 0.48 pF, 1.83 mA) | 50.5 dB | 48.0 dB | 41.1 dB | 28.5 dB |
| tt | the bench with a 100 ns window and no 1 MHz tone | | 50.0 dB | 48.4 dB | 34.1 dB |

The two agree within 0.4 dB at every tone. With a 5 mA, 30 ohm load (the plan's budget, not the
ring as built) hand AC decks give only 22 to 23 dB at ss_hot from 1 to 30 MHz. The study was not
rerun with the slew detector. It starts under `uic`, so without an `.ic` on SLEW it would measure
with the bypass closed.

## Operating point with the ring

| Figure | tt | ss_hot | ss_cold |
|---|---|---|---|
| VRING, mean over the window | 0.5514 V | 0.5530 V | 0.5510 V |
| VRING, lowest sample (5 ps grid) | 0.5512 V | 0.5524 V | 0.5507 V |
| load current (ring and divide-by-two) | 2.35 mA | 1.90 mA | 1.84 mA |
| ring frequency | 3.11 GHz | 2.66 GHz | 2.67 GHz |
| quiescent current (IBL, tail and divider) | 38.1 uA | 33.2 uA | 31.8 uA |
| power in the pass device | 0.350 mW | 0.213 mW | 0.210 mW |

The quiescent current counts IBL, which the bias cell sources into the ldo. The tail carries less than
six times IBL because its drain sits near 0.13 V.

## Start-up with the ring

The bench powers up from zero with EN low, raises EN at 5 ns and steps the band from 20 to 28 at
250 ns. VRING cannot rise before the bias cell delivers IBL, so the start-up time is mostly the bias
cell's.

| Corner | EN to VRING within 3% | Start-up peak | VRING through the band step | Run |
|---|---|---|---|---|
| ss_hot | 8.5 ns | 0.608 V | 0.5529 to 0.5532 V | regulator study |
| ss_cold | 8.7 ns | 0.619 V | 0.5509 to 0.5512 V | regulator study |

The band step from 20 to 28 moves the ring from 2.66 to 3.60 GHz at ss_hot and from 2.68 to
3.64 GHz at ss_cold, and VRING by less than 0.5 mV. An earlier bias cell took 120 ns to deliver
IBL at ss_cold (doc/failures/bias-slow-start.md); with its start-up fixed the regulator is within
3% of its final value 8.7 ns after EN.

## Noise

`.noise` at VRING with the ring replaced by a noiseless resistor equal to its mean voltage over its
mean current, the 2 kohm VBG source resistance made noiseless, and the default sparse solver
(benches/noise_rail.sp through model/noise_sources.py). VBG noise is an assumption of 100 nV/rtHz,
white, carried to VRING by the simulated gain from VBG, which is 1.23 at low frequency and falls with
the VBG filter to 0.39 at 1 MHz and 0.043 at 10 MHz (tt).

| Corner | Total at 1 MHz | Total at 10 MHz | Regulator alone at 10 MHz | VBG term at 10 MHz | Run |
|---|---|---|---|---|---|
| tt | 116.5 nV/rtHz | 26.0 nV/rtHz | 25.6 nV/rtHz | 4.3 nV/rtHz | model bench run folder, then `python3 model/noise_sources.py RUN` |
| ss_hot | 113.7 nV/rtHz | 31.7 nV/rtHz | 31.4 nV/rtHz | 4.2 nV/rtHz | the same |

Below the filter's corner the rail carries R3's thermal noise times the divider's gain (343 nV/rtHz
at 10 kHz at tt), which the PLL removes. At 10 MHz the regulator's own noise is mostly the divider.
R1 gives 18.0 nV/rtHz at tt (22.4 at ss_hot), because the loop holds FB at VBGF and R1's noise
voltage appears at VRING whole, then R3 gives 11.3, R2 8.5 and each input device about 6. Without
the filter the VBG term was 123 nV/rtHz at 1 and 10 MHz, 96% of the rail's noise power, in the same
runs with the earlier cell.

## Running the bench

The regulator bench, benches/regulator.py, loads the ldo with the ring (spice/ring.spice at band 20
with VCTRL preset to VPRE_MID through the filter cell, 3.1 GHz at tt and 2.7 GHz at ss with the ring
cells of these runs) feeding the divide-by-two, whose
outputs carry 1.5 fF each for their buffer and divider inputs. IBL and VPRE come from the bias cell.
VDD carries a 5 mV peak sine at 1, 10, 30 and 100 MHz together. Each tone fills whole periods of a
1 us window after 40 ns of settling, and its rejection is the ratio of its Fourier components on VDD
and VRING, which leaves out the ring's own ripple near 3.5 GHz. It then runs `.noise` at VRING with
the ring replaced by a resistor of its mean voltage over its mean current, and an EN start-up with a
band step from 20 to 28 at 250 ns.

`make regulator` runs it at ss_hot and ss_cold, each into its own output folder. It is not part of
CI. One corner took 3257 s of CPU at ss_cold with a step of at most 3 ps, almost all of it in the
1 us transient with the ring and the divide-by-two.
