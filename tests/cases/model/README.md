# Loop model test parameters

tt.json is a typed-in stand-in for the tt corner, written by generate.py in this folder
(`python3 tests/cases/model/generate.py` from the repository root). It is not a measurement. The
delays, presets, filter, regulator start and pump level were taken from the schematic benches'
figures at tt, and the ring and pump curves are smooth made-up shapes of about the right size.

| Quantity | Value |
|---|---|
| ring, band b at VCTRL v | (1.85 GHz + b × 110 MHz) × (1 + 0.45 (v − 0.325) + 0.15 (v − 0.325)²), v in volts |
| Kvco at 3.5 GHz (band 15, 0.325 V) | 1.575 GHz/V |
| pump unit current, UP | 6 µA × (1 − 0.08 ((v − 0.325)/0.175)²) |
| pump unit current, DN | 6 µA × (1 − 0.06 ((v − 0.325)/0.175)²) |
| grid | 0.15 to 0.50 V in steps of 25 mV, for both curves |
| detector | reset 40 ps, REF and DIV delays 20 ps |
| presets | 0.20, 0.325 and 0.45 V, time constant 5 ns |
| filter | R 5.9 kΩ, C1 7.6 pF, C2 380 fF |
| dividers | CNT 30 ps, DIV 60 ps after the ring edge |
| regulator | start 100 ns, time constant 25 ns |

With ICP = 24 and N = 7 the lock point is band 15 at 0.325 V, where the sampled loop has
f_c = 14.9 MHz and 62.4° of phase margin.
