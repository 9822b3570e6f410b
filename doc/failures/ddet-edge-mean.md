# ddet: driven by lvlup_dcc, the detector calls 50.25% duty low

## Failure
The ddet_edge bench drives the whole detector (nominal devices) from four lvlup_dcc on 2.0 GHz
quadrature clocks and selects an output at the code whose duty at mid-rail lies nearest 50.25%,
then one at the code nearest 49.75%, each in both CHOP states. At tt, code 42 (50.24%) gave CMP low
in both CHOP states, with sig minus refs at -4.00 and -3.93 mV, so two of the four decisions were
wrong. The other corners fail the same way, with CKI 2.4 to 6.6 mV under the reference.
Runs: `signoff sim signoff/aucqua.toml ddet_edge --corner CORNER` on commit e662d5d at every corner
(schematic).

## Cause
The filters deliver the mean of OUT, not its duty at mid-rail. lvlup_dcc rises through the
12-fin M5 with a long tail and falls in about 20 ps, so its mean over VDD lies 0.79 to 0.81% under
its duty at tt (49.43% at code 42, 48.99% at code 47), and 0.55 to 1.25% over the corners, most
at ss_hot. That is two to five times the 0.25% of duty that separates the codes from 50%, and the
comparator, nulled within a step, sees the output 4 mV below the reference at tt. The printed sig
minus refs matches (mean - 50%) times VDD within 12 uV, so the filters and the select add nothing
of note.

## Fix
A repair of the adjuster's output stage, which gives both edges of OUT the same shape, is under
way, so that its mean and its mid-rail duty agree within the budget's 0.15%. On a trial merge of
this branch (bf54928) with that repair (500eb91), outside the project, the bench at tt found codes
35 and 43 with means equal to their duties (50.263% and 49.731%), read +1.85 and -1.89 mV, and
made no wrong decision. The row ddet_edge stands in signoff/pending until the repair is merged
and the bench passes at every corner.
