# Ring Kvco collapsing at low VCTRL

## Symptom

With only NMOS footers on VCTRL the local Kvco at VCTRL = 0.175 V was 4 % of the chord between 0.2 and 0.45 V,
and it peaked at 1.5 times the chord near 0.33 V. The first cut also had a Kvco of 4.7 GHz/V at 6 GHz, far above
the 1 to 2.5 GHz/V that sized the loop.

## Cause

The threshold of nmos_lvt is about 0.27 V at tt and near 0.33 V at -40 C, so a footer gate at 0.175 V sits in
weak inversion and adds almost no current. No stage port carries a bias above VRING to shift VCTRL up.
The footer also carried most of the falling-edge current, which made the frequency too sensitive to it.

## Fix

A PMOS bleeder from VRING into the shared source node, gated by VCTRL, takes over the slope where the footer is
weak: its current falls as VCTRL rises, so the two slopes add. The always-on footer now carries most of the
current, which brings Kvco to about 0.45 times the frequency per volt. The chord ratio at tt is 0.85 to 1.14.

## Still open

At the cold corners the two thresholds together exceed VRING, so both devices are weak near 0.25 V and the
local slope dips to about 0.6 of the chord, with a peak of about 1.4 near 0.425 V. A source resistor on the
footer evens the cold corners but spoils the hot ones in the same measure, so it was not kept.
