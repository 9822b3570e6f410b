# Loop: VCTRL drained when the pump is enabled at ff_cold

## Symptom
In the closed-loop run at ff_cold, DIV lagged REF by 83 ps before the pump was enabled and the
detector had been idle for 2.4 ns. When CP_EN rose at 16 ns, VCTRL fell from 335 mV to 52 mV
within 1.4 ns, before the next REF edge, while the filter's C1 node moved by only 8 mV. The ring
slowed, DIV fell 2 ns behind, and the loop took most of the run to pull back (185 ps of spread
over the last 20 cycles, sign check failed). The other four corners started cleanly.

## Cause
Not found yet. The fall rate is about half of the pump current at ff_cold with no pulse on REF or
DIV, so a DN current flowed into the filter as soon as the enable rose. Either the detector held
DN high through the idle interval or the enable steering passed the sink current to the filter.
The pump bench's enable test (REF and DIV idle) showed 0.19 mV at ff_cold, so the steering alone
does not explain it. The loop bench saves no detector or pump nodes, so the next run must save UP,
DN and the steering gates around the enable.

## Fix
None yet. lock_corners and lock_sign stand in signoff/pending for this corner.
