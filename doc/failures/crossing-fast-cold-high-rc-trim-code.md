# Trim code under the case window at fast devices, -40 C and high R and C

## Symptom
`signoff sim signoff/aucqua.toml model --corner ff_cold --at rscale=1.2 --at cscale=1.1` (crossing
X4 of doc/crossings.md, schematic, the working tree on commit d9c410a with attempts 10 and 12 of
doc/failures/ci-cpu-aim.md) gave case_failures = 5. The cold starts at N = 6 and 7 and three targets of the band-step
sweep trimmed to code 9, under the cases' window of 10 to 50. Every case locked within 3.06 to
3.45 us, and the bandwidth stayed within 14.35 to 21.13 MHz with a margin of at least 58.8 degrees,
so rows 2 and 3 are met there. The same run printed rj_ps = 3.524 (at most 4, stretch 3) and
sij_pp_ps = 1.067.

## Cause
At this crossing the ring's gain at the lock points is 3.5 to 4.5 GHz/V, about twice that of
ff_cold, and the trim counts at VPRE_LO and VPRE_HI differ by 126 to 129 (for example 394 and 521
at N = 7), so the trim asks for the lowest codes. The runs of doc/crossings.md, made on an earlier
commit, gave code 10 at this crossing, and what moved it to 9 was not traced. The lock points were
read from the case lines of the run, and no deck was run again for this note.

## Fix
None is made here. The crossing is not one of CI's five corners, and the trim constant and the
case window are left as they are.
