# Model bench: first runs at tt, ss and ff

Describes commit 7af96b6; the DCO, the logic and the fit's band schedule have changed since.

## 1. Design

The model bench fits the real-number model from its own block runs at the corner, builds the model into its run folder and runs it. Every loop figure below comes from the model; the TDC taps come from the schematic analog top. Each run was `signoff sim signoff/cedrin.toml model --corner C` on a scratch copy of the tree with the model bench entry (`command = "python3 -m cedrin.model_bench"`, every block and the kit inverter and buffer in `cell`, `minutes = 30`).

## 2. Figures

The table gives the printed figures. Bandwidth and peaking are the worst of ratios 16, 20 and 24, each from six averaged phase steps with the calibrated gains.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_mhz (ratios 16, 20, 24) | 7.363 (8.17, 7.36, 8.05) | 7.519 (8.71, 9.39, 7.52) | 7.329 (7.33, 7.70, 8.15) |
| peaking_db (ratios 16, 20, 24) | 2.124 (2.12, 1.32, 1.24) | 1.805 (1.80, 1.45, 1.25) | 1.508 (1.41, 1.38, 1.51) |
| ramp_slips, ramp_peak_error_ui (10 ms) | 0, 0.0065 | 0, 0.01351 | 0, 0.01089 |
| ramp5_slips, ramp5_peak_error_ui (5 ms) | 0, 0.00635 | 0, 0.01318 | 0, 0.00393 |
| cold_lock_us (worst of 16, 20, 24) | 7.366 | 8.442 | 6.782 |
| jitter_ps (estimate) | 2.148 | | |
| supply_mhz_per_mv | 11.33 | | |
| ripple_jitter_ps (1 mV tone) | 51.25 | | |
| tdc_tap_ps, line fit (schematic) | 7.135 | 9.569 | 5.475 |
| tdc_cal_tap_ps, calibrated (schematic) | 7.109 | 9.521 | 5.461 |
| bench_cpu_seconds | 683, 490 | 573 | 533 |

The jitter is an estimate of random jitter from simulated sensitivities and device noise, through the loop that the model's response at ratio 20 fits (alpha 0.130, Ki/Kp 1/34.3). Its DCO part rests on BSIM-CMG's default flicker noise, which the ASAP7 cards leave uncalibrated. The 1 mV supply tone gives ten times the jitter limit, so the ring needs a regulated supply.

## 3. CPU

The fit took 449 s of ngspice CPU at tt, 564 s at ss and 523 s at ff, the model runs 9 to 12 s, and the noise budget at tt 163 s. A second run at tt, which printed the same figures, took 352 s for the fit and 127 s for the noise budget, so the CPU of one run moves by about a quarter with the load on the shared machine. The model build (about 40 s) is not in bench_cpu_seconds. At ff the calibration run collapsed at 3 ps steps and was run again at 2 ps (239 s, see the note on the fit's time step at ff). Elapsed times were 9.6, 8.1 and 8.0 minutes with two ngspice runs side by side on a shared machine.

## 4. Calibration check

The calibrated tap is one DCO period over the difference of the fractional codes with STOP_CAL from DIV_LATE and from DIV. It lies within 0.5% of the tap fitted on the line at every corner. Read as whole codes, as a noiseless run gives them before averaging, the codes were 5 and 33 at tt (7.180 ps), 5 and 26 at ss (9.597 ps) and 5 and 42 at ff (5.459 ps). The offset with both inputs from DIV is five taps at every corner, because STOP_CAL passes the DIV_LATE select and its restoring inverter.

## 5. Planted fault

The fault with the fine unit capacitor ten times too small (tests/faults/fine_unit_small.patch) was applied to a scratch copy of the tree and run with `signoff sim signoff/cedrin.toml model --corner tt`. The fit still ran, and it found a fine range of 12.9 MHz in the band nearest 5.0 GHz (coarse 20, 4.893 to 4.906 GHz), so no band holds 5.0 GHz. The preset KP reached its limit of 1023 from the 0.101 MHz fine step. Calibration failed at every ratio, and with the preset gains the model's loop could not follow a step, so bandwidth_mhz read 0 and failed its row, and cold_lock_us read the watchdog's 100 us and failed its row. Peaking and the ramp figures were not printed, so their rows failed as not measured. That run still printed a jitter estimate (1.153 ps) with the planned gains, and the bench now prints no jitter when the model's loop gives no step response at ratio 20. The fit took 550 s of ngspice CPU and the bench 675 s in all.
