# Supply rejection deck singular at tt

## Symptom
The model bench stopped at tt in the supply paths (model/supply.py, deck supply_rejection) with
"singular matrix: check node n.xbias_logic.nngm#t", in a `signoff sim signoff/aucqua.toml model`
run of commit 2b64b2b at all five corners. The other four corners passed. ngspice recovered by
gmin stepping, but the bench treats a singular matrix as a failed simulation.

## Cause
The deck's second copy of the bias cell takes its control inputs from VDD, as the logic drives
them, so PRE_SEL is 2 and the mid-tap transmission gate (NNGM, NPGM) is off with both of its
channel nodes held near one level. The device's internal node then has no conductance at the
operating point of each `ac` run. Rerun by hand from the run folder's deck, header and cells, the
warning came at every `ac` run at tt.

## Fix
The deck carries `.options rshunt=1e12`, as the model's other decks do. Rerun by hand at tt it
gives no warning, and the rejection of both copies moves by under 0.05% from 1 to 100 MHz.
