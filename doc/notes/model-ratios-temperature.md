# Model bench: nine ratios, timing at the temperature ends, divider limit

## 1. Symptom

The design review of Releases 2 and 3 (RV24 and RV25) found three gaps in the model bench. Bandwidth and peaking were judged at ratios 16, 20 and 24 alone, while N = 17 read 9.06 MHz and 1.97 dB in the review's run. Only the DCO was fitted at -40 and 125 C, so the TDC tap, both offsets and the two block delays kept their 25 C values through the drift ramps. The plant's divider limit was a typed 7.0 GHz, while the divider bench tests ratios 16 to 24 at 6.3 GHz.

## 2. Fix

The bench runs the six phase steps at every ratio from 16 to 24, and the worst of the nine is printed as `bandwidth_mhz` and `peaking_db`. For each ratio the sampled PI loop nearest the averaged response is fitted by least squares, and its alpha, Ki/Kp, bandwidth and peaking are printed beside the transform's figures (`fitted_bandwidth_nN_mhz`, `fitted_peaking_nN_db`). Cold lock stays at ratios 16, 20 and 24, as its row states.

The fit runs the calibration deck of the analog top at each temperature end that differs from the corner's, with the corner's header moved to that temperature. Its first DIV edge is the corner's, scaled by the DCO period at the end, so no divider run at the end is needed. The run ends after the STOP_CAL sample from DIV, because the DIV_LATE sample only checks the tap. The fit file carries the results as `timing` records, and the plant interpolates the tap, offsets and delays with temperature exactly as it does the band ends. The set point moves with them, so the ramp's phase error is the error that the loop sees. A fit file with no `timing` record holds the corner's values at every temperature.

The divider limit comes from the divider bench's own deck, run in the fit at the corner for ratios 23 and 24, two periods each, first at 7.0 GHz (the bench's own higher run, which it makes for ratios 25 to 31 with `run_7g=1`) and, only if the divider miscounts there, at its 6.3 GHz input. The fit stops if it miscounts at both. The plant takes the limit from the fit's `divider_max_hz` record. A fit file without it, such as the test fit and the loop bench's, keeps 7.0 GHz.

Lock losses through each ramp are printed as `ramp_lock_losses` and `ramp5_lock_losses`.

## 3. Figures

Runs of `signoff sim signoff/cedrin.toml model --corner C` on the schematic, commit 55859e2 with the divider limit at 6.3 GHz, one corner at a time with at most two side by side; the ss column's ratio 24 and the figures of section 4 come from commit 0147498, with the limit at 7.0 GHz, run at ss and ff side by side. All figures come from the model fitted at the corner.

The table gives the bandwidth (MHz) and peaking (dB) from the transform of the model's response and from the sampled loop fitted to it, at each ratio and corner.

| N  | tt transform | tt fitted   | ss transform | ss fitted   | ff transform | ff fitted   |
|----|--------------|-------------|--------------|-------------|--------------|-------------|
| 16 | 8.62, 1.69   | 7.85, 1.37  | 8.93, 1.76   | 8.04, 1.37  | 8.09, 1.44   | 8.21, 1.32  |
| 17 | 8.99, 1.36   | 7.82, 1.19  | 7.54, 1.26   | 7.95, 1.41  | 7.65, 1.56   | 7.95, 1.35  |
| 18 | 7.10, 1.27   | 7.65, 1.28  | 7.30, 1.29   | 7.33, 1.44  | 7.57, 1.39   | 7.65, 1.37  |
| 19 | 7.72, 1.28   | 7.68, 1.42  | 7.70, 1.24   | 7.82, 1.34  | 7.11, 1.17   | 7.73, 1.38  |
| 20 | 8.86, 1.73   | 7.56, 0.99  | 7.41, 1.29   | 7.70, 1.29  | 7.46, 1.93   | 7.82, 1.32  |
| 21 | 8.08, 1.47   | 7.60, 1.16  | 6.92, 1.19   | 7.79, 1.27  | 6.83, 1.17   | 7.99, 1.27  |
| 22 | 7.70, 1.36   | 7.84, 1.28  | 7.40, 1.29   | 7.95, 1.36  | 9.64, 1.51   | 7.78, 1.08  |
| 23 | 8.72, 1.44   | 7.81, 1.13  | 7.85, 1.46   | 7.77, 1.39  | 8.70, 1.38   | 8.03, 0.93  |
| 24 | 7.80, 1.33   | 8.59, 1.29  | 7.54, 1.53   | 7.97, 1.40  | 8.62, 1.58   | 8.34, 1.33  |

