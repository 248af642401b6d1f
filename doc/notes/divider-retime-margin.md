# Retiming margin with one-fin cells

## 1. Symptom

With cell sizes of 2, 1, 1 and 1 fins and every OUT inverter at the cell's size, out3 rose only 38 ps before the DCO edge that retimes it, at ss and 7.0 GHz (ratio 31). The four cells took 18, 28, 30 and 29 ps, a 104 ps ripple in a 143 ps period. The ratio still counted, but mismatch, a slower DCO tap buffer or a wire load above the estimate could have moved the capture to the next DCO edge.

## 2. Cause

The OUT inverter of a one-fin cell drives the next cell's clock input, about ten fins of gate plus the wire load, so each one-fin cell adds about 29 ps to the ripple.

## 3. Fix

The variants below were run in the same scratch deck at ss, 7.0 GHz and ratio 31. The margin is the time from the rise of out3 to the capturing DCO edge.

| Cell fins | OUT inverter | Margin (ps) |
|---|---|---|
| 2, 1, 1, 1 | cell size | 38.6 |
| 2, 2, 2, 2 | cell size | 61.5 |
| 3, 2, 1, 1 | cell size | 50.5 |
| 2, 1, 1, 1 | twice cell size | 58.2 |
| 3, 2, 1, 1 | twice cell size | 67.2 |
| 2, 2, 1, 1 | twice cell size | 64.6 |

The design uses 2, 2, 1 and 1 fins with the OUT inverter at twice the cell's size. It gives almost the margin of the 3-fin first cell with less load on the DCO tap buffer. The divider bench prints the margin as retime_margin_ps. It read 63.8 ps at ss over ratios 25 to 31 at 7.0 GHz, and 78.5 ps over ratios 16 to 24 at 6.3 GHz.
