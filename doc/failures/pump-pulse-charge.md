# Pump: a short UP pulse delivers less charge than the DC current predicts

## Symptom
After the up trim loop (commit f4b4a00, amplifier C and the bled UP source, CX and CY at 1.6 pF),
the loop bench missed the locked row model_agreement at ff_cold with 24.46% (13.72% before the
resize), and ss_cold rose from 5.00% to 16.18%. At ff_cold the transistor loop was 57.9 ps behind
at the first edge after the 70 ps phase step, against 42.7 ps in the model. The model takes the
pump current from a DC sweep, so the pump delivered less charge in a short pulse than its DC
current predicts. The DC rows of the pump bench were met at every corner.

## Cause
A hand deck of bias and pump at ff_cold (FF models, -40 C, 0.735 V, rscale and cscale at 1) with
code 26 and VCTRL held at 0.331 V by a source, the lock point of the loop bench at that corner,
drove UP and DN with ideal 10 ps edges. It saved PS, NS, DUMP, VPX, VNX, RU, RR, the stack midpoints
and the current into VCTRL. The DC current with UP on was 152.5 uA. Each case below is one pulse
every 3 ns, and the charge is integrated over 2.8 ns after the pulse.

The detector gives every UP pulse a DN pulse at its end for the reset time, so the deck was run with
UP lasting the error plus 31 ps and DN for the last 31 ps (the reset pulse at ff_cold).

| Error (ps) | Ideal charge (fC) | Charge, CD 40 fF (fC) | Charge, CD 1 pF (fC) | Lowest DUMP, CD 40 fF (V) | NS at DN on, CD 40 fF (V) |
|---|---|---|---|---|---|
| 30 | 4.57 | 3.61 | 3.63 | 0.260 | 0.300 |
| 50 | 7.62 | 5.56 | 7.41 | 0.237 | 0.266 |
| 100 | 15.25 | 9.59 | 14.69 | 0.185 | 0.193 |
| 150 | 22.88 | 12.21 | 21.75 | 0.126 | 0.128 |

With 40 fF on DUMP the pump delivered 53 to 79% of the ideal charge, and the share fell as the error
grew. With UP alone for 50 to 150 ps it delivered 93 to 95%. VPX, VNX and the UP source's midpoint
moved by less than 0.7 mV, 0.7 mV and 3 mV in every pulse, so neither trim loop was disturbed.

While UP is steered to VCTRL, the DN current still flows from DUMP, and amplifier B, whose tails
carry a sixth of the pump reference (about 8 uA here), cannot supply it. DUMP fell by up to 0.2 V in
a 150 ps pulse, and the sink's drain NS, which MND ties to DUMP, fell with it. When the reset turned
MNU on, NS was up to 0.2 V below VCTRL, and the large drain capacitance of the 544-fin sink and its
switches took a charge from VCTRL that grew with the error. In a run with DN pulses alone, DUMP and
PS rose to 0.50 V in a 100 ps pulse, so an UP reset pulse after a long DN pulse loses charge in the
same way. The resize widened the sink, the source and both switches, which raised the capacitance on
NS and PS.

## Fix
CD on DUMP was raised from 40 fF to 1 pF (× cscale). DUMP then stayed within 33 mV of VCTRL for
a 150 ps error, and the charge rose to 95 to 97% of the ideal for errors of 50 to 150 ps. The
30 ps case did not change, and UP alone lost the same share there, so that loss does not come from
the dump node. B is a single-stage follower, so the larger load only lowers its output pole. The
locked runs of the pump bench, which fail on a ripple that is not periodic, passed.

## Runs
With the fix the loop bench met every locked row at both cold corners (`signoff sim
signoff/aucqua.toml loop --corner NAME --out build/sims/loop_NAME`, cells of commit 1341efb, schematic).

| Figure | ff_cold | ss_cold |
|---|---|---|
| step_err_pct (%), before | 24.46 | 16.18 |
| step_err_pct (%) | 7.825 | 3.323 |
| lock_err_ps (ps) | 0.672 | 0.234 |
| count_err | 0 | 0 |
| sign_ok | 1 | 1 |

The pump bench was rerun at every corner (`signoff sim signoff/aucqua.toml pump --corner NAME --out
build/sims/pump_NAME`, cells of commit 1341efb, schematic), and every row was met with the DC
figures unchanged (doc/pump.md). The spur moved from -45.91 to -46.15 dBc at ff_cold, from -68.82 to
-58.26 dBc at ss_hot and from -71.28 to -56.67 dBc at the crossing, and rose by 1.1 to 2.7 dB at tt,
ss_cold and ff_hot. The cause of the higher spur at ss_hot was not examined. The loop bench was not
rerun at tt, ss_hot and ff_hot.

| Figure | ff_cold | ss_hot | ss_hot, rscale 0.8, cscale 0.9 |
|---|---|---|---|
| iu_spread_pct (%) | 1.572 | 2.806 | 2.932 |
| spur_dbc (dBc) | -46.15 | -58.26 | -56.67 |
| enable_sign_ok | 1 | 1 | 1 |
