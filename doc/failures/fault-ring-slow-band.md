# Fault: band capacitor slip stopped the ring bench at ss_hot

## Symptom
The ring bench's circuit fault (tests/faults/ring-band-bit3.patch, C7 and C8 at 34.24f for 17.12f)
moved the overlap row out of limits at tt (-28.5%), but at ss_hot the bench stopped with "fewer than
two crossings from 6.6e-08 s to 6.648e-08 s", and a crash is no catch. Both runs were
`signoff sim signoff/aucqua.toml ring --corner NAME` on a patched clone, with each point lasting
1.15 periods.

## Cause
Each point of the staircase lasts 80 ps plus 1.15 times a period taken from the straight line between
the measured periods of bands 0 and 31 at VCTRL 0.15 V. With the slip, the bands whose bit 3 is low and
bit 4 is high (16 to 23) carry eight capacitor units more than in the product, and up to six more than
the line through the slowed band 0 assumes. The window that
failed was band 22 at 0.15 V. The differential zero crossings of CKP and CKN in staircase.txt fall at
65.998, 66.246 and 66.493 ns, so the ring ran with a 494 ps period against the 417 ps of the line, and
the 480 ps window from 66.0 ns held only the crossing at 66.246 ns. In the band tables of the faulted
runs at the five corners, the slowest of these bands against the line is band 23, at 1.16 (ff_hot) to
1.21 (ss_cold) times the line's period.

## Fix
The ring bench's own points now last 1.3 periods of the line (BENCH_PERIODS_PER_POINT in
benches/ring.py), so a band up to 30% slower still holds one whole period in its window. The model
bench's ring staircase keeps 1.15 periods. With the change the fault gives the overlap row out of
limits at every corner, with no stop (doc/ring.md, Planted fault).
