Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The findings R1 to R10
came from the first review and S1 to S3 from a second reading of the plan and the specification.
Each row gives the failing case, its severity, the fix, the test or run that covers it, and its
status in the current design. Runs are named by bench and corner; figures come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 16 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - 32 bands of 1.2 steps each make Kvco 0.24 to 0.32 GHz/V, so the trim asks for codes 50 to 77
       and f_c reaches 8.9 MHz.
     - breaks calibration and lock
     - Kvco of at least 1 GHz/V at 3 GHz at the slowest corner, each band three steps or more; the
       filter is sized from the measured Kvco.
     - ring bench, every corner (kvco and span figures)
     - met: Kvco at 3 GHz is 1.41 to 1.71 GHz/V and every band spans 3.4 steps or more at every corner (ring bench)
   * - R2
     - A binary search ends up to 139 MHz from f(VPRE_MID) while a band reaches 48 MHz, so VCTRL
       rails for about 40% of targets.
     - breaks lock
     - Bands of at least twice one step plus one count; the search keeps the nearer of the two
       bracketing bands; finer count (R5).
     - model cold start swept across one step (not built yet)
     - band span is measured by the ring bench; the search waits for the logic and model
   * - R3
     - A search ending at band 0 or 31 raised no flag, and a window lock detector passed a loop
       slipping once in 80 cycles.
     - breaks the calibration-fault row
     - CAL_FAIL at the end bands with the last comparison failing; lock from free-running counters.
     - logic bench (not built yet)
     - waits for the logic
   * - R4
     - At ff with N = 6 the pump code came to 6.7, under the legal range.
     - breaks calibration
     - Six-bit ICP, legal codes 8 to 63, I_u of 5 to 7.5 uA.
     - model trim at every corner and ratio (not built yet)
     - the bias block gives I_u and the six-bit code (pump bench prints iu_ua); the trim waits for
       the logic
   * - R5
     - Counting DIV over 125 cycles gave a difference of 6.25 counts, so f_c landed anywhere from
       12.1 to 23.5 MHz.
     - misses row 3
     - Count CNT (N times finer) over 64 reference cycles after five time constants of settling.
     - model trim at ss_hot and ss_cold (not built yet)
     - CNT is built (outputs level); the trim waits for the logic
   * - R6
     - The trim measured the chord over 0.15 to 0.50 V, where the slope varies from 0.3 to 1.5
       times the chord.
     - misses rows 3 and 6
     - Lock confined to VPRE_MID +- 80 mV, local Kvco within +-15% of the chord there.
     - ring bench (chord ratio), every corner
     - open: the chord ratio is 0.85 to 1.14 at tt but 0.60 to 1.42 at ss_cold and 0.65 to 1.34 at ff_cold (ring bench); listed in signoff/pending
   * - R7
     - With every preset tap a multiple of I_u R_p, VPRE_MID moved from 0.24 to 0.48 V.
     - misses row 5
     - VPRE_MID is a ratio of VBG; only VPRE_HI - VPRE_LO scales with I_u R_p.
     - pump bench (vpre figures), every corner
     - met: VPRE_MID is 0.324 to 0.326 V at every corner (pump bench)
   * - R8
     - The ring's 30 ohm load leaves decoupling useless below 50 MHz, so rejection comes from loop
       gain alone, and 1.2 %/% of rail sensitivity gave 26 ps.
     - misses row 6
     - Rail sensitivity of 0.5 %/% by balancing edges; 24 dB of rejection from 1 to 30 MHz with the
       ring as load.
     - ring bench (rail sensitivity), regulator study at ss_hot and ss_cold
     - ring part met: rail sensitivity 0.31 to 0.43 %/% (ring bench); regulator part in doc/regulator.md
   * - R9
     - The power budget left out the regulator's dropout.
     - harmless
     - Ring-rail loads counted at VDD.
     - loop bench (power from VDD, pass device share)
     - met: 2.20 mW from VDD at tt, of which 0.35 mW in the pass device (loop bench)
   * - R10
     - Quadrature error had no budget.
     - misses row 7
     - Loads 0.5 degrees, mismatch 2 degrees worst of 20 seeds, four fins or more, dummy loads.
     - divider bench, 20 seeds, every corner
     - met: Kvco at 3 GHz is 1.41 to 1.71 GHz/V and every band spans 3.4 steps or more at every corner (ring bench)0
   * - S1
     - In lock the sampled REF minus DIV count is a constant d. One slip makes it d + 1, but LOCK
       dropped only on a move of 2, so it stayed high while the output had gained or lost a whole
       DIV cycle. A threshold of 1 alone would drop LOCK falsely, because DIV and REF edges coincide
       in lock and jitter moves the sampled count by 1.
     - breaks loss-of-lock detection
     - Sample the DIV Gray count on the falling REF edge, half a period from the aligned edges, and
       drop LOCK on any change of 1. Test one slip in each direction.
     - logic bench (not built yet)
     - the rule is in the control description; listed as pending (slip-lock-detect)
   * - S2
     - Each latch of the divide-by-two is clocked by one ring phase, so ring skew becomes I-Q error
       (0.72 degrees a picosecond at 2 GHz), but the divider bench left the ring out.
     - misses row 7
     - The quadrature run is driven by the transistor ring at 4.0 GHz, with mismatch on the ring's
       devices too, and the ring's skew is in the budget.
     - divider bench, 20 seeds, every corner
     - fixed: the divider bench drives div2 from the mismatched transistor ring tuned to 4.0 GHz; worst 1.22 degrees at ss_cold
   * - S3
     - The random jitter budget left out the regulator and VBG noise, which reach the ring through
       its rail sensitivity (about 23 nV/rtHz from the regulator alone adds 1.2 ps at f_c = 12 MHz).
     - misses row 4
     - A .noise run of the regulator at VRING with the ring's load and a stated VBG noise density,
       passed through the rail sensitivity and 1 - H into the jitter estimate.
     - regulator study (noise), model (not built yet)
     - regulator part measured: 23 nV/rtHz of its own at 10 MHz at tt and 125 nV/rtHz with 100 nV/rtHz assumed on VBG (regulator study); the jitter term waits for the model and is listed in signoff/pending
