# Bias, detector, pump and filter

These four leaf cells turn the phase error between REF and DIV into the ring's control voltage
VCTRL. All run on VDD (0.7 V ±5%). The figures below come from the schematic netlists
(build/cells/*.spice, with wire loads) in the pump bench, benches/pump.py, run with
`signoff sim signoff/aucqua.toml pump --corner NAME`.

## Bias (cells/bias.sch)

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.7 V rail |
| VBG | in | bandgap voltage, 0.45 V, drives a gate only |
| EN | in | high enables the block, low turns every current off |
| ICP5..ICP0 | in | pump code, Icp = code × I_u, codes 8 to 63 |
| PRE_SEL1, PRE_SEL0 | in | preset select, 0 VPRE_LO, 1 VPRE_MID, 2 and 3 VPRE_HI |
| IBL | out | one unit current sourced from VDD into the regulator's input diode |
| VBP, VBN | out | gate voltages of the pump's source and sink mirrors |
| VPRE | out | buffered preset level for the filter |

A beta multiplier (MB1 to MB4, RB, weak inversion, about 1.5 uA) biases the amplifier of the unit
loop. Its start-up compares a weak four-device pull-up against eight copies of the core current and
pulls the PMOS gates down while the core is off. EN low holds the core, the unit loop and the tail
bias off.

The unit loop has a start-up of its own, because its amplifier alone slews the source gate VPU with
a tail of about 3 uA. A comparator (MKT, MK1, MK2, MKL1, MKL2) weighs T against VBG with a 16-fin
input against a 2-fin one, so it trips when T is 50 to 90 mV below VBG, at 80 to 89% of the final
unit current. Below that point the inverter IK turns on MK, which pulls VPU down with tens of
microamperes. Above it the gate of MK sits at VSS. The kick can only raise the current, and only
while the current is below the trip point, so it cannot hold the loop away from its settled point.
In the settled state T sits at VBG, 48 mV (ss_cold) to 89 mV (ff_hot) above the trip point. CPU is
150 fF, which leaves the loop's response to a 10 mV step of VBG free of overshoot at every corner
and settles it within about 1 ns of the kick.

The unit current is not taken from the beta multiplier, because a beta multiplier follows
temperature as well as the resistor, and the allowed range of 5 to 7.5 uA is only the ±20% of the
resistor. The amplifier (MA1 to MA4) forces node T of a three-resistor string to VBG, so the string
carries VBG over its total resistance and its taps are fixed ratios of VBG. The source MS and every
copy of it are stacks of two 40 nm devices, which keeps the copies within about 2% of the string
current although they work at different drain voltages. RX, from VDD to T, lowers the unit current
by about 3% for each 35 mV of supply, which moves the slow corners (low supply, high resistance)
up and the fast corners down, inside the range. MRX opens RX when EN is low, so that it draws no
current from VDD through the string.

The taps give VPRE_HI = VBG (0.45 V), VPRE_MID = 0.722 × VBG (0.325 V) and VPRE_LO = 0.444 × VBG
(0.20 V). The difference VPRE_HI − VPRE_LO equals I_s·(RS1 + RS2), where I_s is the string current
and RS1 and RS2 are of the filter's resistor type, so the trim's ratio of like resistors holds. Note
that I_s and the pump's unit current differ by the RX share, which moves by ±3% with the supply. A
transmission gate per level, decoded from PRE_SEL, feeds a follower with NMOS and PMOS input pairs
(32-fin pairs, single-device tails of eight units each), which covers 0.2 to 0.45 V at 0.665 V
and charges the filter.

The pump reference is built at a quarter scale. Six binary-weighted copies of the unit (2 to 64
fins, each a two-device stack) sum code × I_u/4 into the stacked NMOS diode that sets VBN (MDNA and
MDNB, 96 fins). Each copy has two 40 nm switches. The one on VBN is on while its bit is high, and
the one on the dump diode (MDDA and MDDB) is on while its bit is low, so every copy conducts at all
codes. In a hand deck of bias and pump, an idle copy with only a blocking switch leaked into VBN through that switch, which is off
with the whole supply across it at 125 C and added 3% to code 8 at ff_hot against nothing at code
63. Note that the bias therefore draws the full 63 units of the reference at every code. A copy of
the NMOS diode feeds the stacked PMOS diode that sets VBP (MDPA and MDPB, 64 fins), which gives the
pump's sources and the amplifier tails their gate level.

## Detector (cells/pfd.sch)

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.7 V rail |
| REF, DIV | in | reference and divided clock, rising edges compared |
| EN | in | low holds both flip-flops in reset, connected to CP_EN |
| UP, UPB | out | up pulse and its complement |
| DN, DNB | out | down pulse and its complement |

```
 REF --> TSPC flip-flop, input high --QU--+--> UP, UPB
            ^ RST                         |
            |                          NAND --RNA--> inv --RD0--> inv --RD1--> NAND --> RST
            v RST                         |                                     ^
 DIV --> TSPC flip-flop, input high --QD--+--> DN, DNB                          EN
```

Each side is a true single-phase-clock flip-flop with its input tied high, after the TSPC
flip-flop of *A High-Speed Programmable Frequency Divider for a Ka-Band Phase Locked Loop-Type
Frequency Synthesizer in 90-nm CMOS* (Section 2.1). The first stage precharges node A while the
clock is low, the second evaluates node B on the rising edge, and reset discharges A, which pulls B
back up through P3. A NAND of both outputs drives RST through two 2-fin inverters and a 2-fin
NAND, which set the reset pulse and remove the dead zone. UP takes three inverters from node B
and UPB two, so UPB leads UP by about one inverter delay at both edges. The same holds for DN and DNB.

The reset pulse is a sum of about seven gate delays. Process, supply, temperature and the wire
capacitance all move these delays the same way, so the pulse spreads by a factor of 1.9 from
ff_cold (30.9 ps) to ss_hot (58.8 ps). It sits near the geometric centre of the 30 to 60 ps window,
with 3% to spare at ff_cold and 2% at ss_hot. A window of 35 to 50 ps would need a spread of 1.43, which a
chain of gates in this cell cannot give.

The last gate of the chain is a NAND of RD1 and EN (PID2, NID2, PEN, NEN). While EN is low, RST
is held high, node A of each side stays discharged, and UP and DN stay low whatever REF and DIV
do. When EN rises, RST falls, and each side precharges A as soon as its clock is low, so the
first rising edges of REF and DIV after the release are the first ones compared. The logic raises
CP_EN, and with it EN, on a falling edge of REF. A phase error within half a period is then
measured with its own sign at the next REF edge, whichever clock ran first while the detector was
held. A detector that runs while the pump is disabled can instead be left with DN set by a DIV
edge that came before the first REF edge, which each later REF edge resets only until the next
DIV edge (doc/failures/loop-ff-cold-enable.md).

PEN has one fin, so that it adds little drain load to RST, which is on the path that sets the
pulse. NEN has four fins, so that the stack releases RST nearly as fast as NID2 alone. The gate
lengthened the reset pulse by 0.2 ps at ff_cold and 0.5 ps at ss_hot.

## Pump (cells/cp.sch)

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.7 V rail |
| UP, UPB, DN, DNB | in | steering signals from the detector |
| VBP, VBN | in | mirror gates from the bias |
| CP_EN | in | low steers both currents into the dump node |
| VCTRL | inout | filter node |

The UP source (two stacked devices of 384 fins at VBP) and the DN sink (two stacked devices of 544
fins at VBN) run all the time. PMOS switches steer the UP current to VCTRL or to the dump node, and
NMOS switches do the same for DN, so the sources never leave saturation and no charge is shared at
an edge. A follower (amplifier B) holds the dump node at VCTRL between pulses. While one side
pulses alone, the other side's whole current flows into the dump node, which B cannot supply, so CD
(1 pF × cscale) holds the node instead. With 40 fF the node, and with it the idle side's source or
sink drain, moved by up to 0.2 V in a 150 ps pulse, and the reset pulse of the other side then
shared that drain's charge with VCTRL (doc/failures/pump-pulse-charge.md).

A stack of two devices is used for each mirror because a single ASAP7 device changes its current by
about 13% from 0.15 to 0.50 V of drain voltage, even at long channel. A mirror alone still cannot
hold Icp = code × I_u from code 8 to code 63. The reference diode sits at a drain voltage equal to
its gate voltage, which rises with the code, while the pump works at a drain voltage set by VCTRL.
With the source stack at its headroom limit (0.665 V, VCTRL = 0.45 V, 492 uA at code 63 with
rscale = 0.8) the mirrors lost half of the code (doc/failures/pump-code-linearity.md). Both sides
are therefore trimmed at the actual VCTRL.

The UP source is 1.5 times too large for code × I_u at VBP. A reference branch (RQSA, RQSB, RQU), a
quarter-scale copy of the UP path, drives node RU, and RCNA and RCNB, a copy of the bias diode at
VBN, sink code × I_u/4 from it. Amplifier C compares RU with VCTRL and drives VPX, which sets the
bleed devices MPX, RPX and RQX on the midpoints of the UP source and of both replicas. The loop
bleeds off the surplus until the reference branch carries exactly the copied current with its
output at VCTRL, and the UP source, four times the branch, then delivers code × I_u at the
operating VCTRL, in saturation or not. At code 63 with rscale = 0.8 at ss_hot the source still
has about 24% to spare at VCTRL = 0.45 V.

The DN side keeps its replica loop. A quarter-scale replica of one on-path (RPS, RPU, RNU, RNS),
whose source is bled by RPX like the UP source, is compared with VCTRL by amplifier A, which drives
MNI. MNI feeds current from VDD into the midpoint of the sink stack, taking it from the DN path, so
the sink is deliberately oversized (1.4 times) and DN follows UP.

Amplifiers A and C have NMOS and PMOS input pairs, since VCTRL spans 0.15 to 0.50 V on a 0.665 V
supply. The tails are a sixth of the pump reference. In amplifier B the output side of each pair
drives the output directly, so the output cannot leave the band between the two tail nodes. VPX
must go below that band at VCTRL = 0.45 V and ff_hot, so in A and C the output side of the NMOS pair
is folded through a PMOS mirror (APL3 and APL4, CPL3 and CPL4) into the PMOS pair's load. The PMOS
pair still drives the output directly, because with diodes on both of its drains it has no
headroom with VCTRL near ground, and DN then reversed there. Its loads (ANL1 and ANL2, CNL1 and
CNL2) have 16 fins for the same reason. CX and CY (1.6 pF × cscale) set the dominant poles of the
two loops (doc/failures/pump-replica-oscillation.md). The switches are wide (MPU 128 fins, MNU 64)
so that they drop about 60 to 70 mV at code 63 on the low supply.

The sources, the replica loop and the dump buffer run whenever the bias is enabled, and CP_EN acts
on the steering alone. A NAND of UP and CP_EN drives the UP switch MPU, and its inverse drives the
dump switch MPD, so MPU turns on one gate delay before MPD turns off. A NOR of DNB and CP_ENB drives
MNU, and its inverse MND, in the same order. With CP_EN low both currents flow into the dump node
and the filter sees none. With REF and DIV idle, raising CP_EN changes no switch gate, so VCTRL
does not move.

## Filter (cells/lpf.sch)

| Port | Direction | Function |
|---|---|---|
| VSS | supply | ground |
| VCTRL | inout | control node |
| VPRE | in | preset level |
| PRE_EN | in | high connects VCTRL and the C1 node to VPRE |

R and C1 in series from VCTRL to VSS, with C2 on VCTRL. With
f_c = Icp·R·Kvco/(2π·2N) = 16 MHz, the zero at f_c/4.5 and C1/C2 = 20 (pole at 4.67·f_c), the
values follow from the ring's gain near VPRE_MID at 3.5 GHz.

| Quantity | Value | Basis |
|---|---|---|
| Kvco | 1.7 GHz/V | ring at 3.5 GHz (between bands 21 and 26) near VPRE_MID, pump bench at tt |
| N | 7 | 3.5 GHz |
| Icp | 140 uA | code 24, pump bench at tt |
| R | 5.9 kΩ × rscale | f_c = 16.0 MHz |
| C1 | 7.6 pF × cscale | zero at 3.55 MHz |
| C2 | 380 fF × cscale | C1/20, pole at 74.5 MHz (4.67·f_c) |

The cell has no VDD pin, so the preset switches are NMOS only, with PRE_EN on their gates. At
VPRE_HI they have only about 0.2 V of gate drive at the low supply, so the switch on the C1 node has
192 fins and the one on VCTRL 32. A step from VPRE_LO to VPRE_HI crosses 90% about 60 ns after
PRE_SEL changes at ss_cold (hand deck of bias and filter), limited mostly by the follower's slew
current of eight units.

## Pump bench

The bench runs two operating-point sweeps, a start-up run, a locked run, an enable run and two short
ring runs at the corner.

1. An operating-point sweep with three bias blocks (one per preset, IBL into a copy of the
   regulator's 2-fin input diode, VBG through 2 kΩ) and two pumps with VCTRL forced from 0.15 to
   0.50 V, one with UP on alone and one with DN on alone. It gives I_u, the presets, the bias power
   and the worst UP to DN mismatch.
2. A second operating-point sweep with bias blocks at codes 8 and 63 (preset VPRE_MID), each with
   an UP-only and a DN-only pump, and VCTRL swept from 0.325 V down to 0.20 V and up to 0.45 V in
   25 mV steps. iu_spread_pct is the largest difference of the current per unit of code between
   the two codes, UP or DN, as a share of their mean.
3. The start-up run: the supply ramps from 0 to VDD in 1 ns, and EN and the control bits of one
   bias block rise with it. The bias feeds a detector, a pump and the filter, with REF and DIV held
   low through 500 Ω. VCTRL starts at VPRE_MID with the preset off, and CP_EN rises with a 50 ps
   edge at 12 ns. bias_start_ns is the time from the start of the ramp until IBL last leaves 2% of
   I_u from the sweep. cp_enable_step_mv is the largest departure of VCTRL, within 2.5 ns of the
   enable, from a straight line fitted over the 2 ns before it, which removes the filter's leakage
   drift.
4. The locked run: bias, detector, pump and filter, with REF and DIV from 25 ps edges through
   500 Ω, aligned and at 250 MHz, and the ring's three stages on VCTRL as its load. The filter is
   preset to VPRE_MID for the first 0.5 ns, then six reference periods are simulated at a step of
   at most 1.5 ps. The last three whole periods give the amplitude A1 of the 250 MHz component of VCTRL,
   after the drift between their first and last period means is removed. The run fails if the last
   two periods differ by more than 10% rms, or if any reference edge in the window does not give
   one pulse on each side.
5. The enable run: bias, detector, pump, filter and the held ring as in the locked run, with DIV
   starting at 1.3 ns and REF at 5 ns, both at 250 MHz, so that DIV lags REF by 300 ps and its
   first edge comes a whole period before the first REF edge. CP_EN falls with PRE_EN at 0.5 ns,
   before any clock edge, and rises with a 50 ps edge at the first falling edge of REF (7 ns). The
   run ends 1.5 periods later. enable_sign_ok is 1 when the filter's C1 node rises by more than
   0.05 mV over that time, which is the sign of UP. enable_c1_move_mv and enable_vctrl_move_mv
   are the moves of C1 and VCTRL. CP_EN starts high only because the operating point with the pump
   disabled does not converge at ss_cold (doc/failures/pump-enable-operating-point.md). The run
   has the locked run's step. Either run is repeated at a 1 ps step where ngspice stops with a
   time step too small, as both did at 2 ps on the REF edge at 7 ns.
6. Two ring runs with seven bands (1, 6, 11, 16, 21, 26, 31), each ring with its divide-by-two and
   load, at the mean locked VCTRL ± 25 mV, each 2 ns at a step of at most 2 ps. The gain used is the largest of the sampled bands that
   lie inside 3.0 to 4.0 GHz at that level and of the gain interpolated in frequency at 3.0 and
   4.0 GHz. Where the bands fall short of a carrier, the nearest band stands in and a note is
   printed.

The spur is spur_dbc = 20·log10(Kvco·A1/(2·f_ref)).

The load ring on VCTRL is held still (cut open) because a running ring triples the run time. Its
gate load is kept, and only its kickback at the ring frequency, far from the reference, is left
out. REF and DIV are aligned, so any net charge per cycle shows as a drift, which is removed, and
not as the small static phase offset that a closed loop would settle to. At tt the aligned run
leaves about +0.3 fC a cycle (the UP side delivers slightly more while the switches change over),
which a closed loop would cancel with about 2 ps of offset.

## Results

Schematic figures from the pump bench, `signoff sim signoff/aucqua.toml pump --corner NAME`, at code
24, one corner at a time, on the cells of commit 1341efb. The run at ss_hot also runs the bench with
R and C at their low ends, which is the last column. The limit of the specification for spur_dbc is
-35 dBc at every corner, and enable_sign_ok must be 1 at every corner. The project's limit for
iu_spread_pct is 5% at every corner and at that crossing. The CPU times were taken while other
simulations shared the machine.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot, rscale 0.8, cscale 0.9 |
|---|---|---|---|---|---|---|
| spur_dbc (dBc) | -50.93 | -58.26 | -53.92 | -49.5 | -46.15 | -56.67 |
| kvco_used_ghz_per_v (GHz/V) | 2.095 | 1.972 | 1.815 | 2.031 | 2.077 | 1.134 |
| up_dn_mismatch_pct (%) | 0.4534 | 2.09 | 0.1919 | 1.371 | 0.1618 | 3.403 |
| icp_ua (uA) | 145.1 | 127.2 | 123.3 | 179.3 | 175.3 | 191.1 |
| iu_spread_pct (%) | 1.983 | 2.806 | 1.624 | 2.864 | 1.572 | 2.932 |
| reset_pulse_ps (ps) | 41.77 | 58.76 | 49.92 | 36.27 | 30.98 | 55.91 |
| iu_ua (uA) | 5.975 | 5.197 | 5.106 | 7.305 | 7.245 | 7.807 |
| vpre_lo (V) | 0.2051 | 0.2098 | 0.2041 | 0.2082 | 0.2037 | 0.2144 |
| vpre_mid (V) | 0.3249 | 0.3246 | 0.3244 | 0.326 | 0.3251 | 0.3244 |
| vpre_hi (V) | 0.4456 | 0.4416 | 0.4446 | 0.4464 | 0.4471 | 0.4379 |
| bias_power_mw (mW) | 0.166 | 0.1381 | 0.1223 | 0.2271 | 0.2129 | 0.1966 |
| bias_start_ns (ns) | 4.968 | 5.64 | 6.676 | 3.329 | 4.416 | 3.602 |
| cp_enable_step_mv (mV) | 0.009414 | 0.2114 | 0.03251 | 0.03748 | 0.01085 | 0.02538 |
| enable_sign_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| enable_c1_move_mv (mV) | 3.949 | 2.868 | 2.786 | 5.822 | 5.703 | 6.411 |
| enable_vctrl_move_mv (mV) | 21.6 | 25.02 | 24.11 | 17.94 | 17.51 | 19.97 |
| bench CPU time (s) | 231 | 218 | 247 | 226 | 234 | 219 |

I_u is the IBL output into the regulator's input diode. Icp is 0.6% to 2.3% above 24 × I_u, because
the copies and the reference diode in the pump work at other drain voltages than the unit source.
The largest spread is at the crossing, where UP at code 63 is still 0.98 of its per-unit value at
code 8 with VCTRL = 0.45 V. Above 0.45 V the UP source runs out of headroom at that corner (7.59 uA
per unit at code 63 against 8.27 uA at code 8 at 0.50 V, model bench's pump sweep), and
up_dn_mismatch_pct, which is taken from 0.15 to 0.50 V, reads 3.4% there. The bias draws 0.227 mW
at ff_hot, above its budget of 0.15 mW. The preset follower takes most of it, and the steered
copies add the full 63 units of the reference at every code.

The 128-fin and 64-fin switches that the code-63 headroom needs inject more charge at each edge than
the smaller switches before the up trim loop. Raising CD from 40 fF to 1 pF changed the spur by -0.2
to +2.7 dB at tt, ss_cold, ff_hot and ff_cold, and by +10.6 dB at ss_hot and +14.6 dB at the
crossing, where it had been lowest. The largest spur, -46.15 dBc at ff_cold, is 11.2 dB inside the
limit.

The start-up was also checked, with the cells before the up trim loop, in a hand deck of bias, pump
and filter (REF and DIV idle, VCTRL held at VPRE_MID) from a 1 ns supply ramp. With EN rising with
VDD or already high, IBL, VBP, VBN and VPRE settle within 2% in 3.3 ns (ff_hot) to 6.8 ns
(ss_cold). With EN rising 5 ns after the ramp at ss_cold they settle within 6.3 ns of EN. With EN
low the IBL leakage is 14 nA and the supply current 0.9 uA at ff_hot.

## Detector edge jitter

The UP and DN rising edges are measured as described on the noise page, with the pump and its bias
as the load and REF and DIV aligned. From `python3 model/edge_noise.py` run by `signoff sim` at tt and
ss_cold, with the bench configuration on the noise page (schematic). σ is per edge, at 250 MHz.

| Path | Node | Edge | Slope tt (V/ns) | Noise tt (mV) | σ tt (fs) | Slope ss_cold (V/ns) | Noise ss_cold (mV) | σ ss_cold (fs) |
|---|---|---|---|---|---|---|---|---|
| UP | BU | fall | 56.5 | 5.14 | 91 | 54.6 | 4.91 | 90 |
| UP | QU | rise | 67.6 | 4.73 | 70 | 59.0 | 4.68 | 79 |
| UP | SU | fall | 84.9 | 6.74 | 79 | 74.2 | 6.91 | 93 |
| UP | UP | rise | 115.2 | 4.18 | 36 | 99.7 | 4.12 | 41 |
| UP | all | | | | 144 | | | 157 |
| DN | BD | fall | 56.5 | 5.14 | 91 | 54.6 | 4.91 | 90 |
| DN | QD | rise | 65.6 | 4.64 | 71 | 57.5 | 4.61 | 80 |
| DN | SD | fall | 83.2 | 6.74 | 81 | 73.5 | 6.90 | 94 |
| DN | DN | rise | 155.0 | 6.15 | 40 | 131.6 | 5.79 | 44 |
| DN | all | | | | 146 | | | 159 |
| UP and DN | | | | | 205 | | | 224 |

The pump acts on the time between the UP and DN edges, so their variances add. The NMOS of the
second 2-fin inverter after B (NNI4U, NNI4D) and the PMOS of the first (NPI1U, NPI1D) give 15% and
12% each at tt.
