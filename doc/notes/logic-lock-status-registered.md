# Logic: registered lock falls a cycle after lol

Describes commit 98f2cb4 before its fix, which landed in the same commit.

## 1. Symptom

With lock and cal_fail registered in clk_fb, the logic bench's case
`frequency_step` failed its check that lol is set and lock low after a 10%
frequency step: lol rose after 8 reference cycles while lock still read 1.

## 2. Cause

lol is a flop set on the edge that detects the loss. The new lock flop took
the lock decode of the state registers, so it fell one clk_fb cycle later,
and both crossed through the same synchroniser.

## 3. Fix

The lock flop takes the next values, the lock detector's next state and the
sequencer's next state, so lock falls on the same edge that sets lol.
cal_fail takes the next state the same way. Neither decode reaches the
synchroniser unregistered.

## 4. Run

`python3 -m cedrin.logic_bench` passed every case and `make tb` passed 91
checks.
