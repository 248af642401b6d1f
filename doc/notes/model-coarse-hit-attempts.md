# Model: coarse-step phase hit over 8 taps

Describes commit 755064e, a change tried on a copy of it and not landed,
and the fix in commit dd16ea1.

## 1. Symptom

The project row coarse_hit asks that no coarse step in lock move the phase
by 8 taps or more. The model binary, run on the model bench's own tt, ss and
ff fits over the bench's 27 cold starts (each held 50 us) and its six ramps
(10 ms and 5 ms at N = 16, 20 and 24), gave the largest hits below.

| Attempt | Cold starts tt / ss / ff (taps) | Ramps tt / ss / ff (taps) |
|---|---|---|
| 1, commit 755064e | 5.9 / 7.8 / 12.0 | 8.4 / 11.7 / 12.0 |
| 2, gain pattern on the integrator with its fraction dithered (copy, not landed) | 6.2 / 7.8 / 9.3 | 10.5 / 12.3 / 9.3 |
| 3, commit dd16ea1: attempt 2, the base rescaled by the climb, and a second open cycle | 4.6 / 7.8 / 5.8 | 4.6 / 6.2 / 4.1 |

No run of any attempt ended in cal_fail, lost lock or slipped. The rows of
attempts 1 and 2 come from the model binary on the model bench's fits of
commit 755064e; the row of attempt 3 from the same binary, built from
commit dd16ea1, on the model bench's fits of commit 11d37d8 (the same
circuits), over the same 27 cold starts and six ramps at each corner.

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

## 4. Attempt 3 (commit dd16ea1)

A print of every coarse step beside the nearest fine code of the same
frequency in the new band (model, on a copy) showed two errors left after
attempt 2.

- Ramps at ss: the stored step was 10 to 12 codes too long at both drift
  steps of each ramp. The fits give the band step in fine codes falling by
  12% from -40 to 125 C at ff and 21% at ss, and the steps of a ramp at ss
  come about 80 C apart. The base is now rescaled between writes by the
  integrator's climb since it was written: down by 1/1024 of itself a code
  of climb, up for a fall. Across a ramp the integrator climbs about 160
  codes counted over the bands it steps, so this takes out 0.07% to 0.13% a
  code at ff and ss by one constant, about 0.1% a code.
- Cold starts at ff: the stored step was within 1.7 codes, yet the hit
  reached 9.2 taps. After the step the phase changed by one TDC code over
  the open cycle, which the correction takes as quantisation and leaves.
  The proportional path then held the phase about 10 codes off, 8 codes for
  each 1/G codes of frequency error at alpha = 0.125, until the integrator
  took the error up. Where the first open cycle reads within a code, the
  loop now stays open one more cycle and corrects from the change over both
  cycles, to half a code a cycle. Reading over two cycles always (tried
  first) raised the ss hits to 11.4 taps, since a large error then builds
  for one cycle more, so the one-cycle read stays for changes of 2 codes or
  more.

The largest hit left is 7.8 taps at ss, N = 24 and 25 C, in a cold start,
where the estimate is about 10% long: it is made with the fine gain at the
locked code, while the step spans codes whose gain is higher, since the
fine step grows by about 40% from code 0 to 127 at ss.

## 5. Result

The model bench in the two-core clean-clone CI run of commit 4514209
printed coarse_hit_taps 4.60, 7.83 and 5.85 at tt, ss and ff, so the row is
met, with 0.17 taps to spare at ss. Over its 81 cold starts no run ended in
cal_fail or lost lock, and the ramps slipped no cycle. The largest hit still
comes from the estimate's use of the fine gain at the locked code, which
nothing here corrects; a gain read across the codes a step spans would take
it out.
