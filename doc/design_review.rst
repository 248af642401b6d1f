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
second review of the plan and were checked against the design as built.
Findings RV1 to RV15 come from a review of the first loop, made by reading
its netlists, benches, logic and scripts and by short held-out runs.
Findings RV16 to RV28 come from a review of Releases 2 and 3 made the same
way, and findings RV29 to RV39 from a review of Release 4 that also ran the
model across every ratio and temperature. Finding RV40 comes from the DCO bench
run at the slow and cold crossing. The table holds those that the
design now covers. The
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
       peaking at tt, ss and ff for N = 16, 20 and 24 (model bench: 7.33 to
       7.52 MHz and at most 2.12 dB).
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
     - Row tdc_span at every corner (TDC bench); rows tdc_span_mismatch and
       tdc_mismatch_seeds at ff (TDC mismatch bench, least span 345.5 ps).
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
     - Logic bench cases offset_sweep, cal_fail_low and cal_fail_high; row
       cold_start at tt, ss and ff for N = 16, 20 and 24 (model bench, at
       most 8.44 us).
   * - DR8
     - A drift step is hitless only if the band step is known to about 10
       codes.
     - Serious
     - Band step measured in lock across one trial step and refined after
       every drift step.
     - Logic bench cases drift_step and trial_error (the stored step 20
       codes off); rows drift_slips and drift_error at tt, ss and ff (model
       bench, 0 slips, at most 0.0135 UI). The run with the band step offset
       by 10 and 25 codes in the model bench is not built yet.
   * - DR9
     - A fine capacitor fault ten times too large was cancelled by gain
       normalisation, so it could not fail its row.
     - Serious
     - The planted fault is a fine unit far too small: since the fine bank
       became a varactor bank, every varactor entered at one fin and 20 nm
       where four fins at 40 nm are meant.
     - Fault entry ``tests/faults/fine_varactor_small.patch`` on the
       bandwidth row, run by ``signoff run --release`` only, because it
       reruns the model bench at three corners. Tried at tt on a copy (``signoff sim
       signoff/cedrin.toml model --corner tt``): calibration failed, bandwidth
       read 0 MHz and cold_start the 100 us watchdog.
   * - DR10
     - Ten divider mismatch seeds did not fit the time limit.
     - Serious
     - One transient a seed with P stepped, one DIV period measured a ratio.
     - Divider mismatch bench at ss: ten seeds in 323 s of CPU (rows
       divider_mismatch and divider_mismatch_seeds).
   * - DR11
     - A second form of the loop gain lacked the ring's factor of six.
     - Minor
     - Gains are set from the measured fine step and tap only.
     - The loop bench computes Kp from its own DCO runs and fitted tap.
   * - DR12
     - The spur window held the phase step.
     - Minor
     - The spur is taken from settled cycles of a whole transistor run.
     - Row ref_spur at ss, from eight settled cycles of the transistor run
       ahead of its reference step (-67.2 dBc).
   * - R1
     - With 40% overlap a band step moves the target by 60% of the fine
       range, so a trial step taken with the fine code between 40% and 60%
       of its range has no fine code that holds lock.
     - Serious
     - The trial is deferred until the fine code lies in an overlap region,
       and steps towards the band that shares it.
     - Logic bench case trial_mid (the trial waits at fine 71 and measures
       71.4 codes against 72.1 in the fit).
   * - R2
     - A ratio written after reset changes div_p but starts no band search,
       so a new ratio far from the old band never locks.
     - Serious
     - A ratio write or a loss of lock restarts the sequencer from the lowest
       band before div_p changes.
     - Logic bench case ratio_write (coarse 0 before div_p changed, relock
       in 7.86 us).
   * - R3
     - A band step wrong by 10 fine codes gives about 190 ps of phase error
       after a drift step, which can saturate the TDC at the fast corner.
     - Serious
     - Band-step error held to 2 fine codes by a stored correction for each
       coarse step; the logic bench fails if lol rises or the error passes 10
       codes in a drift step.
     - Logic bench case drift_step (4 coarse steps, worst error 3 codes,
       no lol). The DCO bench prints the spread of the band steps: 3.3, 2.7
       and 3.6 fine codes at tt, ss and ff.
   * - R4
     - DIV is not symmetrical; if its low state were the short one the PI
       update would get 1.33 ns at ratio 24 and 6.0 GHz.
     - Serious
     - DIV is high for its short state, so the update has the long low state.
       The flow constrains clk_fb with the shortest low time.
     - Project row div_short_state_high (divider bench, ss). The flow holds
       clk_fb's falling-to-rising paths to 8 periods at 6.3 GHz (1270 ps).
       The logic meets both setup rows outside CI since it reads the TDC
       word through a latch open during the high state (datasheet section
       7.6); the case stays open while the flow bench is outside CI.
   * - RV1
     - The loop bench's sign check needed a wanted correction of 1.5 codes
       or a step of 2 and never fired in the first tt run, and a loop of
       the wrong sign fed through the same analysis also gave 0 errors.
     - Serious
     - Every cycle in which the fine code moves is checked against the next
       DCO period, the integrator's change against the summed phase error,
       and the bench fails when no check fired.
     - Unit tests of the analysis with a wrong-sign DCO and a wrong-sign
       integrator (``tests/test_loop_bench.py``); loop bench at tt, 7 checks
       fired and 0 sign errors.
   * - RV2
     - The analysis and code search had no tests, and the settled DCO
       reading assumed 5 GHz, so a loop at 4.0 GHz stopped the bench.
     - Serious
     - Windows follow the DCO and reference periods; ratio and start error
       are settings of the bench.
     - Analysis tests on synthetic waveforms at ratios 16, 20 and 24 and
       start errors of either sign, a 21-count cycle and a missing vector.
   * - RV3
     - A toggle on every clk_ref edge with reg_we lost back-to-back writes
       and writes held for two cycles.
     - Serious
     - Request and acknowledge, one toggle a transfer, and a busy bit in
       STATUS.
     - Testbench instances with clk_fb at 4.4 and 3.6 ns (the old crossing
       lost writes there on a copy); logic bench case crossing.
   * - RV4
     - Calibration from DIV against DIV_LATE carried the TDC's -16.7 ps
       START-to-STOP offset, so the period read 8 to 10% wrong.
     - Serious
     - A STOP_CAL select between DIV and DIV_LATE through the same devices,
       DIV_LATE loaded like DIV, and the offset measured first and
       subtracted.
     - Model bench at tt, ss and ff, which prints the calibrated tap against
       the tap fitted on the line (within 0.5%).
   * - RV5
     - The TDC's STOP net is one node, so skew along the line can't show.
     - Serious
     - One wire segment a stage (0.63 um, 32.4 ohm and the local wire
       load each), driven at the middle of the line.
     - TDC bench at tt, ss, ff and ff_w2, which prints the STOP skew to
       both ends of the line (7.0 ps at ff); TDC mismatch bench at ff
       and ff_w2, whose DNL comes from the skewed clock arrivals.
   * - RV6
     - Block benches loaded DIV with ideal 2 fF and the DCO outputs with
       smaller inverters than the real next stages.
     - Serious
     - Each bench loads its block with the real next stage.
     - Divider bench (TDC select inputs, clock buffer, calibration select)
       and DCO bench (first div23 cell, both retime flops, output driver).
   * - RV7
     - The ring moves about 11 MHz a millivolt, and no row covers supply
       ripple.
     - Serious
     - Supply sensitivity and ripple jitter are datasheet figures, and the
       ring needs a regulated supply.
     - Model bench at tt (noise budget): 11.3 MHz a millivolt.
   * - RV8
     - Lock stayed high through a large unsaturated error.
     - Minor
     - Lock drops after 32 samples in a row with \|e\| of 4 or more.
     - Testbench case (31 samples keep lock, the 32nd drops it); logic bench
       case frequency_step.
   * - RV9
     - Ki/Kp came out 1/38.5 from register rounding.
     - Minor
     - KI in 2^-13 units, so KI = KP gives Ki = Kp/32 exactly.
     - Logic testbench; register map.
   * - RV10
     - The DCO bench read the second period after the operating point, up
       to 0.3% high.
     - Minor
     - Each run starts from the ring's running state with the bank nets
       set, so the period is settled from the second cycle.
     - DCO bench at every corner.
   * - RV11
     - Q nets carried two wire loads; the divider bench set rshunt on every
       node.
     - Minor
     - One wire load a Q net. rshunt stays, because the divider's operating
       point fails at ss and -40 C without it.
     - TDC bench at every corner; divider bench at ss and ss_w2.
   * - RV12
     - Bench checks passed silently: power off 6.0 GHz, a missing count of
       time points, the first TDC code taken after the first update.
     - Minor
     - Each fails or prints what it claims.
     - Unit tests of the loop and power benches.
   * - RV13
     - The TDC samplers do not regenerate; undecided bits and DNL are judged
       by no row.
     - Serious
     - Undecided bits and DNL printed for every mismatch seed; each sampler
       gains a sense inverter and an n keeper, so a precharge node left
       low after a late decision is pulled to ground.
     - TDC mismatch bench at ff (rows tdc_span_mismatch,
       tdc_mismatch_seeds, stretch tdc_dnl_mismatch). One sample near a
       set point stays undecided in about one seed in five, where the
       keeper does not act (a node left just above the sense inverter's
       trip point); it is listed as open.
   * - RV14
     - The 31-cycle transistor run ends near the loop's undershoot, before
       it has settled.
     - Serious
     - The lock rows come from a settling run with event-driven DCO and
       divider, run until its printed criterion holds; the transistor run
       keeps lock_transistors_tt.
     - Rows lock, lock_start_error and lock_frequency from the settling run
       at tt, ss and ff (loop bench, settled after 120, 84 and 81 cycles);
       settling criterion tests in ``tests/test_loop_corners.py``.
   * - RV15
     - With doubled wire load the bands overlap by only 15.0% at ss_w2 and
       9.8% at ff_w2.
     - Serious
     - Banks that hold their steps across the parasitic: coarse bits of
       identical cells on every node, fine units in series with a designed
       0.8 fF on their inner nets, taken in turn from the three nodes.
     - Rows dco_overlap_wire2 and dco_high_wire2 at ss_w2 and ff_w2 (DCO
       bench: overlap 48.4% and 44.0%, f_max 6.605 GHz at ss_w2).
   * - RV16
     - The DCO's switched-off bank nets float. At ss and 125 C an open coarse
       cell's inner net settles by leakage with a time constant near 25 ns,
       and the ring at coarse 28 fine 54 rises by 0.09% over 72 ns.
     - Serious
     - An open coarse cell's inner net is tied to its ring node by a one-fin
       p-device on the same bit. The fine units became p-type varactors on
       the code lines, which have no inner net, with a fixed 11.2 fF a node
       and fine drivers sized with their bit.
     - DCO run of 152 ns at ss, 125 C, coarse 28 fine 54 (note "DCO bank
       nets floated behind open switches": 5.008592 to 5.008593 GHz in every
       8 ns window after the first); DCO rows at tt, ss, ff, ss_w2 and ff_w2
       (DCO bench).
   * - RV17
     - The agreement figure counts each run's drift, since every run is
       judged against the mean of its samples before the step.
     - Serious
     - The locked transistor run and the model case each run again without
       the step from the same state, and the stepped-minus-unstepped
       responses are compared. The model's fine gain is measured at the
       preset, four codes either side.
     - Row model_agreement at tt, ss and ff (loop bench,
       ``loop_corners.step_difference`` and the model's unstepped twin);
       twin tests in ``tests/test_loop_corners.py``.
   * - RV18
     - The settling run is judged only up to its first settled window, and
       a proportional path of the wrong sign gives no sign error.
     - Serious
     - Held cycles are counted back from the run's last cycle, and any exit
       from the lock window after the settled point stops the bench. A fine
       move that does not follow the PI update of the decoded words counts
       as a sign error.
     - Rows lock and lock_sign_errors at tt, ss and ff (loop bench,
       ``measure.held_cycles`` and ``measure.pi_sign_errors``); tests of a
       wrong-sign proportional path and integrator in
       ``tests/test_measure.py``.
   * - RV19
     - The noise budget's free-running ring is quieter than the thermal
       bound: -88.8 dBc/Hz at 1 MHz at 0.594 mW is a figure of merit of
       165.0 dB against 165.2 dB, since BSIM-CMG's default channel noise is
       low, and the budget was run at N = 20 alone.
     - Serious
     - The budget prints the DCO's power on its own supply and its figure
       of merit at 1 and 10 MHz, floors the ring's thermal term 4 dB above
       the bound at the corner's temperature, prints the figures with and
       without the floor, and runs at N = 16, 20 and 24, each at its own
       band's fine step. The jitter row takes the floored worst.
     - Row jitter at tt (model bench, noise budget, worst of three ratios);
       floor and figure-of-merit tests in ``tests/test_noise_budget.py``;
       note "Noise: ring below its thermal bound".
   * - RV20
     - The product does not start itself: STATE reset to tracking at coarse
       16 and fine 64, so releasing rst_n never ran the band search.
     - Serious
     - The logic resets into the start-up sequence at coarse 0 and fine 114.
       Runs that start in tracking set RESET_STATE in their own build.
     - Logic bench case reset_start (nothing written, lock at N = 20 and
       its frequency checked); ``make tb`` reset values; reset test with the
       product's reset values.
   * - RV21
     - The logic is about twice its needed size, 15,497 cells after the
       flow's synthesis, so the flow bench took 57 minutes of CPU and could
       not enter CI.
     - Serious
     - Five-entry band-step table by boundary kind, Q7.13 integrator, gain
       products in base-4 digits of the code, preset gains formed serially
       into registers, one integrator base, no reset on data registers,
       shift-and-add gain rounds, written-out carry trees and one-hot
       selections: 6,987 cells after the flow's synthesis (7,000 planned).
     - Flow bench in CI (rows flow_route to flow_derate; 1,657 s of CPU on
       one thread in the two-core CI run of commit d94b744, over the
       25 minutes planned, open in the open-items list); logic bench cases
       unchanged.
   * - RV22
     - The half-cycle constraint does not time the TDC latch: OpenSTA let
       it borrow up to 2,723 ps, so a word arriving at 2,000 ps passed.
     - Serious
     - Latch borrow capped at the shortest DIV high time less 100 ps
       (1170 ps), with the rise-to-fall maximum delay kept to the
       falling-edge register.
     - Note "Flow: the TDC latch could borrow past the DIV high time" (a word
       at 1,420 ps fails by 137 ps at the slow corner, the 800 ps word
       passes); rows flow_setup_slow and flow_setup_fast (flow bench).
   * - RV23
     - Lock is held when one sample in 32 is good: e = +20 on 31 of every 32
       samples kept lock, and drift tracking stepped coarse 16 to 21.
     - Minor
     - Lock is lost when an up/down count of samples with \|e\| of 4 or
       more reaches 32. A coarse step in lock needs eight good samples in a
       row.
     - Logic bench cases broken_run (lol at the 34th sample, no coarse step)
       and drift_sparse (drift steps with one wide sample in 32, lock held);
       ``make tb`` counter checks; drift rows at tt (model bench).
   * - RV24
     - The model is fitted at the temperature ends for the DCO alone: the
       TDC tap, offsets and delays keep their 25 C values through the drift
       ramps, and the plant's 7.0 GHz divider limit is typed in.
     - Minor
     - The fit runs the analog top's calibration deck at each temperature
       end and the plant interpolates tap, offsets, delays and set point
       with temperature. The divider limit comes from the divider bench's
       deck at the corner, at 7.0 GHz, or 6.3 GHz if it miscounts there.
       Lock losses along each ramp are printed.
     - Rows drift_error and drift_fast_error at tt, ss and ff (model bench,
       ramp_lock_losses and divider_max_ghz printed beside them); fit-file
       and divider-run tests in ``tests/test_model_fit.py``.
   * - RV25
     - Bandwidth and peaking are judged at ratios 16, 20 and 24 alone,
       while N = 17 reads 9.06 MHz and 1.97 dB.
     - Minor
     - The model bench runs the phase steps at every ratio from 16 to 24
       and prints beside each the bandwidth and peaking of the sampled loop
       fitted to the same response.
     - Rows bandwidth and peaking at tt, ss and ff (model bench, worst of
       nine ratios); fitted-loop tests in ``tests/test_model_bench.py``.
   * - RV26
     - The spur window is not settled, and one fine move in it reads -53.5
       to -61.6 dBc.
     - Minor
     - The spur is taken from the unstepped locked run after its first two
       cycles, and the estimator gives the window's end edges half weight.
     - Row ref_spur at ss (loop bench, unstepped locked run, DIV edges 2
       to 10: -63.62 dBc in the two-core CI run of commit 3c135d0);
       closed-form tests of a frequency step and a linear creep in
       ``tests/test_loop_corners.py``.
   * - RV27
     - Documents cite superseded runs and stale notes: the datasheet cited
       commit 4ad094c for loop rows that moved at 9fb3852, several notes gave
       figures of earlier designs unmarked, and the datasheet had no port
       table for the analog top or the logic and no start-up procedure.
     - Minor
     - Every table of the datasheet names its run (commit, bench, corner,
       schematic or model) in the sentence before it and marks a figure of
       an older run as such. Every note on an earlier circuit, deck or logic
       names that commit under its title with what changed since. The
       datasheet gains the analog top's ports and the ring's supply.
     - Datasheet sections 2.1 (analog top ports), 5.1 (ring supply), 7.1
       (logic ports) and 7.4 (start-up), and the run named before each table
       of sections 2 to 7.7 and 10 to 13; the line under the title of each
       marked design note.
   * - RV28
     - The flow fault is not caught: repair at the slow corner alone leaves
       +5.3 ps of hold at the fast one.
     - Minor
     - A release-only planted fault writes the DIV low time in ns where the
       constraints are in ps (``div_low_time_in_ns.patch``). The uncaught
       patch stays listed as a miss.
     - Row flow_setup_slow under ``signoff run --release``, *not run yet*
       on the present design (-0.629 ns after a patched flow run on three
       threads, outside signoff, on the logic of commit efcdffe).
   * - RV29
     - BAND_STEP resets to 64 codes while the band step is 35 codes at ff
       and 66 at ss, and the first step in lock used it: at ff and -40 C it
       hit the phase by 142 to 224 ps, and at ff and 125 C the loop lost
       lock 2 to 11 times in 50 us, each restart repeating the same step.
     - Serious
     - The band search counts DCO cycles over two equal 1,020-cycle windows
       in the band found and its neighbour, and the logic converts the
       difference to fine codes with the fine gain that the TDC measures,
       before any coarse step. Acquisition leaves a railed band through a new
       frequency step. Stored steps are a base and an offset for each kind
       of boundary, moved by each new measurement, discarded after a loss
       of lock that follows a step and cleared only by reset or a ratio
       change. The reset value of BAND_STEP is never used for a step.
       The gain measurement's pattern is centred on the integrator with
       its fraction dithered, the stored base is rescaled by the
       integrator's climb since it was written, as the band step falls
       with temperature, and a step whose error reads within a code after
       one open cycle is read again over two.
     - Row cold_start at tt, ss and ff as the worst of 27 cold starts, each
       holding lock for 50 us, and project row coarse_hit (model bench);
       logic-bench cases ``first_step``, ``restart_kept`` and
       ``trial_error``.
   * - RV34
     - lock and cal_fail reach the synchroniser from combinational decodes,
       so cal_fail can pulse on a restart and lock drop for a cycle on a
       coarse step. With the ring's supply off, lock would read 1 for ever.
     - Serious
     - Both are registered in clk_fb from the next state. clk_ref watches a
       bit that clk_fb toggles and, after 8 reference cycles without a
       change, clears lock and sets lol.
     - Logic-bench cases ``ring_stop`` and ``frequency_step``; ``make tb``.
   * - RV35
     - The reset test clocks clk_fb at 4.4 ns with random TDC words, so
       the product instance never reaches calibration, and deleting the
       clear of the calibration sum passes every test.
     - Minor
     - The Icarus reset test runs the product from reset to lock around a
       small plant in four-state simulation.
     - Row logic_reset (logic bench); ``tests/test_reset_test.py`` applies
       ``cal_sum_clear_deleted.patch`` to a copy and expects unknown
       outputs.
   * - RV36
     - A LOCK_COUNT of 1,950 or more always ends in cal_fail, since
       acquisition has a fixed 2,048-cycle watchdog.
     - Minor
     - LOCK_COUNT is 10 bits and a larger write saturates at 1023, half the
       watchdog.
     - Logic-bench case ``lock_count``; register table in datasheet section
       7.2.
   * - RV39
     - Two-core CI ran 108 minutes, its flow bench alone at the end.
     - Minor
     - The locked rows are ordered longest bench first, and the flow takes a
       cell padding of two sites. The power bench reads one reference
       period, the model runner is built once, and the checks ahead of
       signoff run two at a time.
     - Not covered yet: the two-core clean-clone CI run of commit b5ba46a
       took 132 minutes with nothing else on the machine (109 for commit
       4d9d61d), and stays an open item (``ci_two_core_time``).
   * - RV40
     - At ss, 0.665 V and -40 C bands overlap by 28.4%, as the varactor
       step falls.
     - Minor
     - None. Wider fine ranges took the model's coarse-step hit over 8 taps.
     - Row dco_overlap at ss from the DCO bench at -40 C, open.
