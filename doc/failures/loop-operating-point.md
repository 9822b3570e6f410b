# Loop deck: no DC operating point

The first closed-loop deck asked ngspice for a DC operating point with the ring held by `.ic` on
CKP and CKN. Gmin stepping and source stepping both failed at tt, because the dynamic latches of
the divide-by-two and the TSPC stages of divn leave nodes with no DC path. Starting instead from an
operating point of the static blocks (bias, ldo, pfd, cp, lpf) with `uic` and `.ic` on every node
also failed: ngspice cannot set the internal drain and source nodes of the BSIM-CMG devices, so the
first step of 20 fs moved the regulator's pass gate to 1.04 V and the rail collapsed.

Fix: the loop bench powers the IP up from zero. VDD and the control bits ramp from 0 to their
levels in 1 ns, and only VCTRL, the filter's C1 node and a small kick on the ring are preset. The
pump is enabled 20 ns later, when the rail and the dividers run.
