.. ============================================================================
.. logic_registers.rst  Cedrin logic registers, states and bench results
.. ============================================================================

6. Logic
========

The logic (``cedrin_ctrl``) runs the loop and its sequencer on clk_fb and
the registers on clk_ref. A write marks the settings pending, and one
request toggle then carries a copy of every setting to clk_fb, which answers
with an acknowledge toggle. A write made during a transfer starts another
transfer, so the last value written always reaches the loop, and STATUS bit 3
reads 1 until it has. Every register has a reset value set by a parameter
(``RESET_RATIO``, ``RESET_KP`` and so on), so a transistor run starts in
tracking from its preset codes with no write.

The loop has exactly one reference cycle of latency. The TDC word is read on
the falling edge of clk_fb, and the codes are registered on the next rising
edge.

6.1 Registers
-------------

The table lists the registers. Addresses 0 to 7 and 12 are written through
the crossing. CODES, TDC_CODE, INTEGRATOR, the loop state and the last three
registers are read from a snapshot that clk_fb refreshes every few cycles.
A write must wait two clk_ref cycles after rst_n rises, because the reset
synchroniser holds the register file until then.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0
     - RATIO
     - [4:0]
     - 20
     - rw
     - N, where a write below 16 gives 16. In sequencer mode a write restarts the
       sequencer from the lowest band before div_p changes.
   * - 1
     - KP
     - [9:0]
     - 64
     - rw
     - preset Kp at N = 20, in 2^-8 fine codes per TDC code, scaled by 20/N
   * - 2
     - KI
     - [15:0]
     - 64
     - rw
     - preset Ki at N = 20, in 2^-13 fine codes per TDC code, scaled by 20/N.
       KI = KP gives Ki = Kp/32 exactly for every Kp.
   * - 3
     - LOCK_COUNT
     - [15:0]
     - 64
     - rw
     - consecutive samples with \|e\| < 4 that declare lock
   * - 4
     - PRESET_COARSE
     - [4:0]
     - 16
     - rw
     - coarse code at reset and on reload
   * - 5
     - PRESET_FINE
     - [6:0]
     - 64
     - rw
     - fine code at reset and on reload
   * - 6
     - STATE
     - [2:0]
     - 6
     - rw
     - mode: 0 hold, 1 sequencer, 6 tracking from the preset codes
   * - 7
     - CONTROL
     - [2:0]
     -
     - write 1
     - [0] reload the preset codes (hold and tracking modes), [1] clear lol,
       [2] restart the sequencer
   * - 8
     - STATUS
     - [7:0]
     -
     - ro
     - [0] lock, [1] lol, [2] cal_fail, [3] write in progress, [7:4] loop
       state
   * - 9
     - CODES
     - [14:0]
     -
     - ro
     - [4:0] coarse, [14:8] fine
   * - 10
     - TDC_CODE
     - [6:0]
     -
     - ro
     - last decoded TDC code
   * - 11
     - INTEGRATOR
     - [14:0]
     -
     - ro
     - integrator in fine codes, Q7.8
   * - 12
     - BAND_STEP
     - [6:0]
     - 72
     - rw
     - nominal band step in fine codes, used at every coarse boundary until
       one is measured
   * - 13
     - TDC_PERIOD
     - [9:0]
     - 0
     - ro
     - DCO period in TDC taps with the offset subtracted, Q6.4
   * - 14
     - KP_CALIBRATED
     - [9:0]
     - 0
     - ro
     - measured Kp in 2^-8 fine codes per TDC code at the ratio in use, with
       Ki exactly Kp/32
   * - 15
     - BAND_STEP_LAST
     - [10:0]
     - 0
     - ro
     - last measured band step in fine codes, Q7.4

6.2 States
----------

In sequencer mode the logic runs the states below in order from reset, from
a STATE write of 1, from a restart command, from a ratio write and from a
loss of lock. The loop state is read in STATUS[7:4].

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Action
     - Next
   * - 10
     - restart
     - coarse 0 and fine 114 in the first cycle, the new ratio on div_p in
       the second
     - band search
   * - 1
     - band search
     - Fine is held at 114 (10% of its range from the fast end). DIV cycles
       are counted over 32 clk_ref cycles while climbing from coarse 0, then
       over 256 to confirm.
     - frequency step, or cal_fail if the highest band is too slow or the
       lowest band at fine 0 is too fast
   * - 2
     - frequency step
     - fine code moved by 16 codes a count of error over 64 cycles, then by
       4 codes a count over 256 cycles
     - TDC offset
   * - 3
     - TDC offset
     - tdc_cal 1 and tdc_late 0, two samples skipped and 16 summed
     - TDC period
   * - 4
     - TDC period
     - tdc_cal 1 and tdc_late 1, two samples skipped and 16 summed, with the
       offset subtracted
     - acquisition, or cal_fail outside 8 to 62 taps
   * - 5
     - acquisition
     - PI with the preset gains, with a coarse step when the integrator
       reaches an end of its range
     - gain measurement once locked with fine 13 to 114, or cal_fail after
       2,048 cycles
   * - 7
     - gain measurement
     - loop opened for 66 cycles, fine code stepped by 4 codes up and down
       in a balanced pattern, phase steps summed
     - tracking, or cal_fail if the sum is under 9 codes
   * - 6
     - tracking
     - PI with the calibrated gains, drift tracking and the band-step trial,
       with the lock output high once locked
     - restart on a loss of lock
   * - 8
     - coarse step
     - loop open for two cycles after a coarse step in tracking, then the
       integrator corrected by the phase change over the first cycle
     - tracking
   * - 9
     - fail
     - coarse 0 and fine 0 held, cal_fail high
     - restart
   * - 0
     - hold
     - codes frozen
     - by a STATE write

