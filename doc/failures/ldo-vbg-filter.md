# Regulator: VBG filter that started too slowly and let the supply into VBGF

## Symptom
The filter was added because, with 100 nV/rtHz assumed on VBG, VRING carried 125 nV/rtHz at 10 MHz,
of which the VBG term was 96% of the power, and that rail noise alone came to 3.2 ps rms at tt and
3.4 ps at ss_hot through the ring's rail sensitivity and 1 - H (an estimate made outside the bench
with the rail densities of model/noise_sources.py and the loop of model/analysis.py at N = 7).

The first VBG filter (1 Mohm and 200 fF, one 8-fin PMOS with its gate on EN shorting the resistor
while EN was low) failed the model's regulator start deck (model/blocks.py regulator(), run on its
own through a driver with the corner's header). At tt VRING settled at 0.5276 V instead of 0.551 V,
and at ss_cold it was still moving by 2.3 mV over the last 10 ns of the 50 ns run.

A later version (4.7 Mohm, 100 fF, 16-fin PMOS and NMOS switches, PMOS body on VDD) passed that deck,
but an AC run of bias and ldo with the ring as a 238 ohm resistor and EN on VDD gave a supply
rejection of 37.8 dB at 1 MHz and 36.8 dB at 10 MHz at ss_hot, against 47.2 and 42.2 dB for the
cell without the filter. With EN driven through no resistance and no wire load, the same version
also stopped a hand start-up deck at tt with a time step too small on node vbg at the EN edge.

## Cause
Saved with VBG, VBGF, EN and IBL, the start deck showed VBGF at 0.388 V when EN rose at 3 ns
(ss_cold). The deck powers up from zero with `uic`, so the filter capacitor charges from VBG's
2 kohm source only between the supply ramp (1 ns) and EN. The PMOS switch, with 0.45 V of gate
drive at most, carried about 30 uA, and once EN rose the remaining 62 mV could only come through
the resistor, with a time constant of about 260 ns.

The rejection loss comes from coupling into VBGF, a high-impedance node above the filter's corner.
With EN from an ideal source, moving M10's body from VDD to VBG raised the rejection at ss_hot from
41.2 to 47.2 dB at 1 MHz, so the body junctions were one path. With the body on VBG and EN on VDD,
VBGF still carries 0.35% of the supply ripple at ss_hot, flat from 1 to 30 MHz. That is a capacitive
divider of about 0.3 fF against C4, which matches the overlap capacitance of the input device M5 to
the pass gate, whose ripple is 1.25 times that of VDD.

## Fix
C4 was cut to 100 fF and R3 raised to 4.7 Mohm, which keeps the corner near 0.34 MHz. An NMOS switch
(M11, gate on EN's complement) charges VBGF from zero in parallel with the PMOS, both of 16 fins,
equal so that their turn-off charges cancel. VBGF is within 0.1 mV of VBG when EN rises at the
corners checked (tt, ss_cold, ff_hot), and model_ldo_start_ns is 4.149 at tt and 5.089 at ss_hot
(`signoff sim signoff/aucqua.toml model --corner NAME`).

M10's body was moved to VBG, and the time-step failure no longer occurs with the same ideal EN edge.
The coupling through M5 remains. Against the cell without the filter, with EN on VDD, the rejection
is 3 to 13 dB lower from 1 to 10 MHz at ss_hot, ss_cold and ff_cold and 3 to 11 dB higher at tt and
ff_hot. The worst figures are 39.4 dB at 10 MHz, 33.1 dB at 30 MHz and 20.2 dB at 100 MHz, all at
ss_hot, which still meet 24 dB from 1 to 30 MHz and 10 dB at 100 MHz. A larger C4 would lower the
coupling but cannot be charged through 2 kohm in the time that the start deck allows.
