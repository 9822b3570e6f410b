# Aucqua datasheet

Aucqua is a 1.5 to 2.0 GHz quadrature clock PLL for ASAP7 (`nmos_lvt`, `pmos_lvt`) with its own
ring-rail regulator. Its outputs run at 6, 7 or 8 times a 250 MHz reference, in four phases 90
degrees apart on the 0.7 V rail. This is a pre-layout design: every figure comes from the schematic
netlists with estimated wire loads, and nothing is drawn.

## Operating conditions

| Parameter | Value |
|---|---|
| supply VDD | 0.665 to 0.735 V |
| temperature | -40 to 125 C |
| reference REF | 250 MHz, full-swing VDD logic |
| bandgap input VBG | 0.45 V |
| ring rail VRING (internal) | 0.55 V from the regulator |
| output load | 20 fF spine stub on each clock output |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.7 V rail and ground |
| VBG | input | bandgap voltage, drives gates only |
| REF | input | reference clock |
| LDO_EN | input | enables the bias block and the regulator |
| BAND4 to BAND0 | input | ring band, code 31 the fastest |
| ICP5 to ICP0 | input | pump current, ICP x I_u with I_u of 5 to 7.5 uA, codes 8 to 63 |
| NSEL1, NSEL0 | input | divide ratio N = 6 + NSEL (NSEL = 3 gives 8); outputs at N x f_REF |
| PRE_EN | input | connects VCTRL and the filter's C1 node to VPRE |
| PRE_SEL1, PRE_SEL0 | input | VPRE level: 0 VPRE_LO, 1 VPRE_MID, 2 and 3 VPRE_HI |
| CP_EN | input | enables the charge pump |
| CKI, CKIB, CKQ, CKQB | output | quadrature clocks at f_ring / 2 |
| CNT | output | count clock, a copy of CKI for the calibration counter |
| DIV | output | divided clock at f_REF in lock |
| VCTRL | output | control voltage, for observation |

Control inputs are full-swing VDD logic from the control block (rtl/ctrl.sv), which calibrates the
loop from reset. Its ports and register map are in doc/control.md.

| NSEL | Ratio N | Ring | Outputs |
|---|---|---|---|
| 0 | 6 | 3.0 GHz | 1.5 GHz |
| 1 | 7 | 3.5 GHz | 1.75 GHz |
| 2, 3 | 8 | 4.0 GHz | 2.0 GHz |

## Performance

Figures from the `signoff run signoff/aucqua.toml` of `.ci/run` in a fresh clone of commit 10fffe6
over the five corners (schematic netlists, or the loop model fed by block simulations of them at
each corner), unless the last column names another run. Random jitter is an estimate.

| Parameter | Condition | Value | Run, view |
|---|---|---|---|
| ring range | all bands, VCTRL 0.15 to 0.50 V | 1.466 to 6.563 GHz over corners, 3.0 to 4.0 GHz covered at every corner | ring bench, schematic |
| band overlap | adjacent bands | 245.7% of a step or more | ring bench, schematic |
| lock time | cold start through the logic, N = 6, 7, 8 | 3.06 us (ss_hot, N = 8) worst | model bench, model |
| loop bandwidth | after trim, every ratio | 14.34 to 18.05 MHz | model bench, model |
| phase margin | after trim, every ratio | 60.0 degrees or more | model bench, model |
| pump code after trim | every corner and ratio | 21 to 26 | model bench, model |
| random jitter | 10 kHz to 100 MHz, every ratio | 1.59 (ff_cold) to 2.03 ps rms (ss_hot), estimate | model bench, model from ISF and `.noise` |
| ring phase noise, free running | 1 MHz offset, at the lock points | -80.9 to -86.5 dBc/Hz | model bench, schematic |
| supply-induced jitter | 5 mV peak on VDD, worst of 1 to 100 MHz | 0.28 (tt) to 1.18 ps pk-pk (ss_hot, 100 MHz) | model bench, model |
| supply rejection to VRING | 1 to 30 MHz, ring as load | 35.5 dB or more (ss_hot at 30 MHz) | model bench, schematic (AC) |
| supply rejection to VRING | 100 MHz, ring as load | 21.3 dB or more (ss_hot) | model bench, schematic (AC) |
| quadrature error | 2.0 GHz, four buffered phases, 20 mismatch seeds | 2.19 degrees (ss_cold) worst | divider bench, schematic |
| duty cycle | buffered outputs | 52.7 to 54.9% | divider bench, schematic |
| divide-by-two range | input | below 0.05 GHz (0.069 GHz at tt) to 10.31 GHz or more (ss_hot) | divider bench, schematic |
| reference spur | at the ring carrier | -57.4 dBc (ss_hot) worst | pump bench, schematic |
| lock in transistors | N = 7, spread over 20 cycles | 1.03 to 3.87 ps | loop bench, schematic |
| model against transistors | 70 ps step, N = 7 | 12.5 to 17.2% | loop bench, model and schematic |
| power from VDD | in lock, tt | 2.17 mW (pass device 0.35 mW) | loop bench, schematic |

Conditions assumed in the jitter figures: VBG carries 100 nV/rtHz of white noise from a 2 kohm
source, which the ldo's RC filter (0.34 MHz) cuts, and the reference has a phase-noise floor of
-150 dBc/Hz at 250 MHz. Every other source is simulated.

## Blocks

| Block | Page |
|---|---|
| ring oscillator | doc/ring.md |
| divide-by-two and output buffers | doc/divider.md |
| programmable divider | doc/divn.md |
| bias, detector, pump and filter | doc/pump.md |
| regulator | doc/regulator.md |
| random jitter | doc/noise.md |
| supply-induced jitter | doc/supply.md |
| corner crossings | doc/crossings.md |
| doubled wire loads | doc/wireload.md |
| closed loop | doc/loop.md |
| devices, passives and wire loads | doc/devices.md |
