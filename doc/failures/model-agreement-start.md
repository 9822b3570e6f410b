# Model agreement: the start differed in frequency

## Symptom
The first loop bench runs with the comparison gave step_err_pct = 28.4 at tt and 22.75 at ss_hot,
over the 20% of model_agreement (`signoff sim signoff/aucqua.toml loop --corner tt`, and ss_hot,
schematic). At ss_hot the transistor loop undershot to -20.2 ps at the seventh cycle after a 70 ps
step, and the model only to -7.0 ps.

## Cause
From the same runs, with VCTRL, C1 and the DIV edges of the transistor loop saved:

- VCTRL and the C1 node followed the model within 10% over the first 15 cycles at ss_hot, so the
  pump and the filter agree.
- The ring's frequency over each DIV period of the transistor loop against the mean VCTRL over that
  period has a slope of 1.79 GHz/V at ss_hot and 1.96 GHz/V at tt, against 1.74 and 1.89 GHz/V in
  the model's curve at the start, so the gain agrees within 4%.
- Over the last DIV period before the enable the transistor ring ran at 3.50092 GHz at ss_hot and
  3.49788 GHz at tt, 0.9 MHz above and 2.1 MHz below the target, while the plant started exactly
  on it. 1 MHz off moves DIV by 1.1 ps a cycle, and the integrator must move C1 by 0.5 to 1.2 mV
  to take it out, which it does over the same cycles as the step response. The phase steps of the
  two loops differed by 3 ps a cycle at the start and the difference decayed as C1 moved.

## Fix
The plant starts at the VCTRL where its curve gives the transistor ring's frequency before the
enable (benches/loop_compare.py), so both loops start with the same frequency and phase error. The
same waveforms then give 11.5% at tt and 16.7% at ss_hot, and the definition of step_err_pct is
unchanged (doc/model.md).
