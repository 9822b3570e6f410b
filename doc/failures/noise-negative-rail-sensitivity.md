# Jitter estimates and a negative rail sensitivity

## Symptom
At fast devices, -40 C and high R and C (crossing X4 of doc/crossings.md) the ring's frequency
falls as VRING rises. `signoff sim signoff/aucqua.toml model --corner ff_cold --at rscale=1.2 --at
cscale=1.1`, run in a copy of commit d9c410a (schematic), read a rail sensitivity of -0.680 %/% in
the loop band and then stopped in the random-jitter estimate with "model bench failed:
rail_sensitivity must be finite and positive: -0.6797". Every model row at that corner was left
without a value.

The supply-jitter estimate took the sign into account, but it used one value for every ratio, the
one read at VPRE_MID in the band that the search picks at N = 7, with a window of about one ring
period.

## Cause
`rail_source` checked the sensitivity as a positive number, although only its square enters a
noise density. The single value of the supply estimate came from the rail points at the end of
the dense staircase, which cover the loop band alone.

## Fix
`rail_source` takes the magnitude of a signed, finite, non-zero sensitivity, and a test holds a
value of -0.72 to the same density as +0.72. The model bench now measures the rail sensitivity at
each ratio's own lock point (band and locked VCTRL) in one short staircase with windows of at least
four ring periods (`lock_rail_sensitivity` in model/blocks.py). The supply estimate and the noise
estimate of that ratio both take it, and the supply estimate keeps its sign. Tests check that a
negative value turns the ring path over against the buffers' path (known answer at the loop's
natural frequency) and that each lock point reads its own value and sign from a staircase with
known frequencies.
