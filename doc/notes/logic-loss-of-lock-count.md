# Logic: lone good samples held lock through a large error

Describes commit edbe8ca; the logic was reduced at 3bf6266 and 5ac9ae5, and broken_run still sets lol at its 34th sample.

## 1. Symptom

From lock at N = 20, a TDC error of +20 codes on 31 of every 32 samples for
2,000 samples kept lock high and lol low, while drift tracking stepped the
coarse code on the lone good samples. The logic bench case `broken_run` on
the earlier logic gave no lol, 7 coarse steps and 360 model assertions.

## 2. Cause

The wide-error rule needed 32 samples in a row with |e| of 4 or more, so one
good sample restarted the run. Drift tracking and the band-step trial stepped
the coarse bank on any good sample once the fine code had left its centre
window, and the railed fine code kept that true.

## 3. Fix

A count of wide samples replaces the run. It rises by one on a sample with
|e| of 4 or more and falls by one on a good sample, from zero while locked,
and lock is lost with lol when it reaches 32. The rule for four saturated
samples is unchanged. A coarse step in lock (drift or trial) now needs eight
good samples in a row. The count holds for the 64 cycles after a coarse
step, as the run did (note "Logic: loss-of-lock count through a coarse
step").

## 4. Run

`python3 -m cedrin.logic_bench` (model, typical test fit): `broken_run` sets
lol at its 34th sample with no coarse step, `drift_sparse` (the drift of
`drift_step` with one sample in 32 at +20 codes) takes 4 coarse steps with
lock held, and every earlier case passes unchanged. `make tb` checks the
counter with 31 wide samples, one good and two wide (91 checks pass).
