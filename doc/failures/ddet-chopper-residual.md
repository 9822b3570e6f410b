# ddet: chopping leaves a residual of up to 0.3% of duty with mismatch on

## Failure
The ddet_seeds bench measures the comparator (ddet_cmp and ddet_trim) at 20 mismatch seeds. The
mean of its two CHOP thresholds at the code that the null search sets should be the offset that
chopping cannot cancel, well under the 0.1% of duty of the ddet_threshold row. It reached 0.28% at
tt (seed 14, -1.99 mV) and 0.30% at ss_hot, and eight of the 20 seeds at tt lay over 0.1%. At code
64 the two thresholds of seed 14 are -2.31 and -1.95 mV, nearly equal where chopping should make
them opposite, and seed 15 has -3.56 and +6.96 mV, a common part of 1.7 mV.
Run: `signoff sim signoff/aucqua.toml ddet_seeds --corner tt` on commit 803c251 (schematic).

## Cause
Chopping cancels every offset between the chopper and the output select, because both the
inputs and the output change sides. The four chopper switches MC1 to MC4 are outside that loop:
with CHOP low sig reaches the latch through MC1 and refs through MC2, with CHOP high through MC3
and MC4. The switches are 4-fin NMOS passing 0.33 to 0.37 V with their gates at VDD, so they
have little overdrive, and the kickback of the 16-fin input pair flows through them while the latch
decides. Their threshold mismatch (5 mV sigma at 4 fins) then sets how much of the kickback each
gate keeps, and the resulting offset does not change sign with CHOP.

The tt netlist of the hand-cut leaves was run again with `delvtrand=0` on MC1 to MC4 alone and
the other devices' mismatch on. Seeds 14, 15 and 6 then gave residuals of -0.0032%, -0.0032% and
+0.0023% (against -0.28%, +0.23% and +0.20% with the switches' mismatch), and thresholds at code 64
of -0.56 and +0.52 mV for seed 14, opposite as expected. The mismatch draws of the other devices
move when four devices are left out, so the seeds are not the same samples, but every one of
them lost its common part. Runs in build/dev/diag outside signoff, commit 5ea5c83 with the leaves
cut by hand from the flat ddet netlist.

## Fix
A 20 fF capacitor on each latch input after the chopper (CINP on inp, CINN on inn, in ddet_cmp)
now takes the kickback. Both sit inside the chopping loop, so their own mismatch cancels, and the
charge of a decision comes from them rather than through MC1 to MC4. The switches keep their 4
fins. In one decision from the operating point in each CHOP state at code 64 (0.06 mV
resolution, cells of commit a6a6da2 edited by hand, outside signoff), seeds 14, 16 and 6 at
ss_hot gave residuals of -0.305%, +0.249% and +0.249% as drawn, -0.052%, +0.042% and +0.047%
with 16-fin switches and no capacitors, and -0.005%, -0.019% and +0.005% with 4-fin switches and
20 fF. 50 fF gave the same as 20 fF within the resolution.

With the input pair's gates held, the pair no longer loses gain while the latch decides, so every
offset referred to the input shrinks, and the trim step with it. With the 8-fin trim pair the
bench met both rows at every corner (commit f8c0608), with residuals of 0.006 to 0.011%, an offset
sigma of 4.1 to 4.5 mV and trim margins of 3.0 to 5.8 mV. The step fell to 0.23 mV at ss_cold,
and the ddet deck's code-80 window then missed its decision (doc/failures/ddet-code80-window.md),
so the trim pair went to 12 fins. The figures below are those of the 12-fin pair, each from
`signoff sim signoff/aucqua.toml ddet_seeds --corner CORNER`, schematic.

| Corner | Commit | threshold_err_pct (%) | Set by | offset_sigma_mv | offset_worst_mv | trim_margin_mv | trim_step_min_mv | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 33f729d | 0.0072 | seed 16 | 4.40 | 13.81 | 11.85 | 0.359 | 197 |
| ss_hot | d5fcb8d | 0.0082 | seed 2 | 4.56 | 14.56 | 9.84 | 0.359 | 468 |
| ss_cold | d5fcb8d | 0.0094 | seed 12 | 4.19 | 12.69 | 9.57 | 0.289 | 412 |
| ff_hot | 33f729d | 0.0104 | seed 20 | 4.74 | 15.06 | 13.03 | 0.418 | 178 |
| ff_cold | a137b3f | 0.0100 | seed 20 | 4.35 | 13.56 | 13.64 | 0.371 | 172 |

On 33f729d the bench stopped at ss_hot, where gmin stepping met a singular matrix at xcmp.inp
(seed 14) and recovered, but the log check treats the warning as fatal, and at ss_cold, where
three seeds' operating points did not converge. The bench now runs such a deck again with source
stepping, as its options' comment intended (a137b3f, with a test), and allows 500 Newton
iterations as the ddet deck does (d5fcb8d). The point of seed 18 at ss_cold that failed converged
with them, and a converged point does not depend on the route to it.
