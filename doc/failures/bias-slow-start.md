# Bias: slow start of the unit current

At power-up the beta multiplier starts within 1 ns, but the loop that sets the unit current
I_u = VBG/R slews its PMOS gate node (VPU) with a few microamperes into about 1 pF. At tt with
EN high, I_u reached 0.1 uA after 50 ns and its final 5.7 uA only after about 100 ns (a bias deck
of the cell alone). In the closed loop the regulator, which takes IBL from this block, held the
ring rail at 0.35 V for the first 30 ns and the ring ran at 1 GHz.

STATUS_BIAS
