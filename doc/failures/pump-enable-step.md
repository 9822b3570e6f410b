# Pump: VCTRL step when the pump is enabled

## Symptom
In the closed loop at tt, held by CP_EN low and then enabled with a 50 ps edge, VCTRL fell from
364 mV to 326 mV within 1 ns and recovered through R. A hand deck of bias, detector, pump and
filter with REF and DIV running aligned at 250 MHz showed the same behaviour on a smaller scale.
VCTRL rose by 7 mV at the first reference edge while the pump was off and fell by 12 mV at the
first edge after the enable. With REF and DIV idle the same deck moved VCTRL by only 0.1 mV (tt)
to 0.2 mV (ss_hot), so the step needs pulses while the pump is off.

## Cause
CP_EN low pulled the mirror gates to the rails, which turned off the sources, the replica loop and
the dump buffer, while the switches still followed UP and DN. Each pulse then connected the
unbiased source and sink nodes to the filter. After the enable the sources restarted and the
replica loop had to settle its trim of the sink while pulses arrived.

## Fix
The sources, the replica loop and the dump buffer now run whenever the bias is enabled, and CP_EN
acts on the steering alone. A NAND of UP and CP_EN drives the UP switch, and its inverse drives the
UP dump switch. A NOR of DNB and CP_ENB drives the DN switch, and its inverse the DN dump switch.
With CP_EN low both currents flow into the dump node and the filter sees none. With REF and DIV
idle, raising CP_EN changes no switch gate. The pump bench gives cp_enable_step_mv of 0.007 to 0.19
mV over the five corners. In the running-clock hand deck at tt the edges before and after the enable
now move VCTRL by 0.2 mV and 0.6 mV, the normal ripple. With the new steering the locked ripple is
also lower, and spur_dbc is -57.4 to -64.2 dBc, against -49.6 to -51.6 dBc before.
