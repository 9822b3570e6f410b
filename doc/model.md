# Loop model

The loop model is not built in this release, and the rows that it judges (lock time, bandwidth,
phase margin, random jitter, supply-induced jitter and the agreement with the transistors) stand
in signoff/pending.

Its random jitter estimate must include the regulator. The ring moves by 0.31 to 0.43 % of its
frequency for 1 % of VRING (ring bench), so noise on VRING enters the ring as frequency noise with
a gain of 2.0 to 2.7 GHz/V at 3.5 GHz. The regulator's own output noise is 23 nV/rtHz at 10 MHz at tt,
and VBG noise reaches VRING with a gain of 1.23, so 100 nV/rtHz on VBG gives 125 nV/rtHz at VRING
(regulator study, `.noise` with the ring as a resistive load, schematic). The model passes this
density through the rail sensitivity and through 1 - H of the loop, and adds it to the ring,
pump, filter, reference, detector, divider and buffer terms.
