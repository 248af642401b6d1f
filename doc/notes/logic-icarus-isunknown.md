# Logic: $isunknown misreports a wide concatenation in Icarus

## 1. Symptom

The testbench counted unknown outputs from the middle of the gain cases on,
although every bit it printed at the same instant was 0 or 1. `$isunknown`
of each output alone returned 0.

## 2. Cause

In Icarus 13, `$isunknown` of an 86-bit concatenation returned 1 for some
known values.

## 3. Fix

The outputs are gathered in one packed signal (`observed`), and a reduction
XOR compared with `1'bx` detects an unknown bit. A copy of the logic with the
reset of `lol` removed gave 1,854 unknown samples, so the check still fails
when it should.

## 4. Run

`make tb` (Icarus 13.0).
