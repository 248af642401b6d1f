# DCO bench CPU at five corners

Describes commit 18eca26; the banks were rebuilt at 5d44048 and ecbf9e7, and the bench's later CPU is in the note "CI time on two cores".

## 1. Symptom

The DCO bench took 441 s of CPU at tt (7.4 minutes, and 10 to 15 minutes a corner under the load of other runs), and it now runs at five corners (tt, ss, ff, ss_w2 and ff_w2). Its next-stage loads and settled readings, which it also needed, cost more time on top.

## 2. Cause

Device evaluation takes almost all of the time (401 of 441 s at tt), so the cost follows the count of Newton iterations (280,033 at tt over 71,172 time points). With reltol=1e-4 the truncation error held the step near 0.8 ps, well under the 2 ps limit, and the KLU solver does not help much where the matrix is small. Every code also solved an operating point with gmin stepping. With the divider cell and flops on OUT_DIV, whose keeper stacks leave floating nodes, each operating point took 1.3 s at tt and up to 4 s at ff, and the plain operating point failed at tt.

## 3. Fix

The table lists the changes, each timed on a scratch deck of the bench circuit at tt, coarse 22, over 1.5 to 3 ns.

| Change | Effect |
|---|---|
| reltol=1e-3 in place of 1e-4 | time points from 3,874 to 1,611 in 3 ns, CPU halved; the period reads 0.024% long at 5 GHz and 0.1% long at 10 GHz, with the same bias on neighbouring codes (the step from fine 63 to 64 is 0.149 ps either way) |
| KLU | about 9% less CPU in one pair of runs |
| transients from a state of the running ring (uic), no operating point | no gmin stepping, and the settled period from the second cycle (see the note "DCO band ends read before the ring had settled") |
| run to 2.4 guessed periods in place of 2.6 | the third rising edge comes at about 2.1 periods from the new start |

A 3 ps step limit was tried and not kept. It cut the CPU by another 20% but scattered the period by 6 fs from cycle to cycle (against 3 fs at 2 ps), which is 0.04 LSB on every DNL step, and it read 0.05% long. The default chgtol stopped a run at tt with "timestep too small", as it did at ff before.

The table compares every figure of the bench at tt before and after the changes. The new bench also drives the real next stages (see the note "Block benches loaded with stand-ins instead of the next stage"). f_max falls by 0.52%, of which about 0.42% is the settling that the old reading missed and 0.1% the tolerance. The fine range of each band narrows by about 2% because the old readings of its two ends were high by different amounts (0.26% at fine 0 and 0.44% at fine 127 in band 22), which raises the band step in codes, lowers kdco and moves the overlap.

| Figure | Before | After |
|---|---|---|
| f_min_ghz | 2.2024 | 2.2024 |
| f_max_ghz | 10.028 | 9.9755 |
| overlap_min_pct | 42.238 | 40.959 |
| band_step_spread_codes | 2.048 | 3.297 |
| fine_dnl_max_lsb | 0.196 | 0.204 |
| kdco_mhz | 3.6542 | 3.5698 |
| band_step_codes | 71.987 | 73.244 |
| coarse_5g, fine_5g | 22, 66 | 22, 71 |
| CPU (s) | 441 | 345 |
| time points | 71,172 | 46,147 |
| Newton iterations | 280,033 | 156,436 |

The tolerances alone were checked by running the new bench at tt once more with reltol=1e-4 and without KLU. The table compares the two runs. Only f_max, the DNL and the code nearest 5.0 GHz moved by more than their last digit.

| Figure | reltol=1e-4 | reltol=1e-3, KLU |
|---|---|---|
| f_min_ghz | 2.2024 | 2.2024 |
| f_max_ghz | 9.9852 | 9.9755 |
| overlap_min_pct | 40.954 | 40.959 |
| band_step_spread_codes | 3.295 | 3.297 |
| fine_dnl_max_lsb | 0.196 | 0.204 |
| kdco_mhz | 3.5724 | 3.5698 |
| band_step_codes | 73.245 | 73.244 |
| coarse_5g, fine_5g | 22, 70 | 22, 71 |
| CPU (s) | 801 | 345 |

The bench took 345 s at tt, 300 s at ss, 398 s at ff, 320 s at ss_w2 and 436 s at ff_w2, so every corner but ss remains over the five minutes that were aimed at.

## 4. Run

`signoff sim signoff/cedrin.toml dco --corner tt` before the changes, `signoff sim signoff/cedrin.toml dco --corner C` after them at tt, ss, ff, ss_w2 and ff_w2, and the same at tt with reltol=1e-4 and no KLU, all on the schematic, each in its own copy of the tree with two other runs beside it, and the scratch decks named above.
