# Duty-cycle code sweep stopped on a singular matrix at the operating point

## Symptom
The first code-sweep deck of the divider bench (one lvlup_dcc, the code changed by `alter` before
each transient) failed the log check at ss_hot with "Warning: singular matrix: check node
n.xb.nm32#t", then "check nodes n.xb.nm33#t and n.xb.nm32#t". ngspice went on through gmin stepping
and gave sensible high times, but the bench refuses any log with that line.

## Cause
The nodes named are internal nodes of the varactors M32 and M33 (bits 3 and 2), whose source and
drain are tied together, so at the operating point before each transient they carry no channel
current. A single varactor at the same bias with an ideal source on its source and drain solved
without the warning, and so did an operating point of the whole buffer with its inputs held by
ideal sources, so it arises on the way to the operating point through the buffer's 200 ohm input
drive and not at the final point. It was not pursued further.

## Fix
Each transient of the sweep starts with `uic`, as the bench's other full-path runs do, so no
operating point is solved. The buffer settles within its first input cycle, and the high time is
taken from the second pulse. The code-0 duty at ss_hot was 53.04% with and without the change.
