# Model bench: bandwidth from one phase step

Describes commit 7af96b6; the six averaged steps are unchanged, and the DCO was rebuilt since.

## 1. Symptom

The first model bench took bandwidth and peaking from one reference phase step of 0.6 of half the TDC span (137 ps at tt). At tt it read 8.69, 6.50 and 6.43 MHz and 1.30, 2.06 and 2.43 dB at ratios 16, 20 and 24. Single steps of 0.3 to 0.6 of half the span, of either sign, ranged from 5.0 to 8.7 MHz and from 1.2 to 9.0 dB on the same fit.

## 2. Cause

The fine code moves in whole codes, so the model's loop holds a limit cycle. Long after the loop has settled, the phase error wanders by about 15% of a mid-sized step (20 ps after a 137 ps step), and the transform of a 400-cycle record reads that wander as gain near 1 MHz. The smaller the step, the larger the error.

## 3. Fix

The bench averages the normalised responses to six steps (0.4, 0.5 and 0.6 of half the span, both signs) and takes the response over the 200 cycles after the step, about twice the loop's settling time. At tt this gave 8.13, 7.36 and 8.05 MHz and 2.14, 1.32 and 1.24 dB. The analytic sampled loop fitted to the averaged responses at ratios 20 and 24 has alpha 0.130 and 0.136 with Ki/Kp near 1/34, which gives 8.1 and 8.5 MHz and 1.3 dB, so the averaged figures follow the loop and not the wander. Steps of 0.7 and 0.8 of half the span at ratio 16 ended in cycle slips, so the steps stop at 0.6.

## 4. Run

The model cases of `signoff sim signoff/cedrin.toml model --corner tt` on a scratch copy of the tree, run again by a scratch script on the same fit file with the steps above. Every figure here is from the model.
