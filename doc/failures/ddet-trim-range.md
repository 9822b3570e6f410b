# ddet: single-ended trim ran out of range on one side

## Failure
The first comparator trim drove one gate of the trim pair from a 7-bit R-2R ladder halved toward
VDD/2 (±87 mV over the code) and held the other gate at a fixed VDD/2. With 1-fin trim devices
against an 8-fin input pair the ddet bench found, at ss_hot, thresholds of -8.02 mV at code 48,
-0.97 mV at code 64 and +3.20 mV at code 80. The step was 0.44 mV below code 64 and 0.26 mV
above it. Run: `signoff sim signoff/aucqua.toml ddet --corner ss_hot --out build/sims/ddet_ss_hot`
on the working tree after commit 269eaad, schematic.

## Cause
The trim pair works in weak inversion, so its differential current grows as exp(ΔV/nVt) on one
side and is bounded by the fixed device's current on the other. With one gate fixed the range
toward positive thresholds stopped near the fixed device's current over the input pair's gm, a few
mV, well under the 15 mV that three sigma of offset needs.

## Fix
Both gates now move: ladder A takes the complement of the code and ladder B the code, each an
11-position R-2R ladder with its upper four legs fixed, so they sit near 15/32 of VDD and part by
VDD/1024 a code. The response is a sinh, symmetric about code 64. The trim pair grew to 8 fins on a
16-fin input pair, which gives a step of about 0.34 mV and about ±22 mV of range. The devices of
1 fin went with it (see ddet-timestep.md).
