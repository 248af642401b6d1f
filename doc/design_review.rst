.. ============================================================================
.. design_review.rst  Findings of the plan reviews and their cover
.. ============================================================================

=====================
Cedrin design review
=====================

1. Findings
===========

Two reviews were made of the plan before circuit work, by reviewers who had
no part in it and who worked concrete cases by hand. Findings DR1 to DR12 come
from the first review and were fixed in the plan. Cases R1 to R4 come from a
second review of the plan and were checked against the design as built. The
table gives each finding with its severity, the fix and the test or run that
covers it. A run of a later release is marked *not run yet*.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Bandwidth was set from the crossover. Alpha 0.2 with Ki/Kp 1/20 gives
       15.1 MHz with one cycle of latency and about 18.5 MHz at the slow
       corner, over the 16 MHz limit.
     - Serious
     - Alpha 0.125 at N = 20 with Ki = Kp/32 (7.8 MHz, 1.4 dB), and exactly
       one reference cycle from the sampling edge to the registered code.
     - Unit test of the sampled-loop bandwidth (``tests/test_loopgain.py``),
       logic testbench latency case (``tb/ctrl_tb.sv``); rows bandwidth and
       peaking (model bench, not run yet).
   * - DR2
     - The transistor loop had about 2,100 FinFETs and would have run one to
       three hours.
     - Serious
     - Sampling elements of about 10 FinFETs, a counted budget of 1,300,
       start in tracking, lock qualifier 8 in transistor runs, held cycles
       counted from the waveforms.
     - Loop bench at tt, which prints the device count, time points and CPU
       seconds, and sets its time limit from a timed slice (1,176 FinFETs
       and 2,205 s of CPU in the recorded run).
   * - DR3
     - Wire load on the inner nets of a binary fine bank gives a step of
       about 5 LSB at code 127 to 128.
     - Serious
     - 127 identical unit cells on one stage node, bit k switching 2^k cells.
     - Row dco_fine_dnl at every corner (DCO bench); doubled wire load (not
       run yet).
   * - DR4
     - A 4-bit coarse bank can't cover the range at both process extremes.
     - Serious
     - 5-bit coarse bank, fixed node capacitance under half of the node
       capacitance at 5 GHz, band steps uniform to within 10 fine codes.
     - Rows dco_low, dco_high and dco_overlap at every corner (DCO bench),
       with the band-step spread printed.
   * - DR5
     - A 5 ps tap leaves the TDC span under 250 ps at the fast corner.
     - Serious
     - About 6 ps a tap at tt, at least 290 ps of span at ff.
     - Row tdc_span at every corner (TDC bench); mismatch rows (not run yet).
   * - DR6
     - Register writes after reset took 7 to 9 reference cycles, which lost
       the transistor run's preset phase.
     - Serious
     - Every register's reset value is a parameter; the loop bench builds the
       logic with its ratio, gains and codes, so it starts in tracking.
     - Loop bench at tt, which prints the first TDC codes after start and
       lock_start_error (codes 48, 46, 44 and 129.5 ps in the recorded run).
   * - DR7
     - Band search could stop in a band whose fine range misses the target,
       and the logic could hang with no cal_fail.
     - Serious
     - Fine code held near the fast end during the search, a long window to
       confirm the last step, a counted frequency step, range checks and a
       watchdog ending in cal_fail.
     - Logic bench and cold_start row (not built yet).
   * - DR8
     - A drift step is hitless only if the band step is known to about 10
       codes.
     - Serious
     - Band step measured in lock across one trial step and refined after
       every drift step.
     - Drift rows with the band step offset in the model (not built yet).
   * - DR9
     - A fine capacitor fault ten times too large was cancelled by gain
       normalisation, so it could not fail its row.
     - Serious
     - The planted fault is a fine unit ten times too small.
     - Fault entry on the bandwidth row (not built yet).
   * - DR10
     - Ten divider mismatch seeds did not fit the time limit.
     - Serious
     - One transient a seed with P stepped.
     - Divider mismatch bench (not built yet).
   * - DR11
     - A second form of the loop gain lacked the ring's factor of six.
     - Minor
     - Gains are set from the measured fine step and tap only.
     - The loop bench computes Kp from its own DCO runs and fitted tap.
   * - DR12
     - The spur window held the phase step.
     - Minor
     - The spur is taken from settled cycles of a whole transistor run.
     - Row ref_spur at ss (not run yet).
   * - R1
     - With 40% overlap a band step moves the target by 60% of the fine
       range, so a trial step taken with the fine code between 40% and 60%
       of its range has no fine code that holds lock.
     - Serious
     - The trial is deferred until the fine code lies in an overlap region,
       and steps towards the band that shares it.
     - Logic bench (not built yet).
   * - R2
     - A ratio written after reset changes div_p but starts no band search,
       so a new ratio far from the old band never locks.
     - Serious
     - A ratio write or a loss of lock restarts the sequencer from the lowest
       band before div_p changes.
     - cold_start with the ratio written through the register port, and a
       logic case (not built yet).
   * - R3
     - A band step wrong by 10 fine codes gives about 190 ps of phase error
       after a drift step, which can saturate the TDC at the fast corner.
     - Serious
     - Band-step error held to 2 fine codes by a stored correction for each
       coarse step; the logic bench fails if lol rises or the error passes 10
       codes in a drift step.
     - Logic bench (not built yet). The DCO bench prints the spread of
       the band steps: 2.1, 1.2 and 3.6 fine codes at tt, ss and ff.
   * - R4
     - DIV is not symmetrical; if its low state were the short one the PI
       update would get 1.33 ns at ratio 24 and 6.0 GHz.
     - Serious
     - DIV is high for its short state, so the update has the long low state.
       The flow constrains clk_fb with the shortest low time.
     - Project row div_short_state_high (divider bench, ss); flow constraint
       (not built yet).
