# Logic: serial preset gains reached the loop late

## 1. Symptom

With the preset gains first formed in free-running rounds of ten cycles,
`make tb` failed 5 of 91 checks: the gain checks at N = 16, 20 and 24 read
the previous gains (Kp giving fine 70 against 88 at N = 20, for example).

## 2. Cause

Each round took its operands at its start, so a gain or ratio written during
a round reached the loop only at the end of the next, up to 20 cycles after
the write crossed to clk_fb. The testbench starts tracking about 17 cycles
after its last gain write, as the model runner does about 20 cycles after
its KI write.

## 3. Fix

A round starts again whenever the ratio or a preset gain differs from the
operands it took, and the gain registers load only from a round that ended
unchanged. The new gains reach the loop ten cycles after the last change.
The operands taken are compared only after the first cycle of a round, since
they hold no value before the first round starts.

## 4. Run

`make tb` passed 91 checks and `python3 -m cedrin.logic_bench` every case.
