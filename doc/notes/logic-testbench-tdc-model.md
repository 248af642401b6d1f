# Logic: testbench TDC word held for two samples

## 1. Symptom

The first run of `tb/ctrl_tb.sv` measured twice the expected integral step
(2048 against 1024 in Q7.8 at N = 20), and the four-sample loss-of-lock case
never set lol.

## 2. Cause

The testbench drove a TDC word and left it in place, so the next falling
edge of clk_fb read it again, and a check placed after a rising edge let an
idle sample slip into a run of saturated ones. The logic was right in both
cases.

## 3. Fix

The TDC model in the testbench takes a scheduled word at each rising edge of
clk_fb and falls back to the code-32 word afterwards, like a TDC that makes
one sample per DIV edge. Each case schedules exactly the samples it means.

## 4. Run

`make tb` before and after the change. After it, 69 checks pass and none
fail.
