# ddet: no decision flips in the code-80 window at ss_cold

## Failure
With the hold capacitors on the latch inputs and the 8-fin trim pair, the ddet bench at ss_cold
stopped its figures at `meas tran flip3 when v(cmp)=3.325000e-01 rise=1 ... failed`, so
code80, trim_step_mv and every row of the bench were void. The other measures of the rising ramp
read code48 = -3.77 mV and code64 = +0.09 mV, where the deck's windows expect about -5.5 and
+5.3 mV at codes 48 and 80.
Run: `signoff sim signoff/aucqua.toml ddet --corner ss_cold --out build/sims/ddet_ss_cold` on
commit f8c0608, schematic.

## Cause
The rising ramp was run again alone from the same deck with CMP, sig minus refs and both trim
gates written out (build/diag_cold). TRIM4 rises at the start of the code-80 window (315 ns),
and the gate difference settles with about 8 ns (6 ns times rscale and cscale), reaching 55% of
its final -10.3 mV after 7 ns and 94% after 23 ns. The threshold at code 80 is +3.58 mV at
ss_cold (one decision from the operating point, nominal devices), and sig minus refs reads
+3.05 mV 7 ns into the window and rises by 0.32 mV every 8 ns. While the trim settled, the threshold stayed
below the ramp, so CMP never fell and could not rise in the window. Before the change the
threshold at code 80 was +5.3 mV, well inside the window.

The threshold at code 80 fell because the trim step, referred to the input, shrank from 0.34 to
0.23 mV at ss_cold. With the input pair's gates held by CINP and CINN, they no longer sag
while the latch decides, so the input pair keeps more gain against the trim pair.

## Fix
The trim pair MAP and MAN went from 8 to 12 fins, which brings the thresholds at codes 48 and 80
at ss_cold to -5.70 and +5.20 mV (nominal devices, one decision from the operating point, outside
signoff) and the step back to about 0.34 mV. The deck's windows are unchanged. The gates still
settle with 6 ns at tt.
