# divn prescaler lost its count at ss_hot and 1 GHz

## Symptom
The first divn counted right at 1 and 3 GHz at tt and ss_cold, but at ss_hot with a 1 GHz input the
prescaler output toggled on every input edge, so the counter clock ran at the input rate and DIV came
out at a third of the intended period.

## Cause
In the first-stage NAND of tspc_dff_nand the clocked PMOS sat at the supply end, with the D and EN
PMOS between it and node X. While the clock was high, the node between the clocked PMOS and the
input pair stayed charged to VRING. When Q1B fell during that phase, its PMOS turned on and shared
this charge onto X, which rose to about 0.18 V. At 125 C the evaluate NMOS of the second stage
conducted at that level and discharged Y over the 500 ps high phase, so the output stage pulled
Q1B back up in the same cycle.

## Fix
The clocked PMOS was moved next to X, with the D and EN PMOS at the supply end, as in the plain
tspc_dff. X is then cut off from the input pair while the clock is high. The prescaler counts right
at 1 GHz at ss_hot and at every other corner.
