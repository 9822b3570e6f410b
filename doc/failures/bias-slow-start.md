# Bias: slow start of the unit current

## Symptom
At power-up the beta multiplier starts within 1 ns, but the loop that sets the unit current
I_u = VBG/R slews its PMOS gate node (VPU) with a few microamperes into about 1 pF. At tt with
EN high, I_u reached 0.1 uA after 50 ns and its final 5.7 uA only after about 100 ns (a bias deck
of the cell alone). In the closed loop the regulator, which takes IBL from this block, held the
ring rail at 0.35 V for the first 30 ns and the ring ran at 1 GHz.

## Cause
The loop's amplifier has a tail of about 3 uA, and nothing else pulled VPU down from VDD. A
trial kick from an inverter sensing T stopped at the inverter threshold, well below the final
level of T, and left the rest of the swing to the same slow slew.

## Fix
A comparator with a 16-fin input at T against a 2-fin input at VBG trips when T is 50 to 90 mV
below VBG, which is 80 to 89% of the final unit current. Below that point an inverter turns on a
4-fin NMOS that pulls VPU down with tens of microamperes. The kick can only raise the current and
only while it is below the trip point. In the settled state T sits 48 mV (ss_cold) to 89 mV
(ff_hot) above the trip point and the kick's gate is at VSS. CPU was reduced from 1 pF to 150 fF
so the loop settles within about a nanosecond once the kick stops, and its response to a 10 mV
step of VBG shows no overshoot at any corner. The kick moves I_u by less than 0.1%. A switch
that opens RX when EN is low, added at the same time, moves it by at most 0.2% (ff_hot).

From the start of a 1 ns supply ramp, with EN rising with VDD or already high, IBL, VBP, VBN and
VPRE settle within 2% in 3.3 to 6.8 ns at the five corners (hand deck of bias, pump and filter).
The pump bench gives bias_start_ns of 3.4 (ff_hot) to 6.7 (ss_cold) ns for IBL.
