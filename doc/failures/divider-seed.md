# Mismatch seeds that all gave the same result

## Symptom
All 20 seeds of the first quadrature run gave the same phase to four digits, although each deck set
`.param mm=1` and its own `.options seed=K`.

## Cause
The corner header that signoff writes already holds `.option seed=1`. ngspice keeps the first seed
option that it reads, so the seed placed after the header was ignored and every deck drew the same
offsets.

## Fix
The bench copies the header for each seed with the seed replaced (`seeded_preamble` in
benches/divider.py) and includes the copy in place of the original. A two-seed check now gives
different offsets for each seed.
