.. ============================================================================
.. datasheet.rst  Cedrin integer-N all-digital PLL
.. ============================================================================

===========================================
Cedrin integer-N all-digital PLL, ASAP7
===========================================

1. Description
==============

Cedrin multiplies a 250 MHz reference by N = 16 to 24 to clock the PHY of a
wide stacked-memory interface at 4.0 to 6.0 GHz. It is built on ASAP7
low-threshold FinFETs at 0.70 V and is specified from -40 to 125 C. A
three-stage ring DCO with a 5-bit coarse bank and a 127-unit fine bank runs
at the output frequency. A chain of four 2/3 cells divides it by N, and a
flop clocked by the DCO retimes the result (DIV). A 64-tap flash TDC measures
the delay from the buffered reference (REFB) to DIV, and a PI filter in the
logic moves the fine code once per reference cycle so that the TDC reads 32,
the middle of its span.

From reset the logic finds the band, steps the frequency by a count,
calibrates the TDC against one DCO period, measures the loop's gain and
tracks. In tracking it follows temperature drift by stepping the coarse bank
with the fine code recentred in the same update.

Every figure in this datasheet names the run that made it. A figure from the
schematic is pre-layout SPICE with 0.15 fF of wire on every local net. A
figure from the model comes from the real-number SystemVerilog model closed
around the logic, fitted to block runs at the same corner.

2. Blocks
=========

Each analog block is one hand-written subcircuit. The table lists them with
their device counts, read from the netlists of commit c59515d.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Design
     - FinFETs
   * - refbuf
     - VDD VSS IN OUT
     - two inverters, squares a 60 ps edge from 100 ohm
     - 4
   * - dco
     - VDD VSS C0..C4 F0..F6 OUT_DIV OUT_CLK
     - three starved inverters at twice the minimum length; 31 identical
       coarse cells on every node, each held to its node while open; 127
       identical varactors taken in turn from the three nodes
     - 333
   * - div23
     - VDD VSS CK MODIN P MODOUT OUT
     - 2/3 cell of four static latches, the AND merged into the master
     - 44
   * - retime
     - VDD VSS CK D Q
     - static flop clocked by the DCO
     - 18
   * - tdc
     - VDD VSS START STOP START_CAL STOP_CAL CAL Q0..Q63
     - 64 inverter taps, TSPC samplers with a sense inverter and keeper,
       STOP wire in 64 segments driven at the middle, matched input
       multiplexers
     - 924
   * - outdrv
     - VDD VSS IN OUT
     - three tapered inverters into 100 fF
     - 6

The analog top (``spice/cedrin.sp``) adds the kit code drivers, the clock
buffers of clk_ref and clk_fb, and the calibration STOP select with the
loads that keep DIV_LATE matched to DIV. The loop bench counts 1,595
FinFETs in it, kit cells included. A code port of the DCO held high switches
its capacitance in. Each code bit is driven by one kit inverter, so the
logic's codes rise with frequency. The fine drivers grow with their bit
(INVx2, INVx4 and INVx8 on F4, F5 and F6).

2.1 Analog top ports
--------------------

The table lists the pins of the analog top, subcircuit ``cedrin`` of
``spice/cedrin.sp`` as read at commit c59515d. Every signal pin swings from
VSS to VDD. The loads are those that the benches place. The loop and power
benches put 100 fF on CLK_OUT and drive REF_IN with a 0 to 0.70 V pulse of
60 ps edges through 100 ohm, and the noise budget drives it with a sine of
the same swing through the same 100 ohm. The capacitance of a code, ratio or
calibration pin is the Liberty input capacitance of the kit inverter behind
it (asap7sc7p5t INVBUF LVT library, typical corner). The pins LC0 to LLATE
and Q0 to Q63 connect to the logic's ports of section 7.1.

