# Logic testbench: band-pair counts on a fixed clk_fb

Describes commit 98f2cb4.

## 1. Symptom

`make tb` failed 5 of 91 checks in the sequence test. The sequencer ended in
cal_fail in the band search instead of reaching the TDC calibration states.

## 2. Cause

The testbench clocks clk_fb at the reference period whatever the codes. The
band search now counts DCO cycles in two neighbouring bands and ends in
cal_fail when the upper one does not run faster, which is the right answer
for a clock that does not follow the coarse code.

## 3. Fix

The sequence test shortens clk_fb by 20 ps a band, so the pair differs by
about 5 DIV counts, and allows 4,000 cycles for the longer search. The check
that codes change only on clk_fb's rising edge compares against the last
rising edge instead of a multiple of the reference period.

## 4. Run

`make tb` passed 91 checks.
