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
   disabled and VCTRL preset, for 16 ns. The divided clock's frequency and phase at the end of the
   probe correct the preset VCTRL and place REF so that DIV lags it by about 60 ps when the pump
   is enabled. The corrected VCTRL also moves DIV's phase during the power-up, and the bench
   allows for that from the frequency change and the time since the ring started.
3. Closed loop. The same power-up, then CP_EN rises at 16 ns and the loop runs for 40 reference
   cycles. The last 20 reference cycles are the lock window.

| Figure | Definition |
|---|---|
| lock_err_ps | spread (largest minus smallest) of the DIV-to-REF offset at the rising edges over the lock window |
| count_err | absolute difference of DIV and REF rising edges over the last ten reference cycles, counted between mid-period points |
| sign_ok | 1 when the filter's C1 node (the integral of the pump charge) moves over the first three cycles after the pump is enabled in the direction that cancels the initial offset, and the final offset is below half the initial one |
| power_mw | mean VDD current times VDD over the lock window, every block included (the ring rail is drawn from VDD through the regulator) |

## Results

One `signoff run signoff/aucqua.toml` of commit 2820815 in a fresh clone, schematic netlists,
N = 7 (3.5 GHz ring, 1.75 GHz outputs), pump code 24. The CPU time is that of the whole bench at
one corner, with other benches running on the same 8 cores.

| Corner | Band | lock_err_ps | count_err | sign_ok | Initial offset | Final offset | power_mw | Pass device | VRING | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22 | 2.08 | 0 | 1 | 80 ps | -3.8 ps | 2.20 | 0.35 mW | 0.551 V | 1792 s |
| ss_hot | 27 | 5.52 | 0 | 1 | 73 ps | -7.3 ps | 1.77 | 0.21 mW | 0.553 V | 1677 s |
| ss_cold | 27 | 4.70 | 0 | 1 | 106 ps | -7.2 ps | 1.69 | 0.21 mW | 0.551 V | 1715 s |
| ff_hot | 12 | 1.47 | 0 | 1 | 64 ps | -1.8 ps | 3.07 | 0.57 mW | 0.552 V | 1696 s |
| ff_cold | 12 | 185 | 0 | 0 | 296 ps | 1.8 ps | 2.90 | 0.55 mW | 0.551 V | 1730 s |

The whole transistor loop fits 30 minutes of CPU a corner, so the bench runs it at every corner and
the two-run scheme (a behavioural settling run with ten reference cycles in transistors) is not
used. An earlier version of the bench, which released the pump at 20 ns and settled for 25 cycles,
took 1908 s at tt.

At ff_cold VCTRL was drained as soon as the pump was enabled (doc/failures/loop-ff-cold-enable.md),
so lock_corners and lock_sign are unmet there. Power is 1.7 to 3.1 mW against a budget of 6.8 mW,
because the ring draws about 2 mA rather than the 5 mA that the plan allowed.
