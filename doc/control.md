# Control logic

The control block (ctrl) is not built in this release. The benches set its outputs from preset
codes. This page states the rules that the logic must follow, so that its testbench can hold it to
them.

## Sequence

| Step | Action |
|---|---|
| regulator | LDO_EN high, then a fixed wait of at least ten regulator time constants at the slowest corner |
| band search | VCTRL preset to VPRE_MID, binary search over BAND by counting CNT edges over 16 reference cycles against 16 N, keeping the nearer of the two bracketing bands |
| trim | CNT counted over 64 reference cycles at VPRE_LO and at VPRE_HI, each after five filter time constants, and ICP = round(A N / difference) |
| lock | preset released, CP_EN high, lock detection started |

CAL_FAIL is raised when the search ends at band 0 or 31 with its last comparison failing, or when the
trim's difference or code falls outside its range (codes 8 to 63).

## Lock detection

Free-running counters of DIV and REF are compared in the REF domain, with the DIV count crossing as
a Gray code. The DIV count is sampled on the falling edge of REF, half a reference period away from
the aligned rising edges, so jitter in lock cannot move the sampled count. LOCK is asserted once
the difference has held constant for 256 reference cycles, and dropped on any change of 1, because
one cycle slip changes the difference by exactly 1 (6 to 8 ring cycles at the output). The
testbench must force one slip in each direction after lock and see LOCK fall within 1 us.
