# Supply rejection at ss_hot with low R and C stops on a singular-matrix warning

## Symptom
In `.ci/run` on a fresh clone of commit 6747e0a the model bench at ss_hot with rscale 0.8 and
cscale 0.9 (the row model_cases_crossing) stopped after the random-jitter estimate with
"supply_rejection: Warning: singular matrix: check node n.xldo_logic.nm11#di", so no
case_failures figure was printed and the row reads as not measured. The same stop came in a run of
the working tree with TRIM_A = 196. At the five corners the same deck ran without the warning.

## What was found
The deck's log (build/signoff/aucqua/spec/model/ss_hot_cscale_0.9_rscale_0.8/supply of that run)
shows that the operating point converged after dynamic gmin stepping (VRING 0.5552 V in both the
quiet and the driven copy of the regulator), and every AC analysis wrote its rows. The warning
names the internal drain node of M11, the bypass switch of the VBG filter, whose gate is now
driven by the slew detector's NOR and inverter (doc/regulator.md). The bench treats any
singular-matrix warning in a log as a failed run. Which Newton trial gave the singular matrix was
not traced, and the deck was not rerun with the nodes around M11 saved.

## Status
Open. The row stands in signoff/pending together with the trim's code ceiling at this crossing.