6.3 Gain normalisation
----------------------

The phase gain is alpha = Kp G, with G the TDC codes that one fine code
moves the DIV edge in one reference cycle. G is measured directly, so the
tap delay and the ring's fine step at the corner both enter through the same
taps. During the gain measurement the fine code sits 4 codes above the
locked code for 4 cycles, 4 below for 8, and 4 above for 4, four times. The
phase steps, summed with the sign of the fine step against them, come to
256 G, and Kp, in 2^-8 units, is set to 8192 over that sum, which gives
alpha = 0.125. The TDC period from calibration is read back and bounds the
measurement (8 to 62 taps). The loop's Ki is then exactly Kp/32.

6.4 Coarse steps
----------------

Drift tracking steps the coarse code by one when the fine code leaves 13 to
114 while locked with \|e\| < 4, and moves the integrator by the stored band
step of that boundary in the same update. The loop then stays open for two
cycles. The phase change over the first of them, D codes, is the error of the
stored step, and when \|D\| is 2 or more the integrator is set to the fine
code plus 8 Kp D, since 1/G is 8 Kp at alpha = 0.125. A step error of 20
codes then costs about two cycles of phase error instead of a slow integral
recovery, which with the 32-sample rule would drop lock. A band step is
stored for each of the 31 boundaries. Every one follows BAND_STEP until a
step is measured. The band-step trial waits in tracking until the fine code
lies far enough into an overlap region that the step lands 16 codes inside
13 to 114, then steps towards the band that shares it. 64 cycles after any coarse step taken in lock, the change of the
integrator is stored as that boundary's band step, and the first one
measured also replaces every boundary not yet measured.

Lock is declared after LOCK_COUNT samples with \|e\| < 4. In tracking, lock
is lost and lol set after 4 saturated samples in a row, or, while locked and
more than 64 cycles after a coarse step, after 32 samples in a row with
\|e\| of 4 or more. lol stays set until a clear command.

6.5 Logic bench
---------------

The logic bench (``python3 -m cedrin.logic_bench``) builds the logic with
the real-number plant around it in Verilator and runs each case in its own
simulation, then runs the reset test in Icarus (``iverilog -g2012``). Every
figure below comes from the model with the typical-corner fit written for
tests, which is derived from the recorded typical figures and not from CI's
block runs. The table lists the cases and what they found in that run.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - cold_16, cold_20, cold_24
     - lock within 20 us, alpha 0.10 to 0.15, DCO at N x 250 MHz, lock held
       500 cycles
     - lock 6.92, 7.09 and 7.37 us after reset, alpha 0.127, 0.126 and 0.124
   * - offset_sweep
     - cold starts at N = 20 with the DCO offset in eight steps of 0.65%
       across one band step
     - all eight locked at 5 GHz within 7.68 us, alpha 0.122 to 0.126
   * - cal_fail_low, cal_fail_high
     - a target below the lowest band (DCO doubled, N = 16) or above the
       highest (DCO halved, N = 24) ends in cal_fail with coarse 0
     - both end in cal_fail
   * - ratio_write
     - a write of N = 22 while locked at 20
     - coarse 0 before div_p changed, relock 7.86 us after the write
   * - drift_step
     - DCO ramped to -4.5%, back, then to +10%, every coarse step within
       \|e\| of 10 codes and without lol
     - 4 steps, worst \|e\| 3 codes
   * - trial_mid
     - locked at fine 71 the trial waits, then the DCO is ramped until the
       trial runs
     - measured band step 71.38 codes against 72.11 in the fit, worst \|e\|
       3 codes
   * - trial_error
     - the same with BAND_STEP written as 52, 20 codes below the fit (DR8),
       lock held and the step measured within 2 codes
     - measured 73.06 codes, lock held, worst \|e\| 15 codes
   * - crossing
     - back-to-back and held writes with clk_fb at 4.37 ns and 3.54 ns
     - none lost in 32 trials
   * - frequency_step
     - DCO stepped by 10% while locked
     - lol after 8 cycles, then relock by the sequencer
   * - reset test
     - every output bit of three instances (tracking, sequencer and hold
       modes) after reset
     - 0 unknown outputs

The bench printed ``failures = 0``, ``cases = 12`` and ``unknown_outputs =
0`` and took 39 s of CPU, most of it in the Verilator build. With the planted
fault that gives the PI integrator the wrong sign, applied to a copy of the
project, the same bench printed 23 failures, because no case locked.
