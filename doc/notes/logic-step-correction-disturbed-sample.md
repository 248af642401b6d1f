# Logic: coarse-step correction from a disturbed sample

Describes commit 98f2cb4 and the fix in 354152d.

## 1. Symptom

With the band step estimated before the first coarse step, the logic
bench's case `drift_sparse` failed: 28 coarse steps and 6,996 reference
cycles unlocked. Lock was lost 9 cycles after a drift step from coarse 22
to 21, and the restarted band search climbed from band 0 while the DCO
factor ramp went on. Every other case passed.

## 2. Cause

The case forces e = +20 on one sample in 32. Cold lock now comes about
8 us later (the band-pair counts), which moved the forced samples against
the drift steps, so one landed on the sample after the step's first open
cycle. The step correction read it as a phase change of about 20 codes,
set the integrator about 38 fine codes off, and the next four samples
saturated. The logic before the change had the same hazard, but its forced
samples missed that cycle.

## 3. Fix

The correction is made only for a phase change of 2 to 16 codes. 16 codes
is a stored-step error of about 30 fine codes at G = 0.53, beyond what the
estimate or a BAND_STEP write leaves. A larger change is taken as a
disturbed sample and the integrator is kept, and a real error that large
still ends in loss of lock and a restart.

## 4. Run

`python3 -m cedrin.logic_bench` passed every case, with `drift_sparse`
taking 2 or more drift steps and holding lock, and `trial_error` (a
BAND_STEP write 20 codes off) still correcting its step.
