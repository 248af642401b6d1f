# TDC sampler left bits undecided at the logic's read

## 1. Symptom

In the first mismatch run at ff (seed 1, nine-device TSPC samplers), 12 of the 256 fine-sweep samples, each within a tap of its sampler's set point, still sat between 20% and 80% of the supply at the logic's read, 1.34 ns after the clock. Eleven of them were on rising taps (odd bits), with Q between 0.15 and 0.55 V, and Q had not moved between 150 ps and 250 ps after the clock. The word of the same seed's whole-TDC run had no undecided bit, because its STOP edge lay on no set point. A nominal pair of stages swept in 0.1 ps steps over 24 ps at ff gave one undecided sample on the odd stage (Q at 0.46 V, 4.53 ps before the clock), so the window is about 0.1 ps wide without mismatch and about 0.4 ps wide with it.

## 2. Cause

On a rising tap, x falls through the input n device. When the clock rises while x is falling, the precharge stage starts to discharge y and stops when x turns its device off, and y keeps the charge that is left. Nothing in the nine-device sampler pulls y to either rail afterwards, so Q stays near mid-supply until the next precharge.

## 3. Fix

Each sampler gains a sense inverter on y (yb) and a keeper n device from y to the clocked foot, gated by yb. While y is precharged, yb is low and the keeper is off, so the keeper does not take part in the decision. A y left below the sense inverter's trip point turns yb on and is pulled to ground. The sense inverter's p device has two fins, so its trip point lies above the output stage's, and a y left above it gives a Q near ground. The keeper has twice the minimum length, so it stays weaker than the evaluating stack. The sampler grows from nine to twelve FinFETs and the TDC from 732 to 924.

The nominal pair, run again with the regenerating samplers, had no undecided sample in the 0.1 ps sweep. Its set points moved from 5.07 to 5.29 ps (even stage) and from -4.53 to -5.81 ps (odd stage), so the two polarities now lie 11.1 ps apart against two taps of 10.9 ps, where they lay 9.6 ps apart before. The testbench codes at tt and ff did not change, and the stage pitch of the STOP wire grew from 0.5 um to 0.63 um with the three devices.

With the regenerating samplers, the mismatch bench gave the figures in the table (schematic, ten seeds, `signoff sim signoff/cedrin.toml tdc_mismatch --corner C`). The undecided samples are those of the fine sweep at the logic's read; no whole-TDC word had an undecided bit.

| Corner | Least span (ps) | Largest DNL (LSB) | Undecided fine-sweep samples (of 2,560) | Seeds whose word differs by more than one code from the transitions |
|---|---|---|---|---|
| ff | 346.00 (seed 7) | 0.618 (seed 2) | 2 (seeds 2 and 10) | 0 |
| ff_w2 | 449.27 (seed 7) | 0.924 (seed 5) | 2 (seeds 2 and 5) | 0 |

The keeper only pulls y down, so a y left just above the sense inverter's trip point is not regenerated. Seed 2 at ff kept one such sample: stage 57 (a rising tap), with its clock 6.4 ps before its tap's arrival, held Q at 0.26 to 0.28 V from 250 ps to 1.3 ns after the clock. A p keeper from VDD to y, gated by yb, would close the loop so that y regenerates both ways, but it also opposes every evaluation, so it needs its own sweep of the set points and was not run.

The table gives the testbench figures of the design as it stands (schematic, `signoff sim signoff/cedrin.toml tdc --corner C`, with the 20 ps step limit of the note "TDC testbench stopped at ff_w2 once the samplers regenerate"). The STOP skew is the time from the driver's entry in the middle to the sampler clocks at the line's ends.

| Corner | Tap (ps) | Span (ps) | Offset (ps) | STOP skew, tap 0 / tap 63 end (ps) | Codes of the five cycles | Undecided bits | Power (mW) | Accepted time points | Analysis CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.089 | 453.67 | -26.09 | 6.26 / 6.30 | 10, 0, 64, 39, 51 | 0 | 0.0160 | 3,351 | 137 |
| ff | 5.452 | 348.92 | -23.92 | 7.02 / 7.07 | 12, 0, 64, 51, 64 | 0 | 0.0192 | 3,588 | 143 |
| ff_w2 | 7.055 | 451.50 | -24.95 | 9.61 / 9.64 | 10, 0, 64, 39, 51 | 0 | 0.0261 | 3,864 | 129 |

Before the STOP wire and the regeneration, the same testbench took 2,862 time points and 95 s at tt and 3,042 time points and 85 s at ff, on a quieter machine. The time points grew by 17 and 18%. The CPU figures above were taken with eight ngspice jobs on the eight cores.

## 4. Run

`CEDRIN_SEEDS=2 signoff sim signoff/cedrin.toml tdc_mismatch --corner ff` in a copy of the tree (seed 1 completed), the pair deck (two stages, a one-fin data inverter, a one-fin clock inverter a stage, kit INVx1 loads, 240 cycles of 1.9 ns, 7 ps step limit, and 5 ps for the regenerating pair after its 7 ps run stopped with a time step too small) at ff with both samplers, and `signoff sim signoff/cedrin.toml tdc --corner tt` and `--corner ff` after the change, all on the schematic.
