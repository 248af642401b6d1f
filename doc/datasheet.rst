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

This release holds the whole loop on transistors at the typical corner,
started in tracking from preset codes. The start-up sequencer, band search,
calibration and drift tracking, the real-number model and the corners of the
loop come in the next release.

2. Blocks
=========

Each analog block is one hand-written subcircuit. The table lists them with
their device counts, as counted by the loop bench.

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
     - three starved inverters at twice the minimum length; 5-bit coarse
       bank on every node; 127 identical fine units on one node
     - 166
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
     - 64 inverter taps, nine-device TSPC samplers, matched input
       multiplexers
     - 732
   * - outdrv
     - VDD VSS IN OUT
     - three tapered inverters into 100 fF
     - 6

A code port of the DCO held high switches its capacitance in. Each code bit
is driven by one kit inverter, so the logic's codes rise with frequency.

3. Divider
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

4. Results
==========

The table of results, with the run that made each figure, is kept in the
project's README so that it is written once. Every figure there is from the
schematic: pre-layout SPICE with 0.15 fF of wire on every local net. The
power figure covers the analog top, code drivers and clock buffers, and not
the logic, which has no transistor netlist yet.

Two figures of the DCO bench bear on the loop at tt: the fine step at
5.0 GHz is 3.65 MHz, and a band step is 72 fine codes. The loop bench reads
its own DCO and TDC before each run and sets Kp for a phase gain of 0.125
from them (a 7.2 ps tap gave Kp = 0.314, register 80, and Ki register 2).

5. Open items
=============

Every row of the specification that is not met yet, and every part not built
yet, is listed with its reason in the project's open-items list, which CI
prints after each run.
