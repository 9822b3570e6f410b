# Range prediction outside 20%

## Symptom
The range predicted from the latch time constants misses the divider bench by more than the 20% of
the divider_prediction row. The model bench's cheap search gives div_range_err_pct of 21.5 at tt,
45.0 at ff_hot and 34.2 at ff_cold (5.8 at ss_cold and 16.8 at ss_hot). On the divider bench's own
search the top is 19.2% high at tt, 42.2% at ff_hot and 34.2% at ff_cold, and the bottom is 83.2%
low at tt and predicted above the 0.05 GHz floor, where the divider still divides, at ss_hot and
ff_hot.

## Cause
Top of the range: the runs at ff_hot at 12.32, 12.56 and 13.07 GHz and at tt at 11.84 and 12.08 GHz
were repeated with CKP, CKN, I, IB, Q, QB, CKI and CKQ saved. In the failing runs CKP still swings
from 0.01 to 0.55 V and the difference of I and IB from -0.43 to 0.50 V, but I has 3 or 4 full-swing
edges in the run where a run that divides has 5, so the divider drops cycles rather than losing its
swing, which is the sampling limit that the formula describes. The product of f_max and the slower
sampling constant is 0.127 to 0.143 at tt, ss_hot and ss_cold and 0.107 to 0.113 at the ff corners,
so at ff a delay that the time constants do not hold adds to the sampling. That delay was not
found.

Bottom of the range: the held output droops faster than its leakage at the full level predicts,
because the other latch samples the droop and raises the gate of the input device that leaks, and
a held latch alone keeps its state at every corner (doc/divider.md, Range). A single latch's
holding constant cannot hold this, in the paper's state or in the loop's.

## Fix
None. The formula and both benches stay as they are, the figure is reported as measured, and the
stretch row stays open at tt, ff_hot and ff_cold.