.. list-table::
   :header-rows: 1
   :widths: 12 8 18 32 30

   * - Pin
     - Direction
     - Level
     - Load presented or driven
     - Clock domain and timing
   * - VDD
     - supply
     - 0.70 V
     - 1.031 mW at 6.0 GHz at tt, about 1.5 mA (section 11)
     - the ring needs the regulated supply of section 5.1
   * - VSS
     - ground
     - 0 V
     -
     -
   * - REF_IN
     - in
     - clock, 250 MHz
     - gate of the reference buffer's first inverter, 4 n and 5 p fins,
       about 1.0 fF (the kit INVx1's 0.64 fF for 6 fins, scaled). The
       benches drive it from 100 ohm with 60 ps edges.
     - sets the phase that the loop follows, with a noise floor assumed at
       -150 dBc/Hz (section 9)
   * - CLK_OUT
     - out
     - clock, N x 250 MHz in lock
     - drives 100 fF through the output driver (128 n and 160 p fins in its
       last stage)
     - the DCO clock, inverted by the driver
   * - CLK_REF
     - out
     - clock, 250 MHz
     - kit BUFx2 output into 0.15 fF of wire in the benches and into the
       logic's clk_ref tree in the product
     - REF_IN through the reference buffer and one kit buffer
   * - CLK_FB
     - out
     - clock, 250 MHz in lock
     - kit BUFx2 output into 0.15 fF of wire in the benches and into the
       logic's clk_fb tree in the product
     - DIV through one kit buffer (17 ps at tt), high for 8 DCO periods and
       low for N - 8
   * - LC0 to LC4
     - in
     - 0.70 V CMOS, static
     - kit INVx1, 0.64 fF each
     - coarse code from the logic, changed on the rising edge of clk_fb. A
       bit held high raises the frequency.
   * - LF0 to LF3
     - in
     - 0.70 V CMOS, static
     - kit INVx1, 0.64 fF each
     - fine code from the logic, changed on the rising edge of clk_fb
   * - LF4, LF5, LF6
     - in
     - 0.70 V CMOS, static
     - kit INVx2, INVx4 and INVx8, 1.24, 2.43 and 4.79 fF
     - as LF0 to LF3
   * - LP0 to LP3
     - in
     - 0.70 V CMOS, static
     - kit INVx1, 0.64 fF each, with a second INVx1 behind it
     - P = N - 16 from the logic's div_p, changed only in the sequencer's
       restart state
   * - LCAL
     - in
     - 0.70 V CMOS, static
     - kit INVx1, 0.64 fF
     - from tdc_cal, high while the TDC is calibrated, when the line is fed
       from DIV
   * - LLATE
     - in
     - 0.70 V CMOS, static
     - kit INVx1, 0.64 fF
     - from tdc_late, high to take the calibration STOP from DIV_LATE
   * - Q0 to Q63
     - out
     - 0.70 V CMOS, dynamic
     - one logic input each. The TDC bench loads each with a kit INVx1 and
       0.15 fF of wire.
     - TDC samples, odd taps inverted. They are driven while DIV is high and
       held as charge while it is low, so the load must be a gate alone. The
       logic takes them on the falling edge of clk_fb, and its constraints
       allow 800 ps from the rising edge of DIV (section 7.8).

3. Electrical characteristics
=============================

The table lists every row of the specification with its limit and its worst
figure over the row's corners, at the specification's wire load, at twice it
and under a 15 mV sigma threshold mismatch. The figures at the estimated
wire load, the block rows at twice it and the flow rows come from the
two-core clean-clone CI run of commit b5ba46a, whose benches are ``signoff
sim signoff/cedrin.toml BENCH --corner C`` at each corner of the row. Its DCO
bench also reads the band ends at -40 C at ss and ss_w2 (section 5), and
every figure but the overlap rows is the same as in the CI run of commit
4d9d61d, which the sections below name. Two
groups of figures come from ``python3 -m cedrin.sweep wire2`` outside CI
(section 12). The loop and model figures at twice the wire load were
recorded at commits 4ad094c (loop) and 1fc3d29 to dba1866 (model), on the
DCO before its bank nets were held, with the model judged at ratios 16, 20
and 24 and the jitter at N = 20 without the thermal floor, and are marked
"earlier DCO". The
mismatch figures at ss_w2 and ff_w2 were recorded at commit df1143d, on the
TDC and divider as they are now. A figure from the schematic is pre-layout
SPICE, and one from the model is the real-number model closed around the
logic and fitted at its corner. The jitter is an estimate of random jitter
from simulated sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Estimated wire load
     - Twice the wire load
     - Mismatch
     - From
     - Bench
   * - dco_low (GHz)
     - at most 4.0
     - 3.706 (ff)
     - 3.703 (ff_w2)
     -
     - schematic
     - dco
   * - dco_high (GHz)
     - at least 6.0
     - 7.456 (ss)
     - 6.655 (ss_w2)
     -
     - schematic
     - dco
   * - dco_overlap (%)
     - at least 30
     - **28.4 (ss, -40 C), not met**
     - 30.8 (ss_w2, -40 C)
     -
     - schematic
     - dco
   * - dco_fine_dnl (LSB)
     - at most 0.5
     - 0.242 (ss)
     - 0.211 (ss_w2)
     -
     - schematic
     - dco
   * - divider_ratios, divider_tested
     - 0, at least 9
     - 0, 9 (ss)
     - 0, 9 (ss_w2)
     - 0 of 90 (ss), 0 of 90 (ss_w2)
     - schematic
     - divider, divider_mismatch
   * - divider_mismatch_seeds
     - at least 10
     -
     -
     - 10 (ss)
     - schematic
     - divider_mismatch
   * - tdc_span (ps)
     - at least 250
     - 348.9 (ff)
     - 451.5 (ff_w2)
     - 345.5 (ff), 448.8 (ff_w2)
     - schematic
     - tdc, tdc_mismatch
   * - tdc_mismatch_seeds
     - at least 10
     -
     -
     - 10 (ff)
     - schematic
     - tdc_mismatch
   * - tdc_dnl_mismatch (LSB, stretch)
     - at most 1.0
     -
     -
     - 0.620 (ff), 0.830 (ff_w2)
     - schematic
     - tdc_mismatch
   * - power (mW)
     - at most 32
     - 1.031 (tt)
     - 1.049 (tt_w2)
     -
     - schematic, analog top
     - power
   * - lock_transistors_tt
     - at least 8
     - 12 (tt)
     - 14 (tt_w2), earlier DCO
     -
     - schematic
     - loop
   * - lock
     - at least 8
     - 219 of 241 (ff)
     - 31 (tt_w2), earlier DCO
     -
     - schematic, event-driven blocks
     - loop
   * - lock_start_error (ps)
     - at least 100
     - 120.0
     - 120.0, earlier DCO
     -
     - schematic, event-driven blocks
     - loop
   * - lock_frequency (GHz)
     - 4.99 to 5.01
     - 4.99993 (ss)
     - 4.9997 (ss_w2), earlier DCO
     -
     - schematic, event-driven blocks
     - loop
   * - lock_cycles_checked
     - at least 10
     - 10 (ss, ff, each run)
     - 10 (ff_w2), earlier DCO
     -
     - schematic
     - loop
   * - lock_count_errors, lock_sign_errors
     - 0, 0
     - 0, 0
     - 0, 0, earlier DCO
     -
     - schematic
     - loop
   * - ref_spur (dBc)
     - at most -35
     - -63.6 (ss)
     - -51.2 (ss_w2), earlier DCO
     -
     - schematic
     - loop
   * - model_agreement (% of the step)
     - at most 20
     - 16.8 (ff)
     - 11.4 (tt_w2), earlier DCO
     -
     - model and schematic
     - loop
   * - bandwidth (MHz), ratios 16 to 24
     - 4 to 16
     - 6.58 (ff, N = 21)
     - 6.78 (tt_w2), earlier DCO
     -
     - model
     - model
   * - peaking (dB), ratios 16 to 24
     - under 3
     - 2.04 (ss, N = 16)
     - 1.77 (ss_w2), earlier DCO
     -
     - model
     - model
   * - jitter (ps rms, estimate), N = 16, 20, 24
     - at most 5 (stretch 4)
     - 3.20 (tt, N = 24, thermal floor)
     - 2.35 (tt_w2), earlier DCO
     -
     - model, schematic noise
     - model
   * - drift_slips, drift_error (UI)
     - 0, at most 0.2
     - 0, 0.0160 (ss)
     - 0, 0.0121 (tt_w2), earlier DCO
     -
     - model
     - model
   * - drift_fast_slips, drift_fast_error (UI, stretch)
     - 0, at most 0.2
     - 0, 0.0153 (ss)
     - 0, 0.0124 (tt_w2), earlier DCO
     -
     - model
     - model
   * - cold_start (us), 27 cold starts a corner
     - at most 20
     - 17.31 (ss, N = 24, 125 C)
     - 8.64 (ss_w2), earlier DCO, three cold starts
     -
     - model
     - model
   * - coarse_hit (taps, project row)
     - at most 8
     - 7.83 (ss, N = 24, 25 C)
     -
     -
     - model
     - model
   * - logic_failures, logic_cases, logic_reset
     - 0, at least 6, 0
     - 0, 20, 0
     -
     -
     - model and RTL, Icarus
     - logic
   * - flow_route
     - 0
     - 0
     -
     -
     - routed logic
     - flow
   * - flow_setup_slow, flow_setup_fast (ns)
     - at least 0
     - 0.000, 0.000 (the borrowing latch's path)
     -
     -
     - routed logic
     - flow
   * - flow_hold_slow, flow_hold_fast (ns)
     - at least 0
     - 0.041, 0.019
     -
     -
     - routed logic
     - flow
   * - flow_derate (%)
     - at least 5
     - 5
     -
     -
     - routed logic
     - flow

4. Divider
==========

The divider is the 2/3-cell chain of Li, Chen, Zhang and Zhang ("A
Programmable 2.4 GHz CMOS Multi-Modulus Frequency Divider", Chinese Journal of
Semiconductors 29(2), 2008, section 2). Its period is
Tout = (2^n + 2^(n-1) p(n-1) + ... + p0) Tin, so four cells give
N = 16 + P for P = 0 to 15. Its output is retimed by the DCO so that the
jitter of the chain does not reach DIV. Three changes were made to the
original:

- The CML latches are replaced by static CMOS latches whose master stage
  holds the AND gate. A CML latch stacks a tail source, a clocked pair and a
  data pair, which leaves no headroom at 0.7 V, while a static latch swings
  rail to rail and draws only switching current. Merging the AND into the
  master keeps the toggle loop one gate shorter.
- The dual-modulus prescaler is dropped, because the ratio never passes 31
  and the first 2/3 cell runs at the DCO frequency in this process.
- The cells are sized down the chain instead of scaling their tail current,
  since a static cell has no bias current to scale. Cells 0 and 1 have two
  fins, cells 2 and 3 one.

DIV is high for its short state (8 DCO periods), so the logic's half cycle
from the falling edge of its loop clock to the next rising edge is the long
state.

The divider's margins under mismatch come from the divider mismatch bench
(``signoff sim signoff/cedrin.toml divider_mismatch --corner C``,
schematic). Each seed draws a threshold offset of 15 mV sigma for every one
of the divider's 212 FinFETs and runs one transient at 6.3 GHz through the
bench's real source impedance and loads, with P stepped from 16 to 24 and
one DIV period measured at each ratio. The table gives the ten fixed seeds of
the bench and the hundred of ``make mismatch100``, all on the divider as it
has been since commit 268976f. The ss row comes from the two-core
clean-clone CI run of commit d94b744, the ss_w2 row from ``python3 -m
cedrin.sweep wire2`` as recorded at commit df1143d, and the hundred seeds
from ``python3 -m cedrin.sweep mismatch100`` as recorded at commit 5d44048.

.. list-table::
   :header-rows: 1

   * - Run
     - Seeds
     - Wrong ratios
     - DIV_LATE errors
     - Least retiming margin (ps)
   * - divider_mismatch, ss
     - 1 to 10
     - 0 of 90
     - 0
     - 75.99 (seed 10)
   * - divider_mismatch, ss_w2
     - 1 to 10
     - 0 of 90
     - 0
     - 51.35 (seed 10)
   * - mismatch100, ss
     - 1 to 100
     - 0 of 900
     - 0
     - 75.2 (seed 89)

Without mismatch the retiming margin is 78.55 ps at ss (divider bench in the
same CI run), so the spread of threshold moves it by about 3 ps. The
hundred-seed run is recorded seed by seed in
``doc/sweeps/mismatch100_divider_mismatch.csv``.

Comparison with the original divider
------------------------------------

The table sets this divider beside the one it follows (Li, Chen, Zhang and
Zhang, 2008, abstract and sections 2 and 3). The original's figures are as
the paper prints them. Its currents are read as 11 mA and 17 mA. The
paper's stored text drops decimal points in places (0.35 um prints as 035),
so the two currents carry that doubt. This divider's figures come from the
divider bench on the schematic: ``signoff sim signoff/cedrin.toml divider
--corner tt`` and ``--corner ss --at run_7g=1``, which adds ratios 25 to 31
at 7.0 GHz to the run. Both were run outside CI at commit dba1866, whose
divider and divider bench are unchanged since.

.. list-table::
   :header-rows: 1

   * - Item
     - Original
     - Cedrin
   * - Process, supply
     - 0.35 um CMOS, 3.3 V
     - ASAP7 low-threshold FinFETs, 0.70 V
   * - Latch style
     - CML, 1 mA tail, 1 kohm load, 1 V swing
     - static CMOS, AND merged into the master latch
   * - Prescaler
     - divide by 4 or 5, CML
     - none
   * - 2/3 cells
     - 7, tail current scaled down the chain
     - 4, two fins in cells 0 and 1 and one fin in cells 2 and 3
   * - Highest input frequency
     - 2.4 GHz measured single-ended at the prescaler, beyond 2.6 GHz
       differential; 1 GHz into the 2/3 chain (post-layout simulation)
     - 7.0 GHz into the first 2/3 cell at ss, ratios 25 to 31 all correct
       (the highest frequency run)
   * - Current and power
     - 11 mA (prescaler) and 17 mA (2/3 chain) at 3.3 V, 36 mW and 56 mW
     - 28.2 uA and 19.7 uW at 6.3 GHz (tt), 26.4 uA and 17.5 uW at 6.3 GHz
       (ss), chain and retiming flop
   * - Ratio range
     - 128 to 255 in the chain, times 4 or 5 in the prescaler
     - 16 to 31 (16 to 24 used), P = N - 16
   * - Ratio function checked
     - 5 x 255 = 1275 and 4 x 171 = 684, measured
     - the same two settings through this project's ratio function, and
       ratios 16 to 31 counted on the schematic

The ratio function is Tout = (2^n + 2^(n-1) p(n-1) + ... + p0) Tin. With
seven cells and every p set it gives 255, and with p5, p3, p1 and p0 set it
gives 171, so the prescaler's 5 and 4 give the paper's 1275 and 684. The unit
tests of the divider's ratio function (``tests/test_divider.py``) check both
settings.

Each of the three changes is backed by a figure of this design's benches.

- Static latches with the AND in the master. At 0.70 V a CML latch would
  stack a tail source, a clock pair and a data pair on a supply of about three
  thresholds, while the static cell needs no bias. The static chain counts
  every ratio from 25 to 31 correctly at 7.0 GHz at ss, 17% above the 6.0 GHz
  that the DCO reaches in use, and draws 17.5 uW at 6.3 GHz at ss, against
  the original's 1 mA tail in every CML latch.
- No prescaler. The largest ratio is 24 and four cells reach 31, so no ratio
  needs a prescaler. The first 2/3 cell runs at the DCO frequency itself: the
  divider bench runs it at 6.3 GHz at ss with no wrong ratio over 16 to 24,
  and the 7.0 GHz run above has none over 25 to 31.
- Cells sized down the chain. A static cell has no tail current to scale, so
  its fins are scaled instead. Cells 2 and 3 run at a quarter and an eighth
  of the DCO frequency or less and have one fin. The retiming flop still
  samples the chain's output with 78.55 ps of margin at 6.3 GHz at ss, and
  63.8 ps in the 7.0 GHz run.

5. DCO
======

The ring's frequency is set by 32 coarse bands and 127 fine units, each band
overlapping the next by 44 to 73% of its span at the corners' own
temperatures. At slow transistors and -40 C the overlap falls to 28.4%,
under the 30% of the specification, and the row is open (section 13). The
table gives the DCO bench's
figures at each corner (``signoff sim signoff/cedrin.toml dco --corner C``,
schematic) from the runs made with commit ecbf9e7, whose DCO and bench are
unchanged since. The two-core clean-clone CI runs of commits 3c135d0 and
d94b744 printed the same figures, except three that it read one unit lower in the last digit
(3.706 GHz at ff, 6.655 GHz at ss_w2 and 53.1 codes at tt). The fine step and
the band step are those of the band that holds 5.0 GHz, and the spread is the
largest difference between band steps over 4.0 to 6.0 GHz. The bench was not
run at tt_w2 on this DCO. At ss and ss_w2 the overlap column is that of the
corner's temperature. The bench now also reads the band ends at -40 C at
those corners, and the row takes the worst of both temperatures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (GHz)
     - Highest (GHz)
     - Overlap (%)
     - Fine DNL (LSB)
     - Fine step (MHz)
     - Band step (codes)
     - Spread (codes)
   * - tt
     - 2.213
     - 11.01
     - 56.5
     - 0.172
     - 4.595
     - 53.2
     - 4.84
   * - ss
     - 1.334
     - 7.456
     - 44.5
     - 0.242
     - 6.310
     - 66.1
     - 8.31
   * - ff
     - 3.707
     - 15.80
     - 71.5
     - 0.165
     - 3.977
     - 35.1
     - 2.89
   * - ss_w2
     - 1.333
     - 6.656
     - 45.5
     - 0.211
     - 6.233
     - 64.2
     - 6.76
   * - ff_w2
     - 3.703
     - 14.26
     - 72.5
     - 0.142
     - 4.128
     - 33.7
     - 2.53

At the slow corners the DCO bench reads the band ends of every band that
reaches 4.0 to 6.0 GHz again at -40 C, after its fine sweep. The table gives
those reads from ``signoff sim signoff/cedrin.toml dco --corner C`` with the
bench of commit e8e24ef (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Overlap at -40 C (%)
     - Largest band step at -40 C (codes)
     - Bands read
   * - ss
     - 28.4, not met
     - 91.0
     - 22 to 28
   * - ss_w2
     - 30.8
     - 87.9
     - 23 to 29

The pair of bands 22 and 23 overlaps by 28.4% at ss, 23 and 24 by 29.2% and
24 and 25 by 29.9%, and every higher pair by 30% or more. Coverage of 4.0
to 6.0 GHz stays continuous, so the loop still locks there, but N = 16 and
17 have less than the specified margin for the coarse steps of drift
tracking. Widening the fine range meets the row, but with the present
logic it takes the model's coarse-step hit at ss over 8 taps (note "DCO
band overlap under 30% at slow and cold").

Each coarse bit switches 2^k identical cells on every ring node (4.75 fF
behind a six-fin switch, each cell with its own inner net), so the bit
weights stay binary whatever the wire on the inner nets, and the unequal
sensitivities of the three nodes cancel in every bit. An open cell's inner
net is tied to its ring node by a one-fin p-device on the same bit, which
resets the capacitor's charge every high half cycle, so no net of the bank is
left to the switch's leakage. Each fine unit is a p-type varactor of four fins
at 40 nm with its gate on a ring node and its source and drain on the code
line. It has no inner net, so nothing of the fine bank floats and the wire
load does not enter its step. Its step follows the gate capacitance of the
corner, which is why the band step in fine codes runs from 34 codes at ff to
66 at ss, and to 91 at ss and -40 C. The fine units are taken in turn from the three nodes, which keeps
the band step in fine codes flat from band to band. A fixed 11.2 fF on each
node keeps the bottom of the range under 4.0 GHz at ff. The fine code drivers
grow with their bit (INVx1 on F0 to F3, INVx2, INVx4 and INVx8 on F4 to F6),
one INVx1 of drive for every eight varactors, so that a line settles within
a fraction of a DCO period. At every corner and wire load the fine range
covers at least 1.9 band steps at the corner's temperature, and 1.40 at ss
and -40 C, and f_max lies at least 10% above 6.0 GHz.
The design's tries are recorded in the notes "DCO bank nets floated behind
open switches", "DCO band step drifted across bands with the fine bank on n3
alone", "DCO coarse cells shared out over the ring nodes gave uneven
carries" and "DCO coarse cells on one ring node collapsed its swing".

The figure ``dco_tuning_tt.png`` shows the bands that reach 4.0 to 6.0 GHz at
tt. It is generated by ``make tuning`` from the band lines of the DCO bench's
log at tt.

5.1 Ring supply
---------------

The ring has no supply rejection, so the product must feed it from a
regulated supply. A regulator is work beyond this specification. The noise
budget's two DCO runs 5 mV apart at the 5.0 GHz codes (coarse 21, fine 88)
give Kv = 11.17 MHz a millivolt at tt, and a 1 mV supply tone at the worst
frequency, 2.33 MHz, adds 50.35 ps rms of jitter, ten times the limit. Both
figures come from the model bench at tt in the two-core clean-clone CI run
of commit d94b744, with the schematic DCO at N = 20 shaped by the model's
loop.

A tone of amplitude A at fm moves the DCO edges by Kv A / (2 pi fm f0) in open
loop, and the loop passes \|1 - H(fm)\| of that, so the tone adds Kv A \|1 -
H(fm)\| / (2 sqrt(2) pi fm f0) of rms jitter. A white supply noise density S
adds the square root of the integral of S (Kv \|1 - H(f)\| / (2 pi f f0))^2
over the band. The table applies these with f0 = 5.0 GHz, Kv as above, and the
sampled loop that the model's response at N = 20 fits in the same run (alpha
0.1286, Ki/Kp 1/48.1, one cycle of latency), which is the loop the noise
budget uses. The supply's share of the jitter is set at 0.5 ps rms, which
raises the random estimate of 2.54 ps (section 3) by 0.05 ps in quadrature.
Each limit spends the whole share alone, so a supply with both tones and noise
must split it. The figures are arithmetic on those inputs with the noise
budget's own loop transfer (``cedrin.noise_budget.loop_transfer``), not a
further simulation. Tones above 100 MHz lie outside the specification's jitter
band and were not worked out.

.. list-table::
   :header-rows: 1

   * - Disturbance on the ring's supply
     - \|1 - H\|
     - Jitter of 1 mV (ps rms)
     - Largest for 0.5 ps rms
   * - Tone at 1 MHz
     - 0.165
     - 41.4
     - 12 uV
   * - Tone at 2.33 MHz, the worst
     - 0.467
     - 50.4
     - 9.9 uV
   * - Tone at 7.8 MHz, the loop bandwidth at tt
     - 1.04
     - 33.5
     - 15 uV
   * - Tone at 20 MHz
     - 1.20
     - 15.1
     - 33 uV
   * - Tone at 50 MHz
     - 1.12
     - 5.6
     - 89 uV
   * - Tone at 100 MHz
     - 0.96
     - 2.4
     - 210 uV
   * - White noise from 10 kHz to 100 MHz
     -
     -
     - 2.3 nV/rtHz
   * - White noise from 7.8 MHz to 100 MHz, none below
     -
     -
     - 3.6 nV/rtHz

The largest ripple in the table is in peak amplitude. Near the bandwidth and
above it the loop no longer cuts supply noise (\|1 - H\| of 1.0 to 1.2), so
the ripple must be held by the regulator and its decoupling alone there.

6. TDC
======

The TDC's line is started by REFB and sampled by DIV. Its tap follows the
inverter speed and is left untrimmed. The STOP net is drawn as one wire
segment a stage (0.63 um, 32.4 ohm and the local wire load each, from the
clock-wire resistance of the asap7 platform's layer settings), driven at the
middle of the line, so each sampler sees its own clock arrival. Each sampler
is a TSPC flip-flop with a sense inverter and an n keeper on its precharge
node, twelve FinFETs, so a node left low by a decision at the set point is
pulled to ground before the logic reads it. The table gives the TDC bench's
figures (``signoff sim signoff/cedrin.toml tdc --corner C``, schematic) from
earlier runs of the present TDC at the bench's former 20 ps step limit (note
"TDC sampler left bits undecided at the logic's read"). The two-core
clean-clone CI run of commit 3c135d0, at the present 10 ps limit, printed
every tap, span, offset and skew within 0.1 ps of them. The skew is that of
the clock at tap 0 and at tap 63 behind the clock at the middle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap (ps)
     - Span (ps)
     - Offset (ps)
     - STOP skew (ps)
   * - tt
     - 7.09
     - 453.7
     - -26.1
     - 6.3, 6.3
   * - ss
     - 9.57
     - 612.7
     - -37.5
     - 5.9, 5.8
   * - ff
     - 5.45
     - 348.9
     - -23.9
     - 7.0, 7.1
   * - ff_w2
     - 7.06
     - 451.5
     - -25.0
     - 9.6, 9.6

START reaches tap 0 through one inverter and STOP the samplers through three
and half the wire, which gives the offset. For calibration the line is fed by
DIV (START_CAL) and sampled through a select (STOP_CAL) that passes DIV or
DIV_LATE, one DCO period later, through the same devices. The logic reads the
code with both inputs from DIV, then with DIV_LATE, and subtracts, so the
offset drops out. The model bench's calibrated tap lies within 0.6% of the
tap fitted on the line at every corner (section 8).

The TDC's margins under mismatch come from the TDC mismatch bench
(``signoff sim signoff/cedrin.toml tdc_mismatch --corner ff``, schematic).
Each seed draws a threshold offset of 15 mV sigma for every FinFET of the
TDC. One transient of the whole TDC behind the reference buffer, with a DIV
driver like the retiming flop's and the real loads, gives every tap's
arrival after START, every sampler's clock arrival after STOP and the word
at the logic's read on the falling edge of clk_fb. A second and a third
transient drive all 64 stage copies of the same seed at once, each sampler's
clock swept against its own tap, a narrow sweep half a tap apart and then a
fine sweep a sixth of a tap apart that runs to the logic's read. Each code
transition is the tap's arrival less its sampler's clock arrival plus the
sampler's set point, so the DNL is taken from the sorted transitions and is
good to about a twelfth of a tap. A sample of the fine sweep is undecided
when its output lies between 20% and 80% of the supply at the read. The
table gives the ten fixed seeds at ff from the two-core clean-clone CI run of
commit 3c135d0.

.. list-table::
   :header-rows: 1

   * - Seed
     - Span (ps)
     - DNL (LSB)
     - Undecided (word, fine sweep)
   * - 1
     - 350.90
     - 0.458
     - 0, 0
   * - 2
     - 346.68
     - 0.495
     - 0, 1
   * - 3
     - 348.30
     - 0.380
     - 0, 0
   * - 4
     - 351.56
     - 0.620
     - 0, 0
   * - 5
     - 349.22
     - 0.517
     - 0, 0
   * - 6
     - 350.64
     - 0.469
     - 0, 0
   * - 7
     - 345.48
     - 0.453
     - 0, 1
   * - 8
     - 348.07
     - 0.437
     - 0, 0
   * - 9
     - 349.66
     - 0.601
     - 0, 0
   * - 10
     - 353.38
     - 0.518
     - 0, 1

The least span is 345.5 ps against 250 ps and the largest DNL 0.620 LSB
against the stretch limit of 1.0 LSB. Three of the 1,280 fine-sweep samples
were undecided at the read, each on a rising tap where the precharge node was
left just above the sense inverter's trip point, which the n keeper does not
pull. No word of the whole-TDC runs held an undecided bit. A p keeper that
closes the loop both ways is the open fix (note "TDC sampler left bits
undecided at the logic's read").

7. Logic
========

The logic (``cedrin_ctrl``) runs the loop and its sequencer on clk_fb and
the registers on clk_ref. A write marks the settings pending, and one
request toggle then carries a copy of every setting to clk_fb, which answers
with an acknowledge toggle. A write made during a transfer starts another
transfer, so the last value written always reaches the loop, and STATUS bit 3
reads 1 until it has. Every register has a reset value set by a parameter
(``RESET_RATIO``, ``RESET_KP`` and so on). The product resets into the
start-up sequence, so releasing rst_n alone brings the loop to lock at the
reset ratio (section 7.4). A transistor run that starts in tracking from
preset codes sets ``RESET_STATE`` and the codes on its own build.

The loop has exactly one reference cycle of latency. The TDC word is read on
the falling edge of clk_fb, and the codes are registered on the next rising
edge. The word passes through a latch that is open while clk_fb is high and
holds it from the falling edge on, so the decoder and the PI update start
when the TDC's outputs switch (47 to 64 ps after STOP at tt, in the loop
bench's own TDC run) and have until the next rising edge. clk_fb is DIV
through one kit buffer (17 ps at tt), so the latch opens before a new word
arrives. The ones count is a tree of 3:2 counters. The integrator is Q7.13
in fine codes, so the calibrated Kp (2^-8) and Ki = Kp/32 (2^-13) are exact.
Each PI product is taken in base-4 digits of the code, each digit selecting
0 to 4 times the gain, and the integral and proportional sums are each a
four-operand add after the code. The fine code is the clamped integrator
plus the proportional sum.
The decoded code leaves on the ``tdc_code`` port from a register, one cycle
after the update that used it.

7.1 Ports
---------

The table lists the ports of ``cedrin_ctrl`` as read from the RTL of commit
c59515d. A port in the clk_fb domain
changes or is sampled on the rising edge of clk_fb, except tdc_q, which is
taken through a latch open while clk_fb is high. lock, lol and cal_fail are
resynchronised to clk_ref before they leave.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Clock domain
     - Use
   * - clk_ref
     - in
     - 1
     - clock
     - buffered reference, 250 MHz
   * - clk_fb
     - in
     - 1
     - clock
     - DIV through one kit buffer, 250 MHz in lock
   * - rst_n
     - in
     - 1
     - asynchronous
     - reset, active low, released through a synchroniser in each domain
   * - tdc_q
     - in
     - 64
     - clk_fb
     - TDC samples, odd taps inverted
   * - reg_addr
     - in
     - 4
     - clk_ref
     - register address
   * - reg_wdata
     - in
     - 16
     - clk_ref
     - write data
   * - reg_we
     - in
     - 1
     - clk_ref
     - write strobe, one cycle a write
   * - reg_rdata
     - out
     - 16
     - clk_ref
     - read data of the addressed register, combinational from the address
   * - coarse
     - out
     - 5
     - clk_fb
     - DCO coarse code, to the code drivers
   * - fine
     - out
     - 7
     - clk_fb
     - DCO fine code, to the code drivers
   * - div_p
     - out
     - 4
     - clk_fb
     - divider setting, N - 16
   * - tdc_cal
     - out
     - 1
     - clk_fb
     - TDC calibration select
   * - tdc_late
     - out
     - 1
     - clk_fb
     - STOP from DIV_LATE during the period calibration
   * - tdc_code
     - out
     - 7
     - clk_fb
     - decoded TDC code, one cycle after the update that used it
   * - lock
     - out
     - 1
     - clk_ref
     - locked in tracking
   * - lol
     - out
     - 1
     - clk_ref
     - loss of lock, held until a clear command
   * - cal_fail
     - out
     - 1
     - clk_ref
     - the sequencer failed and holds the lowest band

7.2 Registers
-------------

The table lists the registers of the present RTL. Addresses 0 to 7 and 12
are written through the crossing.
CODES, TDC_CODE, INTEGRATOR, the loop state and the last three registers are
read from a snapshot that clk_fb refreshes every few cycles. After reset they
read their reset values until the first snapshot has crossed.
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
     - [9:0]
     - 64
     - rw
     - consecutive samples with \|e\| < 4 that declare lock. A write above
       1023 gives 1023, half the acquisition watchdog's 2,048 samples, so
       acquisition always has time to reach the lock window.
   * - 4
     - PRESET_COARSE
     - [4:0]
     - 0
     - rw
     - coarse code at reset and on reload
   * - 5
     - PRESET_FINE
     - [6:0]
     - 114
     - rw
     - fine code at reset and on reload
   * - 6
     - STATE
     - [2:0]
     - 1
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
     - w [6:0], r [10:0]
     - 0
     - rw
     - A write sets the stored band step of every boundary, in fine codes,
       and clears the measured offsets. A read gives the base band step in
       use, scaled for the integrator's climb since it was written, Q7.4,
       0 until the first estimate or write (section 7.6). The
       reset value is never used for a step.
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

7.3 States
----------

In sequencer mode the logic runs the states below in order from reset, from
a STATE write of 1, from a restart command, from a ratio write and from a
loss of lock, as the RTL of commit c59515d runs them. The loop state is read
in STATUS[7:4].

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
       over 256 to confirm. DCO cycles (N a DIV cycle) are then counted over
       1,020 clk_ref cycles in the band found and in the band below it, or
       in band 1 when the search ended in band 0.
     - frequency step, or cal_fail if the highest band is too slow, the
       lowest band at fine 0 is too fast, or the upper band of the pair
       does not run faster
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
     - PI with the preset gains. When the integrator reaches an end of its
       range, or lock comes with the fine code outside 13 to 114, the coarse
       code moves one band and the frequency step runs again, since no band
       step is known yet.
     - gain measurement once locked with fine 13 to 114, frequency step in
       the next band, or cal_fail after 2,048 cycles
   * - 7
     - gain measurement
     - loop opened for 66 cycles, fine code stepped by 4 codes up and down
       in a balanced pattern, phase steps summed
     - tracking, or cal_fail if the sum is under 9 codes
   * - 6
     - tracking
     - PI with the calibrated gains. The band-step estimate is computed in
       the first 34 cycles (section 7.6). Drift tracking and the band-step
       trial follow, with the lock output high once locked.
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

7.4 Start-up
------------

The loop starts itself from reset. The steps below bring it from power-up
to lock, with the times of the model runs named after them.

1. Apply VDD to the analog top and to the logic and run REF_IN at 250 MHz.
   The DCO runs from its first moment, since the logic's reset codes
   (coarse 0 and fine 114) lie inside its range at every corner.
2. Release rst_n. Each clock domain leaves reset two of its own cycles
   later, and the register file takes writes two clk_ref cycles after the
   release.
3. To run at a ratio other than the reset ratio (20), write RATIO. The
   write restarts the sequence from the lowest band. Writing nothing is also
   a valid start.
4. The sequencer runs band search with the band-pair counts, frequency
   step, TDC offset and period calibration, acquisition and gain
   measurement, then tracks (section 7.3). lock rises in tracking after
   LOCK_COUNT good samples.
5. cal_fail high means that no band reached the target, that the band pair
   did not differ, or that the TDC period or the loop gain lay out of
   bounds. The bank is then held at its lowest band, and a restart command
   or a ratio write starts again.
6. lock and cal_fail are registered in clk_fb before they cross to clk_ref.
   If clk_fb stops (with the ring's supply off, for example), clk_ref sees
   no toggle of a clk_fb bit for 8 reference cycles, clears lock and sets
   lol. lock then stays low until the loop's own lock has been seen low, or
   clk_fb has run for 64 reference cycles. lol stays set until a clear
   command.

The logic bench's case ``reset_start`` releases reset and writes nothing:
the states follow in order and lock is reached at N = 20 in 15.07 us (model,
typical-corner test fit, logic bench in the two-core clean-clone CI run of
commit 4514209). The model bench's cold starts, written through STATE at every
ratio from 16 to 24 at the corner's temperature, at 25 C and at the other
temperature end, each held in lock for 50 us, give the cold_start row's
figure. Their worst is 15.94 us at tt (N = 19, 125 C), 17.31 us at ss
(N = 24, 125 C) and 16.42 us at ff (N = 24, 125 C) in the same run, with no
cal_fail, loss of lock or slip in any of the 81.

7.5 Gain normalisation
----------------------

The phase gain is alpha = Kp G, with G the TDC codes that one fine code
moves the DIV edge in one reference cycle. G is measured directly, so the
tap delay and the ring's fine step at the corner both enter through the same
taps. During the gain measurement the fine code sits 4 codes above the
integrator's whole part for 4 cycles, 4 below for 8, and 4 above for 4, four
times, and the integrator's top four fraction bits are added to the code as
the carry of a first-order accumulator. The pattern's mean frequency is then
the locked one to 1/16 code, so the phase stays near the set point; on the
whole code alone it drifted by the dropped fraction, up to 7 taps in 16
cycles at ff, into the TDC's end, and read G about 20% low there. The
phase steps, summed with the sign of the fine step against them, come to
256 G, and Kp, in 2^-8 units, is set to 8192 over that sum, which gives
alpha = 0.125. The TDC period from calibration is read back and bounds the
measurement (8 to 62 taps). The loop's Ki is then exactly Kp/32.

7.6 Coarse steps
----------------

Drift tracking steps the coarse code by one when the fine code leaves 13 to
114 while locked with \|e\| < 4, and moves the integrator by the stored band
step of that boundary in the same update. The loop then stays open for two
cycles. The phase change over the first of them, D codes, is the error of the
stored step, and when \|D\| is 2 or more the integrator is set to the fine
code plus 8 Kp D, since 1/G is 8 Kp at alpha = 0.125. A step error of 20
codes then costs about two cycles of phase error instead of a slow integral
recovery, which would drop lock. A phase change of more than 16 codes is
taken as a disturbed sample, not as the step's error, and the integrator is
kept. When \|D\| is 1 or 0, within the TDC's quantisation, the loop stays
open a third cycle and corrects from the change over the two open cycles,
D2 codes, setting the integrator to the fine code plus 4 Kp D2 when D2 is
not 0 (a change of more than 32 codes is again taken as disturbed). A
frequency error left after the step parks the phase 8 codes off for each
1/G codes of it, through the proportional path, until the integrator takes
it up, so a read to one code in one cycle could leave about 9 taps at ff;
over two cycles it is half that.

No coarse step is made in lock before a band step is known. The band search
counts DCO cycles over two equal windows of 1,020 reference cycles, in the
band found and in its neighbour, which resolves one DIV count, or 1.5 fine
codes at ff and N = 16. The gain measurement gives G. A band step of C DCO
cycles a window of W reference periods then spans C P / (W G) fine codes,
with P the DCO period in taps from the TDC calibration. The logic forms
this in Q7.4 as C P / (4 gain_sum), with W taken as 1,024 (a 0.4% error),
by a serial product and quotient in the first 34 cycles of tracking. The
first step in lock is made with this estimate. The logic bench's case
``first_step`` runs it on a test fit with the fast corner's band step of
about 35 codes.

The coarse bank is binary and its cells identical, so a boundary's band
step depends only on the bits the step toggles. The stored steps are a base
and an offset for each of the five kinds of boundary (one to five bits
toggled). A kind without an offset takes the base. 64 cycles after a coarse
step in lock, the change of the integrator across it is that boundary's
band step. The first one measured since the base was set becomes the base.
A later one of a kind with an offset moves the base, so every stored step
moves with it, and one of a kind without an offset sets that offset. The
estimate, made again at every start-up sequence, and a BAND_STEP write set
the base. A loss of lock within 64 cycles of a coarse step discards that
kind's offset. A restart after a loss keeps the rest, and only reset or a
ratio change clears them.

The band step in fine codes falls as the DCO warms, by 12% from -40 to
125 C at ff and 21% at ss at N = 24 (read from the model bench's fits of
runs outside CI on commit 11d37d8, the same circuits), while the
integrator climbs about 160 codes counted across the bands it steps. The
logic reads the warming as the integrator's climb since the base was last
written, and lowers the base by 1/1024 of itself a code of climb, or raises
it for a fall. A serial product, one bit of the climb a cycle, gives the
scaled base every 8 cycles; each write of the base restarts it from the
integrator's whole code at that moment. The scaled base is the one that
steps use, the trial tests and a BAND_STEP read returns.

The band-step trial waits in tracking until the fine code lies far enough
into an overlap region that the step lands 16 codes inside 13 to 114, then
steps towards the band that shares it.

Lock is declared after LOCK_COUNT samples with \|e\| < 4. In tracking, lock
is lost and lol set after 4 saturated samples in a row, or while locked when
a count of wide samples reaches 32. The count rises on a sample with \|e\|
of 4 or more and falls on a good one, and it holds for 64 cycles after a
coarse step. A loop whose error is wide on 31 of every 32 samples therefore
loses lock after 33 samples. A coarse step in lock, by drift tracking or the
band-step trial, waits for 8 good samples in a row, so lone good samples
among wide ones never step the bank. lol stays set until a clear command.

7.7 Logic bench
---------------

The logic bench (``python3 -m cedrin.logic_bench``) builds the logic with
the real-number plant around it in Verilator and runs each case in its own
simulation, then runs the reset test in Icarus (``iverilog -g2012``). The
table lists the cases and what they found in the logic bench of the two-core
clean-clone CI run of commit 4514209. Every figure in it comes from the
model with the typical-corner fit written for tests, which is derived from
the recorded typical figures and not from CI's block runs, except
``first_step``, which runs on a second test fit with the fast corner's band
step of about 35 codes.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - reset_start
     - reset released with no register written, the start-up states in
       order, lock within 20 us at the reset ratio
     - every state in order, lock 15.07 us after reset at 5.00000 GHz,
       alpha 0.126
   * - cold_16, cold_20, cold_24
     - lock within 20 us, alpha 0.10 to 0.15, DCO at N x 250 MHz, lock held
       500 cycles
     - lock 15.01, 15.07 and 15.40 us after reset, alpha 0.121, 0.126 and
       0.123
   * - offset_sweep
     - cold starts at N = 20 with the DCO offset in eight steps of 0.65%
       across one band step
     - all eight locked at 5 GHz within 16.93 us, alpha 0.120 to 0.126
   * - cal_fail_low, cal_fail_high
     - a target below the lowest band (DCO doubled, N = 16) or above the
       highest (DCO halved, N = 24) ends in cal_fail with coarse 0
     - both end in cal_fail
   * - ratio_write
     - a write of N = 22 while locked at 20
     - coarse 0 before div_p changed, relock 16.29 us after the write
   * - drift_step
     - DCO ramped to -4.5%, back, then to +10%, every coarse step within
       \|e\| of 10 codes and without lol
     - 4 steps, worst \|e\| 6 codes
   * - trial_mid
     - locked at fine 71 the trial waits, then the DCO is ramped until the
       trial runs with the estimated band step
     - measured band step 71.38 codes against 72.11 in the fit, worst \|e\|
       4 codes
   * - trial_error
     - the same with BAND_STEP written as 52, 20 codes below the fit (DR8),
       lock held and the step measured within 2 codes
     - measured 73.00 codes, lock held, worst \|e\| 16 codes
   * - first_step
     - short-band test fit: a band-step estimate before any coarse step,
       the first step in lock made with it, \|e\| within 8 codes
     - estimate 35.50 codes, 35.50 measured across the step, worst \|e\| 1
   * - restart_kept
     - a measured step kept through a restart after loss of lock, that
       boundary's step discarded after a loss straight after a step, every
       stored step cleared by a ratio write
     - relock 14.97 us with the measured offset kept, discarded after the
       second loss, cleared by the write
   * - step_rescale
     - locked at N = 20, the DCO slowed by 0.8% and then sped up by 1.6%
       with no coarse step; the scaled base against the stored base less
       1/1024 of itself a code of climb
     - climb of 12 codes: base 75.94, scaled 75.06 codes as expected; fall
       of 11 codes: scaled 76.75 as expected; lock held, no step
   * - lock_count
     - a LOCK_COUNT write of 65535 reads 1023, and a cold start still locks
     - lock 22.75 us after reset, no cal_fail
   * - ring_stop
     - clk_fb stopped while locked, then started again
     - lock low and lol set 13 reference cycles after the stop, no stale
       lock after the restart, relock, lol held until cleared
   * - broken_run
     - locked at N = 20, then the TDC word forced to an error of +20 codes
       on 31 of every 32 samples for 2,000 samples
     - lol at sample 34, no coarse step before it
   * - drift_sparse
     - the drift ramps of drift_step with one sample in 32 forced to an
       error of +20 codes
     - 4 drift steps, lock held throughout
   * - crossing
     - back-to-back and held writes with clk_fb at 4.37 ns and 3.54 ns
     - none lost in 32 trials
   * - frequency_step
     - DCO stepped by 10% while locked
     - lol after 8 cycles, then relock by the sequencer
   * - reset test
     - the product instance from reset to lock around a small DCO, divider
       and TDC plant, and two preset instances (tracking and hold), every
       output bit in four-state simulation
     - lock 15.55 us after reset, 0 unknown outputs

The bench printed ``failures = 0``, ``cases = 20`` and ``unknown_outputs = 0``
and took 54.9 s of CPU in that run. Lock comes about 8 us later than before
the band-pair counts (7.09 us for reset_start in the CI run of commit
d94b744). With the planted fault that deletes the clear of the calibration
sum before its first use, applied to a copy, the reset test reads 11 unknown
outputs (the TDC period read back and cal_fail) and no lock
(``tests/test_reset_test.py``). The fault that gives the PI integrator the
wrong sign is rerun by CI's fault check.

7.8 Place and route
-------------------

The logic is placed and routed by the kit's stock OpenROAD flow on the asap7
platform with the low-threshold cells, from one script (``flow/run.sh``) and
its settings (``flow/config.mk``), with no copy of the flow in the project.
Synthesis maps at the slow corner, and every repair after it sees the slow
and the fast Liberty corner. The constraints (``flow/cedrin_ctrl.sdc``) set
clk_ref and clk_fb at 250 MHz, with a 5% derate early and late. DIV is high
for its short state, so the PI update has clk_fb's low time, from the falling
edge to the next rising edge. That half cycle is held to the shortest DIV
low time that the divider bench measures over ratios 16 to 24, 8 input
periods at 6.3 GHz (1270 ps, against 1333 ps at 6.0 GHz). The paths from the
rising edge to the falling-edge register are held to the shortest high time,
also 1270 ps. The TDC word reaches the sample latch by the constraints'
800 ps input delay, and the decoder and update borrow the rest of the high
state through the open latch. The borrow is capped at the shortest high time
less 100 ps (1170 ps), kept for the mismatch of DIV's edges between the
divider and clk_fb, because the clock's waveform has a high time of 2730 ps
that the real DIV never has. A word arriving 150 ps after the latch closes
then fails setup by 137 ps at the slow corner, where the waveform alone let
it pass (note "Flow: the TDC latch could borrow past the DIV high time",
on the routed logic of commit efcdffe). The register port's crossing is an asynchronous clock group, because
every setting crosses as a held word behind a request and acknowledge pair
of toggles. The flow's ``make lvs`` fails as installed and was not run.

The flow bench (``python3 -m cedrin.flow_bench``, or ``make flow``) runs the
script and times the routed netlist with its extracted parasitics in OpenSTA,
one Liberty corner at a time. The table gives its figures from the two-core
clean-clone CI run of commit 4d9d61d, on the logic of 8,913 cells after
synthesis with the constraints of commit 13ab448 and a cell padding of two
sites. signoff runs it on one thread, and it took 1,892 s of CPU, over the 25
minutes planned by the review of Releases 2 and 3 (RV21), because detailed
routing needed seven passes (1,835 violations after the first). The worst
setup slack reads 0.000 ns at both corners because OpenSTA reports the
borrowing latch's own path at zero slack and passes the borrowed time on to
the paths after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Violations after detailed routing
     - 0
     - 0
   * - Worst setup slack, slow corner (ns)
     - 0.000
     - at least 0
   * - Worst hold slack, slow corner (ns)
     - 0.041
     - at least 0
   * - Worst setup slack, fast corner (ns)
     - 0.000
     - at least 0
   * - Worst hold slack, fast corner (ns)
     - 0.019
     - at least 0
   * - Derate, early and late (%)
     - 5
     - at least 5
   * - Power at 250 MHz, typical Liberty corner (mW)
     - 0.975
     -

The logic synthesised to 15,497 cells before the band-step table was reduced
to five kinds of boundary, the integrator to 13 fraction bits and the gain
multiples to registers, and the flow bench then took 57 minutes of CPU. At
8,727 cells (commit 5ac9ae5) it took 1,666 s (note "Logic: cell count at
synthesis"). The setup rows were first met at
the third attempt (note "Flow: half-cycle paths from the TDC sample miss
the DIV low time"). Full-adder extraction is off in the flow, because the
kit's adder cells fixed the decoder's tree and the prefix adders into ripple
chains, and ABC uses its area script. The power assumes 0.1 toggles a cycle
on every net. ``logic_layout.png`` shows the routed metal (M2 to M7), drawn
by ``flow/layout_png.py`` from the flow's GDS of the run outside signoff on
commit 428c474.

8. Model
========

The model (``model/cedrin_plant.sv``) advances by reference cycles, with no
event for each DCO edge, and the logic in the loop is the RTL itself. It is
built with Verilator (``--binary --timing``). The DCO frequency at coarse
code c, fine code k and temperature T is

    f(c, k, T) = f0(c, T) + p(k) (f127(c, T) - f0(c, T))

where f0 and f127 are the band's ends fitted at -40 C, at the corner's
temperature and at 125 C, interpolated linearly in T, and p(k) is the fine
profile, 0 at code 0 and 1 at code 127. Each DIV edge comes N DCO periods
after the last, at the codes that the logic registered on that edge, plus the
divider's delay. The TDC gives

    code = min(64, max(0, floor((t_DIV - t_REFB - t_off) / t_tap)))

with the tap and offset fitted at the same three temperatures and interpolated
in T as the band ends are, and in calibration the same with the calibration
offset and a delay of 0 or one DCO period. The reference buffer's delay
shifts REFB, and it and the divider's delay follow T in the same way. The set
point, the middle of code 32, moves with the tap and offset, so the phase
error along a drift ramp is the error that the loop sees. Assertions stop a
run on a cycle slip (a phase error beyond half a reference period), a code
out of range, an unknown value from the logic or a DCO faster than the
divider limit. The limit is 7.0 GHz, the input of the divider bench's
higher run, where a run of that bench's deck at the corner counts ratios 23
and 24 right (the band search reads up to 6.58 GHz at ss, ratio 24). Where
the divider miscounts at 7.0 GHz the fit tries 6.3 GHz, and it stops if both
fail. A fit file without that record keeps 7.0 GHz.

The model bench (``python3 -m cedrin.model_bench``) fits the model from its
own block runs at the corner. At the corner's temperature it runs the top of
every second band under band 24 and of every band from 24 up, and every
fourth band at fine 0; bands 0, 8, 16, 24 and 31 at -40 and 125 C; every
eighth fine code of the 5.0 GHz band; one run of the analog top for the
TDC, the reference buffer and the divider, and the same run at each
temperature end that differs from the corner's, ended after its second
sample; and the divider bench's deck for the limit. A check against full tables at tt
found at most 0.9 fine codes of error at 25 C and 2.2 at 125 C above 6 GHz,
and the tops taken between the bands run lie within 0.54 codes of the full
tables of the tt, ss and ff fits (note "CI time on two cores"). Bandwidth and peaking come from the model's response to
six reference phase steps with the gains that the logic calibrated itself, at
every ratio from 16 to 24. Beside each, the bench prints the bandwidth and
peaking of the sampled PI loop fitted to the same response by least squares.
Cold lock is the worst of 27 cold starts: every ratio from 16 to 24 at the
corner's temperature, at 25 C and at the other temperature end, each held in
lock for 50 us after its first lock, where a later loss of lock, a cal_fail
or the watchdog fails the figure with the run named in the log. The 10 ms
and 5 ms ramps run at N = 16, 20 and 24, and their figures are the worst.
Over all of these runs the bench prints the largest phase hit of a coarse
step in lock, in taps of the TDC at the step's temperature, for the project
row coarse_hit (at most 8 taps).

Each step run waits after lock until the coarse code has held and the error
has stayed within two taps for 32 cycles, so that no step lands on the
transient of a band-step trial made at lock. The model's loop at N = 20 is
nearest the sampled loop with alpha 0.1310 and Ki/Kp 1/37.4 at tt. A 10 ms
ramp of 2.5 million reference cycles takes about 15 s of CPU.

The table gives the model bench (``signoff sim signoff/cedrin.toml model --corner
C``, model fitted on the schematic blocks) in the two-core clean-clone CI run
of commit 4514209. Bandwidth and peaking are the worst of ratios 16 to 24, with the
ratio in parentheses, and the fitted rows give the range over the ratios of
the sampled loop fitted to each response.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Bandwidth (MHz)
     - 7.24 (22)
     - 6.69 (16)
     - 6.58 (21)
     - 4 to 16
   * - Peaking (dB)
     - 1.70 (16)
     - 2.04 (16)
     - 1.85 (21)
     - under 3
   * - Fitted bandwidth (MHz)
     - 7.39 to 8.01
     - 7.51 to 8.10
     - 7.50 to 8.10
     -
   * - Fitted peaking (dB)
     - 1.07 to 1.33
     - 1.26 to 1.41
     - 1.14 to 1.45
     -
   * - Peak error, 10 ms ramp (UI)
     - 0.0092
     - 0.0160
     - 0.0058
     - 0.2
   * - Peak error, 5 ms ramp (UI)
     - 0.0091
     - 0.0153
     - 0.0080
     - 0.2 (stretch)
   * - Slips and lock losses, both ramps
     - 0
     - 0
     - 0
     - 0 slips
   * - Reset to lock, worst of 27 (us)
     - 15.94
     - 17.31
     - 16.42
     - 20
   * - Largest coarse-step hit in lock (taps)
     - 4.60
     - 7.83
     - 5.85
     - 8 (project row)
   * - Divider limit (GHz)
     - 7.0
     - 7.0
     - 7.0
     -
   * - Bench CPU (s)
     - 1,068
     - 517
     - 522
     -

The bench CPU comes from the two-core CI run of commit 4d9d61d, which read
every other figure of the table as the run of commit 4514209 did. At tt it
includes the noise budget at three ratios (section 9).
With the limit at 6.3 GHz the band search at
ratio 24 at ss read 6.583 GHz, above the limit, and the plant stopped the
loop, so the fit now runs the divider at 7.0 GHz first (note "Model bench:
nine ratios, timing at the temperature ends, divider limit"). At tt the
fitted TDC tap runs from 6.61 ps at -40 C to 7.72 ps at 125 C, against
7.14 ps at 25 C.

9. Noise
========

Random jitter is an estimate from simulated sensitivities and device noise,
since ngspice has no periodic noise analysis and its devices are silent in
transient. The DCO's impulse sensitivity function comes from 36 charge kicks
of 1 fC in one transient, and its device noise from ``.noise`` with the three
ring nodes held at 16 points of the cycle. The quantisation of the fine bank
and the TDC is taken as white, one step a reference cycle. The reference
buffer is driven by a 250 MHz sine through 100 ohm, and the reference input
is assumed to have a white floor of -150 dBc/Hz at 250 MHz. The output phase
noise is integrated from 10 kHz to 100 MHz. The ASAP7 cards set no noise
parameters, so the flicker term is BSIM-CMG's default and is not calibrated,
and the ring's 40 nm devices lie outside the cards' 21 nm fit.

The budget is run at N = 16, 20 and 24, each at its preset codes, with the
mean fine step of its band and the sampled loop that the model's step
response at that ratio fits. The jitter row takes the worst ratio. One
reference buffer run serves every ratio, and the ``.noise`` runs made at
N = 20 are read at the same phases of the cycle at N = 16 and 24, which
moves their jitter by under 0.003 ps (note "Noise: ring below its thermal
bound").

The DCO's power is the mean current of its own supply over whole ring cycles
of a free-running run at 0.7 V, times the supply. It covers the ring, its
banks and its tap buffers. With BSIM-CMG's default channel noise the
simulated ring reaches a figure of merit, FoM = -L(df) + 20 log(f0/df) -
10 log(P / 1 mW), at or above the thermal bound of a ring oscillator,
10 log(1 mW / 7.33 kT), which is 165.2 dB at 25 C. The thermal (1/f^2) part
of the DCO's noise is therefore floored at a figure of merit 4 dB below the
bound, with kT at the corner's temperature, and the flicker part is kept as
simulated. Built rings sit 2 to 6 dB above the bound, and the ring's slow
edges and the channel noise of its bank switches and varactors, which draw
no power, place it in the middle of that range.

The table gives the budget at each ratio from the model bench at tt
(``signoff sim signoff/cedrin.toml model --corner tt``, schematic noise
through the model's loop) in the two-core clean-clone CI run of commit
4514209.

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 16
     - N = 20
     - N = 24
   * - DCO frequency (GHz)
     - 4.0038
     - 4.9999
     - 5.9970
   * - DCO power (mW)
     - 0.604
     - 0.608
     - 0.610
   * - Fine step of the band (MHz)
     - 3.105
     - 4.590
     - 6.504
   * - Free-running DCO at 1 and 10 MHz, simulated (dBc/Hz)
     - -91.2, -112.1
     - -89.1, -110.0
     - -87.4, -108.4
   * - FoM at 1 and 10 MHz, simulated (dB)
     - 165.4, 166.4
     - 165.2, 166.1
     - 165.1, 166.1
   * - Free-running DCO at 1 and 10 MHz, floored (dBc/Hz)
     - -86.6, -106.9
     - -84.7, -105.0
     - -83.1, -103.5
   * - FoM at 1 and 10 MHz, floored (dB)
     - 160.9, 161.2
     - 160.9, 161.2
     - 160.8, 161.2
   * - DCO thermal and flicker noise, floored (ps rms)
     - 1.59
     - 1.54
     - 1.55
   * - Fine-bank quantisation (ps rms)
     - 1.98
     - 2.27
     - 2.71
   * - TDC quantisation, 7.1 ps tap (ps rms)
     - 0.62
     - 0.64
     - 0.64
   * - Reference buffer (ps rms)
     - 0.24
     - 0.25
     - 0.25
   * - Reference input, -150 dBc/Hz floor (ps rms)
     - 0.10
     - 0.10
     - 0.10
   * - Total, 10 kHz to 100 MHz (ps rms, limit 5, stretch 4)
     - 2.63
     - 2.83
     - 3.20
   * - Total without the floor (ps rms)
     - 2.27
     - 2.54
     - 2.94

The printed jitter is 3.20 ps at N = 24, an estimate of random jitter from
simulated sensitivities and device noise. The fine-bank term is the largest,
because below the bandwidth the loop's high-pass is of first order (a
Ki/Kp of 1/34 to 1/38 puts the integral zero a decade or more lower) and
the term's 1/f^2 density passes nearly flat. It grows with the ratio, since the fine step
grows faster than the carrier. The floor adds 0.26 to 0.36 ps, and the
floored figure of merit reads under 161.2 dB at 1 MHz where flicker adds to
the floor. The figure ``phase_noise_tt.png`` shows the phase noise by source
at N = 20, with the floored free-running DCO and the ring's thermal bound.
It is drawn by the noise budget in the model bench at tt when
``CEDRIN_PLOT_NOISE`` is set, and was last drawn on commit 865cfc6.

10. Loop
========

The loop is shown at each corner in the two runs of the specification's
two-run form, made by the loop bench (``signoff sim signoff/cedrin.toml loop
--corner C``). The settling run has an event-driven DCO and divider fitted by
the bench's own DCO runs at the corner, the reference buffer and TDC
event-driven as well, fitted by the bench's own TDC run, and the logic in
co-simulation. It starts from the preset codes about 120 ps from the set
point and runs until, over its last 16 cycles, the mean error lies within
half a tap and its slope within 0.02 tap a cycle. The lock rows come from it.
The count and sign rows come from runs with every analog block on
transistors (1,595 FinFETs). At tt that is the 31-cycle run from a 130 ps
start. At ss and ff the run starts in lock from the settled codes, and the
reference then steps 60 ps later at the second sample. The same deck is run
again without the step. The model, fitted to the same bench's readings with
its fine gain measured four codes either side of the preset, is run from the
same codes with and without the step. Each side's step response is its
stepped run less its unstepped twin, and the largest per-cycle difference of
the two responses over ten samples is given in % of the step (note "Loop:
model agreement from stepped and unstepped twins"). The settling run is
analysed to its last cycle, the 240th after its first, and its held cycles
are counted back from there. The table gives the loop bench's figures from
the two-core clean-clone CI run of commit d94b744 (schematic, DCO with held
bank nets), which printed the same figures as that of commit 3c135d0.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Settling run, cycles to the criterion
     - 48
     - 31
     - 62
     -
   * - Start error (ps)
     - 120.0
     - 120.0
     - 120.0
     - at least 100
   * - Cycles held in lock at the end, of 241
     - 221
     - 223
     - 219
     - at least 8
   * - Frequency over the held cycles (GHz)
     - 4.99997
     - 4.99993
     - 4.99997
     - 4.99 to 5.01
   * - Transistor runs, cycles checked
     - 30
     - 10 a run
     - 10 a run
     - at least 10
   * - Count errors, sign errors
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Sign checks that fired
     - 13
     - 6
     - 8
     -
   * - Model against transistors (% of the step)
     - 9.64
     - 16.10
     - 16.84
     - at most 20
   * - Reference spur (dBc)
     -
     - -63.62
     -
     - at most -35
   * - Bench CPU (s)
     - 1,442
     - 1,076
     - 1,247
     -

At ss the figure is set by samples 3 to 5 after the step and at ff by
samples 4 to 6, where the transistor run and the model answer the step one
or two fine codes apart for a few cycles. Before the bank nets were held, the same bench with the twins read
28.09% at ss and 10.07% at ff, and the old method 36.67% at ss (notes "Loop:
model agreement from stepped and unstepped twins" and "DCO bank nets floated
behind open switches").

The loop bench's runs write BAND_STEP as 127, which holds off the band-step
trial, because the settling run's event-driven DCO models the preset band
alone. At ff, 5.0 GHz lies at fine 95 of band 8, inside the trial region, and
the first run without the hold stopped when the trial left the band. The model
bench and the logic bench run the trial.

Up to commit 6975d10 the model agreement missed at ss (36.7%), because the
transistor DCO crept through the run: the inner nets of its open bank cells
floated and settled by leakage with a time constant of about 25 ns at 125 C
(note "Loop at ss: DCO inner nets still settling in the locked run"). Every
net of both banks is now held by the circuit (section 5 and note "DCO bank
nets floated behind open switches"), and the bench's start-state trials for
the open cells are gone. The DCO alone at ss and 125 C, coarse 28 and fine
54, then holds its frequency to 0.00001% over eighteen 8 ns windows after the
first.

The spur comes from the DCO's rising edges of the unstepped run at ss from
DIV edge 2 to DIV edge 10, eight reference periods after its first two
cycles. The window sets a frequency resolution of 31.25 MHz, so the 250 MHz
line is its eighth bin. The estimate weights the window's end edges by one
half (note "Loop: reference spur from an unsettled window").

The whole transistor run at tt also keeps the row held in lock on
transistors: 12 cycles at the end, inside the lock window of four taps. That
run has not settled. The figure ``lock_transient_tt.png`` shows it, one point
for each reference cycle (``signoff sim signoff/cedrin.toml loop --corner tt``
on commit 59eb499, schematic). The first sample came 130 ps late, the
proportional path raised the fine code by 5 at the first update, the error
crossed zero after about 72 ns and undershot to about -15 ps, which the slow
integral path (Ki = Kp/32) was still removing when the run ended. The figure
is generated by ``make lock`` from the bench's per-cycle table.

11. Power
=========

The power bench (``signoff sim signoff/cedrin.toml power --corner tt``,
schematic) runs the analog top at fixed codes with the reference running. It
reads 1.031 mW at 5.9970 GHz (coarse 25, fine 37) into the 100 fF load, and
1.049 mW at 5.9982 GHz with the wire load doubled (tt_w2), each averaged over
one reference period after 2.5 ns. That figure
covers the analog top, the code drivers and the clock buffers, and it is the
figure that the power row judges. The table adds the logic's power from the
routed design (section 7.8), which comes from a different tool and activity.
Both parts come from the two-core clean-clone CI run of commit 4d9d61d.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
     - From
   * - Analog top at 6.0 GHz, tt
     - 1.031
     - power bench, schematic
   * - Logic at 250 MHz, typical Liberty corner, 0.1 toggles a cycle
     - 0.975
     - flow bench, routed netlist with extracted parasitics
   * - Total
     - 2.01
     - against at most 32 mW

12. Margins with doubled wire load
==================================

No analog block of Cedrin is drawn, so twice the estimated wire load on every
local net (corners tt_w2, ss_w2 and ff_w2) stands in for layout. Section 3
gives the present design's figures at both wire loads. The table below is
that of the earlier design, with the DCO before its bank nets were held, and
is kept because its loop and model rows at twice the load have not been run
on the present DCO. Its first column and its block rows at twice the load
come from the two-core clean-clone CI run of commit 4ad094c, whose benches
repeat the ``signoff sim`` runs named in sections 4 to 11. Its loop and
model rows at twice the load come from ``python3 -m cedrin.sweep wire2``,
the generator behind ``make wire2``, recorded job by job in
``doc/sweeps/wire2_loop.csv`` (commit 4ad094c) and
``doc/sweeps/wire2_model.csv`` (commits 1fc3d29 and dba1866). Its last two
rows, the mismatch benches, hold for the present design, since the TDC and
divider have not changed since commit 5d44048. Their first column is the CI
run of commit 4ad094c, which the CI run of commit 3c135d0 repeats to the
last digit, and their second the same generator as recorded at commit
df1143d (``doc/sweeps/wire2_tdc_mismatch.csv`` and
``doc/sweeps/wire2_divider_mismatch.csv``). The logic rows have no wire load
and are left out.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Estimated wire load
     - Twice the wire load
   * - dco_low (GHz)
     - at most 4.0
     - 3.856 (ff)
     - 3.853 (ff_w2)
   * - dco_high (GHz)
     - at least 6.0
     - 7.570 (ss)
     - 6.605 (ss_w2)
   * - dco_overlap (%)
     - at least 30
     - 48.3 (ff)
     - 44.0 (ff_w2)
   * - dco_fine_dnl (LSB)
     - at most 0.5
     - 0.200 (ss)
     - 0.160 (ss_w2)
   * - divider_ratios, retiming margin
     - 0 wrong
     - 0, 78.6 ps (ss)
     - 0, 55.7 ps (ss_w2)
   * - tdc_span (ps)
     - at least 250
     - 348.9 (ff)
     - 451.5 (ff_w2)
   * - power (mW)
     - at most 32
     - 1.036 (tt)
     - 1.052 (tt_w2)
   * - lock_transistors_tt, cycles held at the end of the whole transistor run
     - at least 8
     - 13 (tt)
     - 14 (tt_w2)
   * - lock, cycles held in the settling run
     - at least 8
     - 61 (ff)
     - 31 (tt_w2), 64 (ss_w2), 47 (ff_w2)
   * - lock_start_error, lock_frequency
     - 100 ps, 4.99 to 5.01 GHz
     - 120.0 ps, 4.9998 GHz
     - 120.0 ps at each, 5.0001 GHz (tt_w2), 4.9997 GHz (ss_w2), 4.9998 GHz (ff_w2)
   * - lock_cycles_checked, count and sign errors
     - at least 10, 0, 0
     - 10, 0, 0 (ff)
     - 30 (tt_w2), 18 (ss_w2), 10 (ff_w2); 0, 0 at each
   * - model_agreement (% of the step)
     - at most 20
     - **36.7 (ss), not met**
     - 11.4 (tt_w2), 9.9 (ss_w2), 3.1 (ff_w2)
   * - ref_spur (dBc)
     - at most -35
     - -66.1 (ss)
     - -51.2 (ss_w2)
   * - bandwidth (MHz)
     - 4 to 16
     - 7.29 (ff)
     - 6.78 (tt_w2), 7.86 (ss_w2), 7.99 (ff_w2)
   * - peaking (dB)
     - under 3
     - 1.77 (ss)
     - 1.72 (tt_w2), 1.77 (ss_w2), 1.72 (ff_w2)
   * - jitter (ps rms, estimate)
     - at most 5
     - 2.46 (tt)
     - 2.35 (tt_w2)
   * - drift_slips, drift_error (UI), 10 ms ramp
     - 0, at most 0.2
     - 0, 0.0085 (ss)
     - 0, 0.0121 (tt_w2), 0.0039 (ss_w2), 0.0072 (ff_w2)
   * - cold_start (us)
     - at most 20
     - 8.37 (ss)
     - 7.98 (tt_w2), 8.64 (ss_w2), 7.32 (ff_w2)
   * - tdc_span_mismatch (ps), tdc_dnl_mismatch (LSB)
     - at least 250, at most 1.0
     - 345.5, 0.620 (ff)
     - 448.8, 0.830 (ff_w2)
   * - divider_mismatch, retiming margin
     - 0 wrong
     - 0, 75.99 ps (ss)
     - 0, 51.35 ps (ss_w2)

Every block row keeps its margin at twice the wire load. On the earlier DCO
the range top fell by 13% and the overlap by 4 points. On the present DCO
the range top falls by 11%, from 7.456 to 6.655 GHz at ss, and the overlap
at -40 C rises by 2.4 points, from 28.4 to 30.8% (section 5). The TDC's tap lengthens by 29% at ff, which
widens its span, and the divider's retiming margin falls by 29% at ss, from
78.55 to 55.67 ps in the CI run of commit 3c135d0.

The loop holds every lock row at tt_w2, ss_w2 and ff_w2, and meets the model
agreement at each of them. It needed two mends first. At ss_w2 the TDC
fitting run read a settling line, because its first sample came 0.5 ns after
the supply started (note "Loop bench at ss_w2: TDC fitting run read a
settling line"), and it now comes at 1.5 ns. Then at ss_w2 and at tt_w2 the
transistor run started about one DCO period off, because the whole analog
top counted a different DCO edge first than the DCO and divider alone, from
whose run the bench places REF (note "Loop bench at twice the wire load: REF
placed one DCO period off"). The bench now checks the first DIV edge of each
transistor run and runs it again on its own edge when it is off, which it did
at both corners. The agreement at ss_w2 (9.9%) is far better than at ss
(36.7% to 43.0%), and these runs do not explain why. Each loop job exits 1
only because rows stated at another corner (the whole transistor run at tt,
the spur at ss) are not printed there. The loop at ff_w2 ran in the session
before, on the code before the balanced start of the open bank cells.

The model bench at ss_w2 first stopped in its fit, because its analog-top
calibration run ended 0.8 ns after the last START and the line at ss_w2 needs
about as long (note "Model bench at ss_w2: calibration run ended before the
line did"). With the run 1.2 ns long it ran to its end. The model bench at
tt_w2, ss_w2 and ff_w2 ran from ``python3 -m cedrin.sweep wire2 --only
model`` (``doc/sweeps/wire2_model.csv``). It exits 1 at each of them only
because the jitter rows are stated at tt and are not printed there. The
mismatch benches at ff_w2 and ss_w2 ran from the same generator with the
ten seeds of CI. At ff_w2 the TDC mismatch bench read a least span of
448.8 ps and a largest DNL of 0.830 LSB, against 0.924 LSB from a run made
before its sweeps were narrowed, with the same circuit.

The table gives the runs outside CI at the two crossings, slow and cold (ss
models, 0.665 V, -40 C) and fast, hot and low (ff models, 0.665 V, 125 C), from
``python3 -m cedrin.sweep crossings``, the generator behind ``make crossings``
(records in ``doc/sweeps/crossings_*.csv``). The DCO row was recorded with
``python3 -m cedrin.sweep crossings --only dco`` on commit e8e24ef, on the
present DCO, and the TDC and loop rows at commit 1fc3d29. The loop row is
therefore of the DCO before its bank nets were held and was not run again,
while the TDC row holds for the present TDC.

.. list-table::
   :header-rows: 1

   * - Bench
     - Slow and cold
     - Fast, hot and low
   * - DCO: f_min, f_max (GHz), overlap (%), DNL (LSB)
     - 1.578, 8.915, **28.4, not met**, 0.172
     - 2.698, 11.61, 73.8, 0.186
   * - TDC: span (ps), tap (ps), code errors
     - 521.9, 8.15, 0
     - 446.7, 6.98, 0
   * - Loop: cycles held, cycles checked, count and sign errors, agreement
     - 66, 18, 0 and 0, **30.9% of the step, not met**
     - 36, 10, 0 and 0, 12.6% of the step

Every block works at both crossings. The DCO misses the overlap row at slow
and cold (section 5), where its band step reaches 91.0 fine codes, and CI
now judges that case at ss and ss_w2 through the DCO bench's reads at
-40 C. At 20 ps steps the TDC bench stopped at
the slow and cold crossing with its time step collapsed, and it now holds its
steps to 10 ps at every corner (note "TDC testbench stopped at ff_w2 once the
samplers regenerate"). The hundred-seed sweep of the divider mismatch bench
(``python3 -m cedrin.sweep mismatch100 --only divider_mismatch``) is in
section 4. The hundred-seed sweep of the TDC mismatch bench
(``python3 -m cedrin.sweep mismatch100 --only tdc_mismatch``, ff, schematic,
slices of five seeds) ran all hundred seeds, the last two slices in a later
session on the same circuit and bench. The least span was 341.9 ps
(seed 14, against at least 250 ps) and the largest DNL 0.699 LSB (seed 21,
against at most 1), so every seed meets both rows. No word held an undecided
bit at the logic's read, and 38 seeds left one to
five of the 128 fine-sweep samples undecided, at most five in seed 21. Each
slice of five seeds exits 1 on the ten-seed row, which judges a run in CI.
The seeds are recorded in ``doc/sweeps/mismatch100_tdc_mismatch.csv``.

13. Open items
==============

Every row of the specification that is not met yet, and every part not built
yet, is listed with its reason in the project's open-items list, which CI
prints after each run. The table gives them at this release. The logic size
comes from the flow's synthesis and the flow bench in the two-core CI run of
commit 4d9d61d (section 7.8), the CI time from the two-core CI run of commit b5ba46a, the flow fault's hold slack from flow runs outside signoff on
the logic of commit 9fb3852, the sampler's figure from the hundred-seed
sweep of section 12, on the present TDC, and the band overlap from the DCO
bench at ss with the bench of commit e8e24ef (section 5).

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Reason
   * - Band overlap at slow and cold (row dco_overlap)
     - 28.4% at ss and -40 C, against at least 30%
     - The varactor fine step falls at slow and cold, so the band step
       reaches 91.0 fine codes. Five wider fine ranges met 31.8 to 40.6%
       but took the model's coarse-step hit at ss to 8.5 to 11.0 taps,
       against 8, because the logic converts a band step with the fine
       gain at the locked code alone. The mean gain over the step's span
       is logic that is not built (note "DCO band overlap under 30% at
       slow and cold").
   * - Flow CPU and logic size
     - 1,892 s of flow bench CPU on one thread, against 25 minutes, on
       8,913 cells after synthesis (7,000 planned)
     - The band-step estimate, the stored steps, the clk_fb watch, the
       base's rescale and the second open cycle of the step correction
       added about 2,000 cells to the 6,987 of commit 428c474. Detailed
       routing takes most of the CPU (note "Logic: cell count at
       synthesis", section 3).
   * - CI time on two cores
     - 132 minutes, over CI's stop at 120 and the 105 planned; 252 minutes
       of bench CPU for the spec rows, against 200
     - On unchanged code the benches read from 19% less to 36% more CPU
       than in the run of commit 4d9d61d (109 minutes, 206 minutes of bench
       CPU), the loop bench 25% and the flow 21% more, while the DCO bench
       does 1.1% less work than before (note "CI time on two cores",
       section 13).
       The CPU to take out is in the loop and flow benches, which hold over
       half of it.
   * - Planted flow fault
     - fast hold +5.3 ps with repair at the slow corner alone (18.1 ps with
       both corners)
     - Repair at the slow corner with its 20 ps hold margin also covers the
       fast corner, so the patch is not caught and has no fault entry. A
       smaller margin would weaken the design. The release-only fault of the
       DIV low time written in ns stands for the flow instead.
   * - TDC sampler
     - one to five of 128 fine-sweep samples undecided in 38 of 100 seeds
     - The n keeper leaves a precharge node just above the sense inverter's
       trip point near a set point (section 6). No word bit was undecided at
       the logic's read, and a p keeper is not built.
