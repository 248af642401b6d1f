# Logic: loss-of-lock count through a coarse step

Describes commit edbe8ca; the logic was reduced at 3bf6266 and 5ac9ae5, and the two-core CI run of 3c135d0 gave the same ramp figures at tt.

## 1. Symptom

With the first form of the wide-sample count, the model bench at tt gave 469
cycle slips in the 10 ms drift ramp and 609 in the 5 ms ramp, with 87 and 108
coarse steps and four losses of lock, where the logic before it gave no slip
and two coarse steps. The logic bench passed every case.

## 2. Cause

At -40 C the band-step trial right after lock (coarse 19 to 20, fine 105 to
41, nominal step 64) left about 68 ps (10 taps) of phase error, which the PI
filter took out over about 30 samples. The count ran through those samples,
reached 32 and dropped lock, and the restarted band search slipped cycles at
every band. The logic bench's test fit lands its trial within a few codes,
so none of its cases reached the count.

## 3. Fix

The count holds, and cannot drop lock, for the 64 cycles after a coarse step,
as the earlier run of wide samples did. Coarse steps in lock still need eight
good samples in a row, so a run of wide samples broken by lone good ones
cannot hold the count off with steps.

## 4. Run

The model runner built from the fixed logic, with the tt fit of the model
bench (`+case=ramp +ratio=20`), gave no slip, two coarse steps and a peak
error of 0.0168 UI in 10 ms and 0.0164 UI in 5 ms. `python3 -m
cedrin.logic_bench` passed every case, `broken_run` still setting lol at its
34th sample, and `make tb` passed 91 checks.
