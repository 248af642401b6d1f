# TDC testbench: time step collapse and operating point

## 1. Symptom

The first decks of the whole TDC stopped with "Timestep too small" at the
first START edge whenever the largest step was above about 4 ps, and at the
fast corner even with 4 ps, during the supply ramp. The DC operating point
also failed (gmin and source stepping) once the 64 outputs were loaded by
kit inverters.

## 2. Cause

ngspice's default charge tolerance (chgtol, 1e-14 C) is a hundred times the
charge on a 0.15 fF node at 0.7 V, so the truncation-error control hardly
limits the step on the femtofarad nodes of the sampler and the input
multiplexer. After a long step Newton failed at every shorter one. A
bisection on a two-stage line showed the failure only with series p devices
present (the multiplexer's pull-up and the sampler's input stack). At DC, the TSPC
outputs float while STOP is low and are set only by leakage, which the
loaded outputs made too ill-conditioned to solve.

## 3. Fix

The testbench sets `.option method=trap chgtol=1e-17`, ramps both supplies
from zero in 100 ps and starts the transient with `uic`, so no DC solution is
needed. The step then follows the edges (about 1.2 ps on the line, up to the
50 ps limit between edges). Against a 0.5 ps fixed-step run the tap delay
moved by 0.6% (6.272 ps against 6.234 ps on the first prototype). A charge
tolerance of 3e-17 failed again at typical.

## 4. Run

Prototype testbench of the whole TDC at tt and ff (schematic), maximum step
4, 10 and 20 ps, with and without chgtol; the final testbench at tt, ss and
ff through signoff.
