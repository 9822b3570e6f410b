# ddet: chopping leaves a residual of up to 0.35% of duty with mismatch on

## Failure
The ddet_seeds bench measures the comparator (ddet_cmp and ddet_trim) at 20 mismatch seeds. The
mean of its two CHOP thresholds at the code that the null search sets should be the offset that
chopping cannot cancel, well under the 0.1% of duty of the ddet_threshold row. It reached 0.28% at
tt (seed 14, -1.99 mV), 0.21 to 0.35% at the other corners (seed 14 at each), and eight of the 20
seeds at tt lay over 0.1%. At code 64 the two thresholds of seed 14 are -2.31 and -1.95 mV at tt,
nearly equal where chopping should make them opposite, and seed 15 has -3.56 and +6.96 mV, a
common part of 1.7 mV.
Runs: `signoff sim signoff/aucqua.toml ddet_seeds --corner CORNER` on commit eb8981a at every
corner (schematic).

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
them lost its common part. These runs used the bench of commit 5ea5c83 outside signoff, on the
leaves cut by hand from the flat ddet netlist before the split.

## Fix
Not made here, since the cells belong to the detector's own work. The chopper switches need
their on-resistance mismatch to stop mattering: transmission gates, or NMOS switches with far
more overdrive or fins, or the chopper placed ahead of the select so that a slow input
network sees the kickback evenly. The offset sigma over the 20 seeds is 5.9 mV at tt against
the 4.5 mV the plan and the divider bench assume, which the same switches may explain in part.
The row ddet_threshold stands in signoff/pending until a fix lands.
