# ddet: the power run's operating point fails at ss_cold with the balanced lvlup_dcc

## Failure
In `.ci/run` on a fresh clone of 953cc3f the ddet deck stopped at ss_cold in its power run (part 4,
four lvlup against four lvlup_dcc at code 0): dynamic gmin, true gmin and source stepping failed
after singular-matrix warnings at n.xci.nm35#t and n.xcib.nm32#di, then `Timestep too small;
initial timepoint: trouble with node "pi"`. The measures of the power run and of the divider part
after it were void, so ddet_threshold_nominal and ddet_divider_chop gave no value at ss_cold.
The deck had run at ss_cold on the comparator's repair alone and at tt on the merged tree, but not
at ss_cold with the new output stage of lvlup_dcc.

## Cause
The failing nodes are the inner nodes of the PMOS varactors of lvlup_dcc, whose gates sit on G and
whose sources and drains sit on the code inverters. At -40 C their channels carry only leakage at
code 0, and the operating point of eight buffers together no longer converges. The divider bench
starts its lvlup_dcc runs from zero with `uic` for the same reason (doc/dcc.md, code sweep).

## Fix
The power run starts from zero with `uic`, runs 3.1 ns, and averages the supply currents over the
four output periods from 1.1 ns. The buffers settle within their first cycle. At tt the figure is
unchanged (dcc_added_mw 0.23265 mW against 0.232652 mW from the operating point), and at ss_cold the
deck gives every figure (dcc_added_mw 0.1681 mW, ddet_threshold_nominal 0.0170%, ddet_divider_chop
0.00003%, no singular matrix in the log).
Runs: `signoff sim signoff/aucqua.toml ddet --corner C --out build/sims/ddetfix_C` at tt and ss_cold,
schematic.
