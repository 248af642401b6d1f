# Model: runner build and run time

Describes commit 8d899a1; the logic it closes was reduced at 3bf6266 and 5ac9ae5 and resets into the start-up sequence since e60a0ca.

## 1. Design

The runner `cedrin_model` is the logic of `rtl/` closed around the plant of
`model/cedrin_plant.sv`. It is built by Verilator 5.046 with
`--binary --timing` (`model/build.sh`, `make model`), with no C++ main of
the project's own. The only C++ is a DPI function that returns the
process's CPU seconds, which every case prints as `cpu_s`. The build takes
about 45 s of CPU.

The plant makes four events a reference cycle (REFB and DIV, each rising and
falling) and none for a DCO edge. At each DIV rising edge it computes the
TDC word from its record of REFB pulses, raises DIV, and one femtosecond
later samples the codes that the logic has just registered. The next DIV
edge is then N DCO periods at those codes after the last one. The plant
also runs in Icarus 13.0 (`model/plant_bench.sv`), so a bench of the logic
can use either simulator.

## 2. Arguments and figures

The runner is called as `cedrin_model +fit=FILE +case=NAME`, with the
arguments below. A garbled number or a value out of range stops it with a
non-zero exit, and so does any assertion of the plant, after the figures are
printed.

| Argument | Default | Meaning |
|---|---|---|
| `+case` | none | `step`, `ramp` or `cold` |
| `+ratio` | 20 | N, 16 to 31 |
| `+seed` | 1 | jitter sequence |
| `+coarse`, `+fine` | 22, 71 | preset codes |
| `+kp`, `+ki`, `+lock_count` | 77, 77, 64 | register values (a cold start writes them only when given) |
| `+cold` | 0 for step, 1 for ramp | start through the logic's own start-up |
| `+start_ps` | 0 | phase error of the first sample of a preset start |
| `+settle` | at lock | step after this many DIV cycles instead |
| `+step_ps` | 100 | reference phase step, positive for a later reference |
| `+factor_step` | 0 | relative DCO frequency step applied with it |
| `+after` | 400 | DIV cycles run after the step |
| `+csv` | none | per-cycle table of the step or ramp |
| `+ramp_ms` | 10 | duration of the -40 to 125 C ramp |
| `+temp_c` | the fit's, -40 for ramp | DCO temperature at the start |
| `+jitter_fs` | 0 | rms jitter added to every DIV period |
| `+max_cycles` | 25000 | watchdog on lock, in DIV cycles |

Every case prints `cycles`, `assertion_failures` and `cpu_s`. The step case
adds `lock_cycle`, `error_before_step_ps`, `step_cycle`, `step_ps`,
`first_error_after_step_ps`, `settle_band_ps`, `settle_cycles` (the cycle
after the step from which the error stays within the larger of one tap and
2% of the step), `final_error_ps` (mean of the last 16 cycles),
`lock_at_end` and `slips`. The cold case prints `lock_us` from the release
of reset, `cal_fail = 1`, or `watchdog_cycles`. The ramp prints `slips`,
`peak_error_ui` (from lock), `ramp_peak_error_ui`, `coarse_steps`,
`lock_losses` and `lock_at_end`.

The per-cycle table has one row a DIV rising edge. Its columns are the
cycle count from the start of tracking or start-up, the edge's time, the
phase error (DIV less REFB less the middle of TDC code 32, in seconds), the
TDC code, the fine and coarse codes registered at that edge, and lock.

## 3. Runs

The table lists the cases run with the hand-written tt test fit
(`tests/cases/model_fit_tt.txt`, not a fit from block runs), each as
`build/model/cedrin_model +fit=tests/cases/model_fit_tt.txt` followed by the
arguments shown, with the logic of the work tree at the time. Every figure
is from the model.

| Arguments | Figures | CPU |
|---|---|---|
| `+case=step +coarse=22 +fine=71 +kp=77 +ki=77 +lock_count=8 +start_ps=125 +step_ps=100` | lock at cycle 24, step at cycle 32, error -115.3 ps after the step, within one tap after 17 cycles | 0.004 s |
| `+case=cold +ratio=16` | lock_us = 6.958 | 0.007 s |
| `+case=cold +ratio=20` | lock_us = 6.966 | 0.007 s |
| `+case=cold +ratio=24` | lock_us = 7.358 | 0.005 s |
| `+case=ramp +ramp_ms=10` | 2,501,593 cycles, slips = 0, peak_error_ui = 0.0051, one coarse step | 8.02 s |
| `+case=ramp +ramp_ms=5` | 1,251,593 cycles, slips = 0, peak_error_ui = 0.0051, one coarse step | 3.93 s |

A 1 ms ramp written to a per-cycle table (`+case=ramp +ramp_ms=1
+csv=FILE`) gave the same peak, 20.4 ps, in the cycles just after lock was
declared at -40 C. Its one coarse step, at fine code 115, moved the phase
error from 10.6 ps to 7.8 ps.
