# Aucqua datasheet

Aucqua is a 1.5 to 2.0 GHz quadrature clock PLL for ASAP7 (`nmos_lvt`, `pmos_lvt`) with its own
ring-rail regulator. It multiplies a 250 MHz reference by 12, 14 or 16 and delivers four phases 90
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
| NSEL1, NSEL0 | input | divide ratio 6 + NSEL (NSEL = 3 gives 8); output frequency 2 x NSEL-ratio x f_REF / 2 |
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

PERFORMANCE_TABLE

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
