# Devices, passives and parasitics

## Transistors

Every device is `nmos_lvt` or `pmos_lvt` from the ASAP7 BSIM-CMG cards (7nm_TT, 7nm_SS, 7nm_FF),
loaded through the kit's OSDI library. The project's xschem symbols (cells/sym) write each device as
`N<name> d g s b <model> l=<l> nfin=<nfin>` with junction areas and a mismatch term:

| Parameter | Value | Basis |
|---|---|---|
| ASEJ, ADEJ | nfin x 7.29e-16 m2 | fin pitch (27 nm) by half the contacted gate pitch (27 nm) for each fin |
| PSEJ, PDEJ | nfin x 54 nm | two sides of that square for each fin |
| DELVTRAND | mm x N(0, 10 mV) / sqrt(nfin) | threshold mismatch of the specification, zero unless a deck sets `mm = 1` |

The kit's cards leave the junction section empty, so the BSIM-CMG default junction capacitances
apply. With the areas above, the drain capacitance of a four-fin NMOS at 0.3 V rises from 0.045 fF
to 0.145 fF (a hand AC deck of one device at tt on the kit model, outside the benches), so the areas
are kept on every device.

Mismatch seeds are set with `.options seed=K`. `agauss` is evaluated once for each device instance
when the deck is read, so one seed gives one fixed sample of the whole circuit.

## Passives and wires

ASAP7 has no resistor or capacitor devices. Every resistor is written `{R*rscale}` and every
capacitor `{C*cscale}`, so the corners move them by the specification's spread (R +-20%, C +-10%).

Every local net carries `{cwire*cscale}` to VSS, with `cwire = 0.15f` (spice/params.spice).
`make cells` adds one such capacitor to each net of a leaf cell that is neither a port nor a supply
(cells/wireload.py). The hand-written levels carry theirs explicitly, one for each net they join.
