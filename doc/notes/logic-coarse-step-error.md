# Logic: a coarse step with a few codes of band-step error dropped lock

Describes commit 66448ca; the run-length rule gave way to an up/down count at ec9c6ab, and the band-step table holds five boundary kinds since 3bf6266.

## 1. Symptom

With BAND_STEP written 5 codes away from the fit's 72 before the band-step
trial, the logic bench's `trial_mid` case lost lock at the trial, restarted
the sequencer and climbed from coarse 0 again. At 10 and 20 codes away the
same happened, with |e| up to 32.

## 2. Cause

The trial, like every drift step, moved the integrator by the stored band
step and left the rest to the PI filter. A frequency error of d fine codes
holds the phase near d / Kp codes (16 codes for d = 5 at Kp = 0.3) until the
integral path, at Ki = Kp/32, has taken it out, which lasts well over 32
samples. The loss-of-lock rule for a run of 32 samples with |e| of 4 or more
then fired.

## 3. Fix

A coarse step in tracking now opens the loop for two cycles. The phase
change over the first, D codes, gives the frequency error of the step, and
when |D| is 2 or more the integrator is set to the applied fine code plus
8 Kp D (1/G is 8 Kp at alpha = 0.125). The run-length rule waits until 64
cycles after a coarse step. Unmeasured boundaries also follow a BAND_STEP
write now, where before they took it only at a restart.

## 4. Run

`python3 -m cedrin.logic_bench` (model, typical test fit) with BAND_STEP at
52, 62, 72 and 82 in `trial_mid`: lock was held in every run, the measured
step was 71.3 to 73.2 codes against 72.11 in the fit, and the worst |e| was
15, 7, 3 and 9 codes. The bench keeps the 52 case as `trial_error`.
