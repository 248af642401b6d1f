# Logic: windup cases of the testbench stepped the coarse code

## 1. Symptom

After drift tracking was added, `make tb` failed the two windup checks: the
fine code read 53 with coarse 12 where 125 with coarse 11 was expected.

## 2. Cause

The case holds the fine code at 127 and then reads the integrator through
ten idle samples at code 32. With the testbench's lock count of 8 those
samples declare lock, and a locked loop with the fine code above 114 takes
a drift step. The logic was right.

## 3. Fix

The windup case sets the lock count to 1,000 for its duration, so the codes
stay at the rails it tests.

## 4. Run

`make tb` (Icarus 13.0): 85 checks pass.
