# Model: coarse-step phase hit over 8 taps

Describes commit 755064e and a change tried on a copy of it, not landed.

## 1. Symptom

The project row coarse_hit asks that no coarse step in lock move the phase
by 8 taps or more. The model binary, run on the model bench's own tt, ss and
ff fits over the bench's 27 cold starts (each held 50 us) and its six ramps
(10 ms and 5 ms at N = 16, 20 and 24), gave the largest hits below.

| Attempt | Cold starts tt / ss / ff (taps) | Ramps tt / ss / ff (taps) |
|---|---|---|
| 1, commit 755064e | 5.9 / 7.8 / 12.0 | 8.4 / 11.7 / 12.0 |
| 2, gain pattern on the integrator with its fraction dithered (copy, not landed) | 6.2 / 7.8 / 9.3 | 10.5 / 12.3 / 9.3 |

No run of either attempt ended in cal_fail, lost lock or slipped.

## 2. Cause

Two errors of the stored step remain.

- At ff, N = 24 and -40 C the estimate read 45.6 codes against 36.9
  measured across the first step. The gain measurement read gain_sum 146
  where the fit's fine step and tap give about 182. Its open-loop pattern
  sits on a whole fine code, so the phase drifts by the integrator's
  dropped fraction, about 7 taps every 16 cycles there, and the TDC
  saturates at code 64 for the last 10 of the 64 summed cycles. The same
  error raises the calibrated alpha there by about a quarter.
- In the ramps the first drift step comes long after the last measurement.
  The band step in codes moves with temperature (about 12 codes between the
  cold end and 30 C at ss, N = 24), and nothing rescales the stored steps
  between measurements.

## 3. Attempt 2

The pattern was centred on the integrator's whole part with its top four
fraction bits added back by a first-order accumulator, so its mean
frequency is exact to 1/16 code. At ff, N = 24 and -40 C gain_sum read 182,
the estimate 36.6 codes against 37.2 measured, and the hit fell from 12.0 to
3.1 taps. The ramps' hits, which come from the second cause, did not fall.
It was not landed, since it moves the calibrated gain at every corner and no
CI run, flow run or logic bench has been made with it.

## 4. Next

Land the centred gain pattern with the loop and flow benches, and rescale
the stored steps with temperature between measurements, for example from
the integrator's own drift in lock, which follows the same varactor.
