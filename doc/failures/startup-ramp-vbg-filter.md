# Start-up: VRING slow after a 1 us supply ramp with LDO_EN high

## Symptom
Case b of the start-up bench (VDD and VBG ramped over 1 us with LDO_EN high) missed the
startup_ramp row at every corner. VRING was still outside 1% of its steady value at the end of the
450 ns window, at 0.463 V (tt), 0.434 V (ss_hot), 0.417 V (ss_cold), 0.508 V (ff_hot) and
0.503 V (ff_cold) against 0.551 to 0.554 V (`signoff sim signoff/aucqua.toml startup --corner
NAME`, commit f1bd766).

## Cause
The bench was rerun at tt with case b alone, VBG, VBGF and the pass gate saved and the window
stretched to 3 us (a copy of benches/startup.sp at a718d5a).

- At the end of the ramp VBGF lay 186 mV below VBG. 300 ns later it was at 0.350 V and VRING at
  0.431 V.
- IBL was within 1% of its steady value when the ramp ended. VRING came within 1% only 1.77 us
  after the ramp, and then stayed there (0.5509 V at 3 us).

While LDO_EN is high the switches M10 and M11 are open, so VBGF follows the ramping VBG only
through R3 and C4 (about 0.47 us at tt, 0.62 us at the ss corners). A ramp of 0.45 V in 1 us leaves
VBGF behind by nearly the ramp rate times that time constant, about 0.2 V, and the lag then needs
close to four time constants to fall under 1% of VBG. The regulator follows VBGF faithfully, so
VRING is slow. In the logic's order (case a) LDO_EN is low during the ramp and the switches hold
VBGF on VBG, and at a 100 us ramp the lag is about 2 mV, within the 1% band.

## Attempt 1
The switches' gates were moved from LDO_EN and its complement to a copy of LDO_EN delayed by
10 Mohm and 100 fF (about 1 us) and an inverter, in a copy of the ldo netlist only, and case b was
rerun at tt and ff_hot (copies of benches/startup.sp at 774c435, with VBGF and the delayed enable
joined too). With LDO_EN tied to the ramping supply, the delayed copy crosses the inverter's
threshold near twice its time constant, after the 1 us ramp has ended. VBGF was within 0.16 mV
(tt) and 0.54 mV (ff_hot) of VBG at the end of the ramp, and b_time_ns read 0 at both corners.

It was not taken into cells/ldo.sch. The delay only covers ramps up to about twice its time
constant. A 10 us ramp would leave VBGF about 21 mV behind, still 9 mV after 400 ns, which is
outside the 1% band. In case a the switches would open about 0.7 us after LDO_EN, inside the
band search, and the new high-impedance node on the switch gates may couple supply ripple into
VBGF. The regulator's rejection and the loop benches were not rerun with it.

## Attempt 2
A supply slew detector was added to cells/ldo.sch (commit 06b82a6). C5 (1 pF) couples VDD onto a
node SLEW, which R4 (20 Mohm) drains in 20 us. The NOR of SLEW and ENB drives the switches' gates
(HOLDB on M10, and its complement HOLD on M11), so the bypass stays closed while EN is low and while
SLEW is above the NOR's trip point. A ramp of 1 us leaves SLEW near VDD, and the bypass opens 12 to
23 us after the ramp, long after VBG has settled. A slow ramp leaves SLEW at VDD·R4·C5 over the ramp
time, and the bypass opens before the end of ramps longer than about 30 us (ff) to 50 us (ss), where
the filter lag is already within the 1% band 400 ns after the ramp. In steady state SLEW rests at
ground, so the filter and its corner are unchanged, and the switches' gates sit at the levels they
had with EN high (VDD on M10, ground on M11).

Case b held at every corner, with b_time_ns 0 (`signoff sim signoff/aucqua.toml startup --corner
NAME`, doc/startup.md gives the table). The first runs at commit 06b82a6 met all three rows at
tt, ss_hot, ss_cold and ff_hot, but stopped at the enable of case a at ff_cold
(startup-enable-step-ff-cold.md). With the enable stage at 10 ps (commit 6062209) the bench held
at ff_cold too. A copy of the deck with a 10 us ramp of VDD, VBG and EN in case b gave b_time_ns 0
at tt and ss_cold, with SLEW at 0.551 and 0.553 V at the end of the ramp and VBGF within 4.2 uV of
VBG at ss_cold. Hand decks of the ldo alone over ramps of 1 to 60 us (doc/regulator.md) left VBGF
at most 2.6 mV from VBG 400 ns after the ramp (60 us at ss_cold), against 4.5 mV for the 1% band.

## Status
The row holds at every corner and has left signoff/pending. In the logic's order after a fast
ramp the bypass now opens 12 to 23 us after the ramp instead of at LDO_EN. Its turn-off charge moves
VBGF by about 1 mV, which falls after the band search and the lock (3.3 us) when LDO_EN follows the
ramp closely. For ramps of roughly 30 to 50 us, where SLEW ends a little above the trip point, it
can fall inside them. The bypass closes only on a supply rise that is fast against R4·C5, and a
short dip does not close it. The dip case of the bench holds VBG, so it does not need the bypass,
but a bandgap that sags with the supply in a dip of about 1 us would leave VBGF behind on the
recovery.
