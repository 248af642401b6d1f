# Noise: ring below its thermal bound

## 1. Symptom

The noise budget's free-running ring at 5.0 GHz read -88.8 dBc/Hz at 1 MHz and -109.7 dBc/Hz at 10 MHz at 0.594 mW (design review of Releases 2 and 3, RV19). That is a figure of merit, FoM = -L(df) + 20 log(f0/df) - 10 log(P / 1 mW), of 165.0 and 165.9 dB, at or above the thermal bound of any ring oscillator, 10 log(1 mW / 7.33 kT), which is 165.2 dB at 300 K. Built rings do not reach the bound. The budget printed neither the DCO's power nor its figure of merit, and it ran at N = 20 alone.

## 2. Cause

The ASAP7 cards set no noise parameters, so the ring's channel noise is BSIM-CMG's default, which is uncalibrated and low. The impulse sensitivity and the `.noise` runs are sound, but the densities they weigh put the ring at the bound.

## 3. Fix

The thermal (1/f²) part of the DCO's noise is floored 4 dB above the bound, at a figure of merit 4 dB below it, and the flicker part is kept as simulated. At each offset the free-running thermal density is the larger of the simulated one and L(df) = -(FoM_bound - 4 dB) + 20 log(f0/df) - 10 log(P / 1 mW), with kT at the corner's temperature (25 C at tt, a bound of 165.20 dB and a floor at 161.20 dB). Built rings sit 2 to 6 dB above the bound. The middle of that range is taken because the ring's edges are far from the ideal switching the bound assumes, and the coarse switches and the varactors add channel noise to the ring nodes without drawing power. The jitter row takes the floored figure, and the budget logs the jitter and the DCO's L(f) and FoM at 1 and 10 MHz with and without the floor.

The DCO's power is measured on a supply source of its own in a free-running run at 0.7 V, as the mean current over whole ring cycles between 1.0 and 2.5 ns times the supply. It covers the ring, its banks and its tap buffers, without the code drivers and the loads behind the taps.

The budget runs at N = 16, 20 and 24, each at its preset codes, with the mean fine step of its own band from the fit and the sampled loop that the model's step response at that ratio fits. jitter_ps is the worst ratio's floored figure. The first run at three ratios passed the 4.590 MHz step of the 5.0 GHz band to every ratio, which put the fine-bank term at 2.89 ps at N = 16 and 1.86 ps at N = 24. The bands' own steps are 3.105 and 6.504 MHz.

Two runs serve more than one ratio. The reference buffer's run sees only the 250 MHz reference and the supply, so one run serves all three ratios. The `.noise` runs are made at N = 20 alone, and N = 16 and 24 read them at the same phases of the cycle with their own impulse sensitivity, power and frequency. Each `.noise` point holds the ring nodes at their voltages at one phase of the cycle, and the three codes' waveforms are alike in phase (the impulse sensitivity's rms lies within 5% across them). The run of commit d6e4c73 made the `.noise` runs at every ratio. Its files were read again through the budget's functions with each band's own step, once with each ratio's own `.noise` runs and once with those of N = 20. The table gives both.

| Figure | N = 16, own | N = 16, from N = 20 | N = 24, own | N = 24, from N = 20 |
|---|---|---|---|---|
| Free-running L(1 MHz) (dBc/Hz) | -91.14 | -91.20 | -87.50 | -87.43 |
| Jitter with the floor (ps rms) | 2.602 | 2.602 | 3.127 | 3.127 |
| Jitter without the floor (ps rms) | 2.252 | 2.250 | 2.870 | 2.872 |

The `.noise` runs of one ratio take about 71 s of CPU. Half as many bias points a cycle at every ratio would have saved less, and it moved L(1 MHz) by 0.17 to 0.19 dB in the same files, so it was not taken.

## 4. Figures

The table gives the budget at each ratio. Every figure is an estimate from simulated sensitivities and device noise, with schematic devices through the model's fitted loop.

| Figure | N = 16 | N = 20 | N = 24 |
|---|---|---|---|
| DCO frequency (GHz), coarse and fine code | 4.0038 (17, 58) | 4.9999 (21, 88) | 5.9970 (24, 92) |
| DCO power (mW) | 0.604 | 0.608 | 0.610 |
| Fine step of the band (MHz) | 3.105 | 4.590 | 6.504 |
| Fitted loop: alpha, Ki/Kp | 0.1266, 1/33.4 | 0.1286, 1/48.1 | 0.1371, 1/33.5 |
| L at 1 and 10 MHz, simulated (dBc/Hz) | -91.2, -112.1 | -89.1, -110.0 | -87.4, -108.4 |
| FoM at 1 and 10 MHz, simulated (dB) | 165.4, 166.4 | 165.2, 166.1 | 165.1, 166.1 |
| L at 1 and 10 MHz, floored (dBc/Hz) | -86.6, -106.9 | -84.7, -105.0 | -83.1, -103.5 |
| FoM at 1 and 10 MHz, floored (dB) | 160.9, 161.2 | 160.9, 161.2 | 160.8, 161.2 |
| DCO thermal and flicker, floored (simulated) (ps rms) | 1.571 (0.873) | 1.550 (0.887) | 1.512 (0.871) |
| Fine-bank quantisation (ps rms) | 1.955 | 2.284 | 2.640 |
| TDC quantisation (ps rms) | 0.640 | 0.623 | 0.666 |
| Reference buffer (ps rms) | 0.247 | 0.241 | 0.256 |
| Reference input (ps rms) | 0.099 | 0.096 | 0.103 |
| Jitter with the floor (ps rms) | 2.602 | 2.841 | 3.127 |
| Jitter without the floor (ps rms) | 2.250 | 2.541 | 2.872 |

The floored FoM reads under 161.2 dB at 1 MHz because the flicker part is added to the floor there. The printed jitter_ps is 3.127 ps at N = 24, against the limit of 5 ps and the stretch row of 4 ps. The floor adds 0.26 to 0.35 ps at each ratio. The supply figures, taken at N = 20, are unchanged at 11.17 MHz a mV and 50.35 ps rms for a 1 mV tone.

## 5. CPU

The noise budget took 394 s of CPU against 170 s at N = 20 alone on commit c59515d, so it adds 224 s. The kick runs took 106, 77 and 85 s at N = 16, 20 and 24, the free-running runs 8, 33 (three supplies) and 9 s, the `.noise` runs 71 s and the reference buffer 4 s. The bench printed bench_cpu_seconds = 811, of which the fit took 397 s on a machine loaded by other runs. The CPU moves with the load, and the fit, whose work is the same in every run, shows how much. It took 346 s in the run of commit c59515d on a quiet machine, 397 s in this run and 469 s in a later run of commit 7ed79d5 under more load, in which the budget took 553 s and printed the same figures. Scaled by the fit, the budget adds about 170 to 240 s.

## 6. Run

`signoff sim signoff/cedrin.toml model --corner tt` with `CEDRIN_PLOT_NOISE` set, on commit 865cfc6, which drew `doc/phase_noise_tt.png` at N = 20. The comparison of section 3 comes from the same command on commit d6e4c73, and the figure at N = 20 alone from the same command on commit c59515d. The same command on commit 7ed79d5, which changes only a comment and the documents, printed the same figures. All are schematic runs.
