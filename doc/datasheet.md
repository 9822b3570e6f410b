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

Control inputs are full-swing VDD logic from the control block, which is not part of this release.

| NSEL | Ratio N | Ring | Outputs |
|---|---|---|---|
| 0 | 6 | 3.0 GHz | 1.5 GHz |
| 1 | 7 | 3.5 GHz | 1.75 GHz |
| 2, 3 | 8 | 4.0 GHz | 2.0 GHz |

## Performance

Figures from the schematic, from one `signoff run signoff/aucqua.toml` (commit 2820815) over
the five corners, and from the regulator study (`make regulator`, outside CI). The loop model is
not built yet, so lock time, bandwidth, phase margin and jitter are not given.

| Parameter | Condition | Value | Run |
|---|---|---|---|
| ring range | all bands, VCTRL 0.15 to 0.50 V | 1.47 to 6.56 GHz over corners, 3.0 to 4.0 GHz covered at every corner | ring bench |
| band overlap | adjacent bands | 248% of a step or more | ring bench |
| Kvco at 3 GHz | every corner | 1.41 to 1.71 GHz/V | ring bench |
| ring rail sensitivity | VRING +-1% | 0.31 to 0.43 % per % | ring bench |
| quadrature error | 2.0 GHz outputs, 20 mismatch seeds | 1.22 degrees worst (ss_cold) | divider bench |
| divide-by-two range | input | 2.0 (search floor) to at least 7.875 GHz | divider bench |
| reference spur | at the ring carrier | -57.4 dBc worst (ss_hot) | pump bench |
| pump current | code 24 | 117 to 178 uA over corners | pump bench |
| bias start | 1 ns VDD ramp | 3.4 to 6.7 ns to 2% | pump bench |
| VRING | in lock | 0.551 to 0.553 V | loop bench |
| supply rejection | 1, 10, 30, 100 MHz on VDD, ring as load, ss_hot | 47.0, 42.9, 34.9, 21.0 dB | regulator study |
| lock | N = 7, spread over 20 cycles | 1.5 to 5.5 ps at four corners, unmet at ff_cold | loop bench |
| power from VDD | in lock, tt | 2.20 mW (pass device 0.35 mW) | loop bench |

## Blocks

| Block | Page |
|---|---|
| ring oscillator | doc/ring.md |
| divide-by-two and output buffers | doc/divider.md |
| programmable divider | doc/divn.md |
| bias, detector, pump and filter | doc/pump.md |
| regulator | doc/regulator.md |
| closed loop | doc/loop.md |
| devices, passives and wire loads | doc/devices.md |
