# Range search at ss_cold that passed and failed in turn

## Symptom
At ss_cold the range search gave f_max = 7.23 GHz, with 7.37 and 7.52 GHz failing. Single runs
around it then passed at 7.52, 7.875 and 8.2 GHz and failed at 7.37, 7.45 and 7.7 GHz, and two runs
0.00025 GHz apart at 7.374 GHz disagreed.

## Cause
The failing runs were repeated with the rising edges of the differential I and of CKI and CKQ
listed in input periods. I and Q divided in every run. CKI, which rises 0.94 period after its
clock edge at ss_cold, rose at 9.94 periods in a run that ended at 10, so its last edge never
reached the full-swing margin and was not counted. The window then held 3 edges of CKI against the 4 expected,
which is exactly the tolerance of one edge, and the rounding of the window length decided the
result.

## Fix
Each range run goes on for one input cycle after its window, and only the window is judged, so every
edge inside it is complete. The same runs at 7.37, 7.45 and 7.7 GHz then divide, with 6 CKI edges.
