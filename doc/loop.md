# Closed loop

The loop bench (benches/loop.py) simulates the whole IP, spice/aucqua.spice, with every analog block
in transistors: bias, regulator, ring, divide-by-two, divn, output buffers, detector, pump and
filter. The bench feeds VDD, VBG through 2 kohm and REF through 100 ohm with 20 ps edges, loads each
clock output with a 20 fF stub, and sets the control bits from the sources that the logic will
later replace. It runs at every corner that signoff gives it.

## Procedure

1. Band choice. The ring with its divide-by-two load runs at VPRE_MID (0.325 V) for a binary search
   over BAND, the same search that the sequencer will make, and keeps the nearer of the two bands
   that bracket 3.5 GHz (N = 7). Two more runs at VPRE_MID +- 50 mV give the local Kvco and the
   VCTRL that gives 3.5 GHz.
2. Probe. The whole IP is powered up from zero (VDD and the control bits ramp in 1 ns) with the pump
   disabled and VCTRL preset, for 20 ns. The divided clock's frequency and phase at the end of the
   probe correct the preset VCTRL and place REF so that DIV lags it by 60 ps when the pump is
   enabled.
3. Closed loop. The same power-up, then CP_EN rises at 16 ns and the loop runs for 40 reference
   cycles. The last 20 reference cycles are the lock window.

| Figure | Definition |
|---|---|
| lock_err_ps | spread (largest minus smallest) of the DIV-to-REF offset at the rising edges over the lock window |
| count_err | absolute difference of DIV and REF rising edges over the last ten reference cycles, counted between mid-period points |
| sign_ok | 1 when the filter's C1 node (the integral of the pump charge) moves over the first three cycles after the pump is enabled in the direction that cancels the initial offset, and the final offset is below half the initial one |
| power_mw | mean VDD current times VDD over the lock window, every block included (the ring rail is drawn from VDD through the regulator) |

RUNS_AND_FIGURES