The worst of the nine is 7.10 MHz (N = 18) and 1.73 dB (N = 20) at tt, and 6.83 MHz (N = 21) and 1.93 dB (N = 20) at ff. At ff, N = 24 does not lock from the cold start of the step runs and takes the preset gains, as before this change. The transform and the fitted loop differ by up to 1.9 MHz and 0.7 dB at one ratio. The fits leave an rms misfit of 0.008 to 0.031 of the step, the largest at N = 20 at tt, so the fitted figures describe the nearest two-parameter loop and not the response itself.

The fitted timing at tt is given in the following table.

| Temperature | Tap (ps) | Offset (ps) | Calibration offset (ps) | Reference buffer (ps) | Divider (ps) |
|-------------|----------|-------------|-------------------------|-----------------------|--------------|
| -40 C       | 6.614    | -33.1       | -44.2                   | 14.5                  | 12.1         |
| 25 C        | 7.136    | -38.4       | -50.3                   | 14.7                  | 13.0         |
| 125 C       | 7.723    | -40.1       | -53.2                   | 15.0                  | 13.9         |

At ss the tap is 8.185 ps at -40 C and 9.570 ps at 125 C, and at ff 5.546 ps at -40 C and 6.446 ps at 125 C. At both ends of tt, at -40 C at ss and at both temperatures at ff the samples bound the samplers' shift to no common range, so their mean is taken, as the corner's fit already allows. With all three samples, -40 C at tt read an offset of -29.9 ps against -33.1 ps with two.

Through the 10 ms ramp at tt the peak error is 0.01708 UI (68 ps, 9.6 taps of the 25 C tap) with no slip and no lock loss, and the 5 ms ramp gives the same. At ss the figures are 0.04232 and 0.04197 UI and at ff 0.04288 and 0.04358 UI, again with no slip and no lock loss. The CI run of commit 3c135d0, with the timing held at the corner's values, read 0.01680, 0.04208 and 0.04323 UI for the 10 ms ramp at tt, ss and ff. Cold lock takes 7.11 us at tt and 6.93 us at ff, both at ratio 24.

## 4. Ratio 24 at ss

With the divider limit at 6.3 GHz, the band search at ratio 24 at ss set the DCO to 6.583 GHz, and the plant's assertion stopped the loop. The cold start read the watchdog's 100 us, the step runs gave no response, `bandwidth_mhz` read 0 MHz and `peaking_db` was not printed. The band search passes above 6.3 GHz, so the limit must come from a divider run at a higher input. The fit now runs the divider deck at 7.0 GHz first. At commit 0147498 the divider counted ratios 23 and 24 right at 7.0 GHz at ss and at ff, and the model bench met every row at both. At ss the worst bandwidth is 6.92 MHz (N = 21), the worst peaking 1.76 dB (N = 16), ratio 24 reads 7.54 MHz and 1.53 dB, and cold lock takes 9.32 us at ratio 24. At ff the figures are those of section 3 (6.83 MHz, 1.93 dB, 6.93 us). The ramps read 0.04232 and 0.04197 UI at ss and 0.04288 and 0.04358 UI at ff, with no slip and no lock loss.

## 5. CPU

Each calibration run at an end costs 80 to 105 s of ngspice CPU, against 125 to 138 s for the three-sample run at the corner, and the divider run costs 18 to 21 s at 6.3 GHz. The added CPU is 222 s at tt, where both ends are run, 100 s at ss and 127 s at ff, where one end is run. Nine ratios add up to 8 s of model runs. The bench printed 821, 500 and 466 s at tt, ss and ff. The addition is above the target of about 100 s a corner at tt and ff, because one calibration run alone takes nearly that. At commit 0147498, with the divider run at 7.0 GHz, the bench printed 632 s at ss and 646 s at ff, run side by side on a machine with six other jobs.
