# Detector deck singular at ff_hot with the resized pump

## Symptom
In the CI run of commit d2e398b, which resized the pump and its bias diodes, the model bench stopped
at ff_hot in its detector deck (model_pfd in model/blocks.py) with "singular matrix: check node
n.xb.nmsu4#di". The log goes on with "Dynamic gmin stepping completed", but the bench treats every
singular matrix as a failed simulation.

## Cause
The run folder's log shows the warning once, inside the operating point. The node is the internal
drain of NMSU4 in the bias cell, a 1-fin NMOS held off by ENB while the cell is enabled, and the
resized bias cell moved the operating point from which the first Newton step starts.
`.options rshunt` does not reach a device's internal nodes. With the earlier bias cell the same deck
passed at every corner (model bench of commit 2b64b2b, `signoff sim signoff/aucqua.toml model`).

## Fix
The resize was taken back together with the loop bench's failures that it caused
(doc/failures/pump-code-linearity.md, Attempt), and the bench still fails a run on any singular
matrix.
