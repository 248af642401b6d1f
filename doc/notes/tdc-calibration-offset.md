# TDC calibration read the START-to-STOP offset as part of the period

Describes commit 18eca26; the TDC gained its STOP wire and regenerating samplers at 5d44048, which moved the offset to -26.1 ps at tt.

## 1. Symptom

Calibration fed the line from DIV and sampled it with DIV_LATE, one DCO period later, and took the code as the period in taps. The code also held the TDC's START-to-STOP offset of about -16.7 ps at tt (-22.5 ps at ff, hot and low supply), so the measured period was 8 to 10% long, and the loop gain normalised from it was off by as much.

## 2. Cause

START reaches tap 0 through one inverter (the line head), while STOP reaches the samplers through three (fanouts 4, 4 and 10). The difference is a fixed offset that no single calibration reading can separate from the period.

## 3. Fix

The analog top gains an input LLATE after LCAL. It drives a select in front of the TDC's STOP_CAL input, through two kit inverters as LCAL does. The select is two identical clocked inverters on one node (one fed by DIV, one by DIV_LATE) followed by an inverter, so both readings pass through the same devices. The logic reads the offset with LLATE low (STOP_CAL from DIV) and the offset plus one period with LLATE high, and subtracts.

DIV_LATE must land exactly one DCO period after DIV, so its flop must see the load of DIV's flop. DIV_LATE therefore carries a copy of each load on DIV, held in the same state: two copies of the TDC's input select, a kit BUFx2 standing in for the clock buffer, and a copy of the DIV_LATE flop's input switch. Each net drives one leg of the new select.

The table lists the delays from a scratch run of the analog top at tt, schematic, at coarse 22, fine 71 and N = 20 (5.0 GHz), with CAL high, once with LLATE low and once high, 17 ns each with a 3 ps step limit. Each row is one DIV cycle after the start-up.

| DCO period (ps) | Flop delay, DIV / DIV_LATE (ps) | Select input to STOP_CAL, DIV / DIV_LATE leg (ps) | Select input to sampler clock (ps) | Difference of the two readings less the period (ps) |
|---|---|---|---|---|
| 200.097 | 13.02 / 13.10 | 14.08 / 14.17 | 48.69 / 49.36 | 0.76 |
| 200.209 | 13.00 / 13.07 | 14.05 / 14.19 | 48.64 / 49.37 | 0.79 |
| 200.312 | 13.01 / 13.04 | 14.03 / 14.15 | 48.74 / 49.36 | 0.65 |
| 200.286 | 13.10 / 13.05 | 14.00 / 14.12 | 48.80 / 49.41 | 0.56 |

The two flops launch their edges within 0.09 ps of each other and the two select legs differ by 0.1 to 0.14 ps. The rest of the difference, about 0.6 ps, arises inside the TDC between STOP_CAL and the sampler clock, where the same path runs with the line at tap 5 in one reading and at tap 33 in the other. The period then reads 0.3 to 0.4% long before quantisation at tt, against 8 to 10% before. The codes were 5 with LLATE low and 33 with LLATE high.

The same pair of runs at ff, at coarse 1, fine 84 and N = 16 (4.0 GHz, the longest period at the corner with the shortest span), gave the table below.

| DCO period (ps) | Flop delay, DIV / DIV_LATE (ps) | Select input to STOP_CAL, DIV / DIV_LATE leg (ps) | Select input to sampler clock (ps) | Difference of the two readings less the period (ps) |
|---|---|---|---|---|
| 250.238 | 10.30 / 10.32 | 10.65 / 10.71 | 38.00 / 38.40 | 0.42 |
| 250.249 | 10.31 / 10.33 | 10.71 / 10.79 | 37.96 / 38.50 | 0.56 |
| 250.236 | 10.29 / 10.31 | 10.64 / 10.72 | 37.97 / 38.35 | 0.39 |

At ff the period reads 0.16 to 0.22% long before quantisation.

The calibration readings pass two more gates on the STOP side than the normal path, so their offset is larger than the normal one. This keeps the offset reading clear of code 0 (code 5 at tt and at ff), and the period reading stays inside the span (code 33 at 5.0 GHz and tt, code 51 at 4.0 GHz and ff). The crossings were not run.

## 4. Run

Scratch decks of the analog top netlist (every block on transistors and the kit's INVx1 and BUFx2 netlists) at tt (25 C, 0.70 V, 3 ps step limit, 17 ns) and at ff (-40 C, 0.735 V, 2 ps step limit after a 3 ps run stopped with "timestep too small" at 0.49 ns, 13 ns), with LLATE held low and held high, reading every DIV, DIV_LATE, OUT_DIV, STOP_CAL and sampler clock crossing at mid-supply and the TDC word 1.5 ns after each DIV edge.
