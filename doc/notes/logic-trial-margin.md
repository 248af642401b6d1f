# Logic: band-step trial stepped straight back

Describes commit 66448ca; the band-step table holds five boundary kinds since 3bf6266, and trial_mid now stores 71.56 codes.

## 1. Symptom

In `trial_mid` of the logic bench, the trial fired as the fine code passed
85, and the coarse code ended where it started (22, fine 92). The measured
band step, 72.50 codes, came from a drift step back down.

## 2. Cause

The trial fired as soon as the step would land inside the centre window
(13 to 114), so it landed at 13. The DCO ramp carried on, the fine code left
the window below, and drift tracking stepped back to the old band.

## 3. Fix

The trial now waits until the step lands 16 codes inside the centre window
(fine at least band step + 29 to step up, at most 98 - band step to step
down).

## 4. Run

`python3 -m cedrin.logic_bench`, case `trial_mid` (model, typical test fit).
After the fix the trial stepped from coarse 22 to 23 at fine 101 and stored
71.44 codes against 72.11 in the fit, with a worst |e| of 3 codes.
