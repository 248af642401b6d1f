# Loop: TDC words read one DIV edge late

## 1. Symptom

In the locked run at ss the reference step falls on DIV edge 9 (error -83.9 ps, where edge 8 read -20.7 ps), but the per-cycle table of the loop bench showed the step's TDC code (24) on edge 10. Edge 0 showed the word of the divider's start-up edge, which decodes to 32 as an empty word does. A PI sign check added to the analysis (note "Loop: sign check blind to the proportional path") then flagged the correct loop at cycle 17, where the fine code rose by one code on TDC errors of -6 and -6 as read.

## 2. Cause

Since the logic reads the TDC word through a latch open while clk_fb is high, its `tdc_code` port is registered on the clk_fb rising edge, as the DCO codes are. The word of DIV edge n therefore reaches the port at DIV edge n + 1. DIV is high for about 1.6 ns at 5 GHz, so the bench, which read the port 200 ps after the clk_fb falling edge of the same period, read the word of edge n - 1. The first code printed was the word of the divider's start-up edge, and the integrator check paired each fine code with the word two edges before it. The analysis tests did not see it, because their synthetic logic showed the word on the falling edge.

## 3. Fix

The bench reads the word of DIV edge n 200 ps after the clk_fb falling edge of period n + 1. The sign checks use the cycles whose word the port has shown before the run ends, and the last one or two words of a run are written as -1 in the per-cycle table. The synthetic logic of the analysis tests shows each word on the next rising edge, as the RTL does.

## 4. Run

`signoff sim signoff/cedrin.toml loop --corner ss`, schematic, commit 6975d10, with its `loop.dat` analysed again by the corrected bench. The codes then follow the errors edge by edge (32 at +2.0 ps, 31 at -8.4 ps, 24 at -83.9 ps on edge 9), and both sign checks pass.
