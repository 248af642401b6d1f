# Logic: cell count at synthesis

## 1. Design

The logic was reduced in six steps, each checked with `make tb`, `make
rtl-lint` and `python3 -m cedrin.logic_bench` before the next. The changes
that carry most of the saving are these:

- The band-step table holds five entries, one for each kind of coarse
  boundary. Boundary b to b + 1 toggles the trailing ones of b and the bit
  above, so in the binary bank its step depends only on their number (0 to
  4). A measured step replaces the entry of its kind.
- The integrator has 13 fraction bits (Q7.13) and the signed datapath 24
  bits. Kp at 2^-8 and Ki = Kp/32 at 2^-13 stay exact for the calibrated
  gains.
- Each product takes the code in base-4 digits (bits 1:0, 3:2 and 6:4), so 3X
  is the only multiple that needs a sum.
- The preset gains are formed one bit of the ratio's scale a cycle and held
  in registers. A round restarts whenever the ratio or a preset gain changes,
  so the loop has the new gains ten cycles after the last change.
- A coarse step in lock is decided from the samples before the current one,
  so the PI update has one integrator base.
- The coarse-step correction uses the previous sample's proportional sum,
  kept in a register, and runs through the proportional adder in the cycle
  that corrects, instead of a 25 x 7 product and an adder of its own.
- The control is the clamped integrator plus the proportional sum, which
  drops the (Ki + Kp) product and its multiples.
- Registers that the sequencer writes before it reads them take no reset.

## 2. Results

The counts below are the `cells` line of `synth_stat.txt` after
`CEDRIN_FLOW_WORK=$PWD/build/flow flow/run.sh synth`, run in the project root
with the stock flow and `flow/config.mk` unchanged. The tie cells and the
timing figures come from `flow/run.sh floorplan` on the same build
(`2_1_floorplan.log` and `2_floorplan_final.rpt`, wire-load estimates before
placement).

| Logic | Cells | Tie-high cells | clk_fb period_min (ps) |
|---|---|---|---|
| Before (efcdffe) | 15,497 | 1,126 | 4,807 |
| Five-entry table, Q7.13, one base, step correction from the previous proportional sum, no reset on data registers | 10,638 | not run | not run |
| Base-4 code digits | 10,077 | not run | not run |
| Serial preset gains (3bf6266) | 9,586 | not run | not run |
| Frequency-step moves as shifts | 9,546 | 653 | 3,723 |
| Control as clamped integrator plus proportional sum (5ac9ae5) | 8,727 | 653 | 4,055 |

Before placement the worst endpoint in both is the reset recovery of the
sample-valid flop (-2,233 ps before, -381 ps after). Before, 176 endpoints
failed setup at this stage, and after, only that one. The routed flow bench
(`python3 -m cedrin.flow_bench`) was run on the smaller logic later, and
its figures are in the note "Flow bench over its CPU budget", section 4.

Replacing the Kogge-Stone carry tree of the late sums with a plain `+` gave
9,650 cells against 9,546, so the prefix adder stays.

The target of 7,000 cells was not reached. Most of what remains is storage
(652 flops with reset, 276 without, 64 latches), of which the register
crossing and the read-back snapshot in `cedrin_ctrl` hold about 350 flops,
and the two four-operand sums of the PI update.
