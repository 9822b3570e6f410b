# Loop: VCTRL drained when the pump is enabled at ff_cold

## Symptom
In the closed-loop run at ff_cold, DIV lagged REF by 83 ps before the pump was enabled and the
detector had been idle for 2.4 ns. When CP_EN rose at 16 ns, VCTRL fell from 335 mV to 52 mV
within 1.4 ns, before the next REF edge, while the filter's C1 node moved by only 8 mV. The ring
slowed, DIV fell 2 ns behind, and the loop took most of the run to pull back (185 ps of spread
over the last 20 cycles, sign check failed). The other four corners started cleanly.

## Cause
The detector ran while the pump was disabled, and at ff_cold the ring's first DIV edge came before
the first REF edge. That edge set DN. Each later REF edge set UP, which reset both sides, and the
next DIV edge 83 ps later set DN again. DN was then high for all but 83 ps of every 4 ns period, a
lead of nearly a whole period, although DIV lagged REF. The pump steered this DN current into its
dump node until CP_EN rose, and then into the filter. The other corners happened to see REF first.

The cause was confirmed with a hand deck of the pump bench's enable case at ff_cold (bias, detector,
pump, filter and the held ring load), once with the detector of commit 2feba6e and once with the
detector that has an EN port, with UP, DN, VCTRL and C1 saved. DIV starts at 1.3 ns and REF at
5 ns, both at 250 MHz, so DIV lags by 300 ps, and CP_EN rises at 7 ns.

| Detector | UP and DN before the enable | VCTRL 0.5 ns after the enable | C1 at 13 ns |
|---|---|---|---|
| no EN port | DN set at 1.33 ns and again at 5.33 ns, high until 9.06 ns | 325 to 146 mV | 325 to 281 mV |
| EN on CP_EN | both low | 325 mV, unchanged | 325 to 330 mV |

## Fix
The detector has an EN port, connected to CP_EN, and is held in reset while it is low (doc/pump.md).
The bench raises CP_EN on a falling edge of REF, which the logic will also do, so the first
comparison is made at the next REF edge and any phase error within half a period gives a
correction of its own sign. The loop bench now starts from presets with DIV placed 70 ps behind
REF (doc/loop.md).

In `signoff sim signoff/aucqua.toml loop --corner ff_cold` the detector's nodes were saved. UP and
DN stayed below 10 uV and RST at VDD until the enable at 3.23 ns. The first REF edge raised UP for
102 ps and DN for 31 ps, VCTRL rose by up to 30 mV, and the loop settled with lock_err_ps of 1.58 and
sign_ok of 1. The pump bench's enable case gives enable_sign_ok = 1 at every corner.
