# Start-up: time step too small at the enable at ff_cold after the slew detector

## Symptom
After the ldo gained its supply slew detector (C5, R4, M14 to M19, commit 06b82a6), the start-up
bench stopped in case a at ff_cold with "Timestep too small; time = 2.003e-08, timestep = 2.5e-23:
trouble with node vbg", 30 ps into the LDO_EN edge of the fine stage, which ran at a longest step
of 20 ps. Every row of the bench read no value at that corner. The same deck passed at tt, ss_hot,
ss_cold and ff_hot (`signoff sim signoff/aucqua.toml startup --corner NAME`, commit 06b82a6).

## Cause
The bench was rerun at ff_cold with case a alone and every net saved (a copy of the run deck of
06b82a6). It stopped at the same instant. At the last accepted point every net was finite and
plausible: VBG at 0.4499 V, EN at 0.425 V, VRING at 1.2 mV, the pass gate at 0.7356 V, and the
bias's ENB at 0.571 V. This is the stop of doc/failures/startup-vbg-timestep.md. One Newton trial
of a step across the enable evaluates a transistor far from the solution, the solution becomes NaN,
and every shorter retry fails too. Which trial goes that far depends on the pivot order, and the
four new nets of the ldo (SLEW, HOLD, HOLDB, STACK) changed it. Nothing in the detector switches at
the enable in case a, because SLEW is still high after the 1 us ramp and HOLD stays asserted.

## Fix
The deck, not the cell. The same copy with a longest step of 10 ps in the enable stage ran to the
end, with a_time_ns 8.515 and VRING at 0.5508 V (8.5 ns and 0.5508 V with the earlier cell at
f1bd766). benches/startup_deck.py now writes the enable stage at 10 ps (ENABLE) and keeps the
other fine stages at 20 ps. The enable stage's analysis time rose from 47 to 80 s at tt and from
59 to 147 s at ss_hot (commits 06b82a6 and 6062209). At commit 6062209 the bench ran at all five
corners without a stop (doc/startup.md).
