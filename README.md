# Cedrin

Cedrin is an integer-N all-digital PLL that clocks the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by N = 16 to 24 to give 4.0 to 6.0 GHz, on ASAP7 low-threshold FinFETs at 0.70 V from -40 to 125 C. A three-stage ring DCO with a switched-capacitor coarse bank and a varactor fine bank is compared with the reference by a 64-tap flash TDC, and a PI filter in SystemVerilog sets the DCO's fine code once per reference cycle. The feedback divider is a chain of four 2/3 cells with static CMOS latches, retimed by the DCO.

```
 REF_IN ─► refbuf ─► REFB ───────────────► tdc START         tdc Q[63:0] ─┐
                      └──► clock buffer ─► logic clk_ref                  ▼
        ┌──────────── dco ◄── COARSE[4:0], FINE[6:0] ◄── code drivers ◄── cedrin_ctrl
        ├─ OUT_CLK ─► outdrv ─► CLK_OUT (100 fF)                          ▲    ▲
        └─ OUT_DIV ─► 4 x div23 + retime ─► DIV ─► tdc STOP               │    │ P = N - 16
                                             └──► clock buffer ─► clk_fb ─┘    │
                          ▲                                                    │
                          └────────────────────────────────────────────────────┘
```

## Results

Each row of the specification is listed below with its limit, its worst figure, where that figure comes from (the schematic, meaning pre-layout SPICE with estimated wire loads, or the model) and the run that made it. A run is `signoff sim signoff/cedrin.toml BENCH --corner C`, which the CI run of `signoff run` repeats at every corner of the row. Every figure of a row that CI judges, the flow rows included, comes from a two-core clean-clone run of `.ci/run` on commit b5ba46a. Its DCO bench at the slow corners also reads the band ends at -40 C and takes the worst of both temperatures for the overlap rows (note "DCO band overlap under 30% at slow and cold"). Rows at tt_w2, ss_w2 and ff_w2 carry twice the estimated wire load on every local net. The datasheet (`doc/datasheet.rst`) gives every row with its mismatch and doubled-wire figures in section 3, and the margins at both wire loads in section 12.

| Row | Limit | Worst figure | From | Run |
|---|---|---|---|---|
| dco_low, lowest DCO frequency | at most 4.0 GHz | 3.706 GHz (ff) | schematic | dco bench, tt ss ff |
| dco_high, highest DCO frequency | at least 6.0 GHz | 7.456 GHz (ss) | schematic | dco bench, tt ss ff |
| dco_overlap, band overlap over 4 to 6 GHz | at least 30% | **28.4% (ss, -40 C), not met**, open in `signoff/pending` (44.5% at ss and 125 C) | schematic | dco bench, tt ss ff, at ss also the band ends at -40 C |
| dco_fine_dnl, fine-bank DNL | at most 0.5 LSB | 0.242 LSB (ss) | schematic | dco bench, tt ss ff |
| dco_low_wire2 | at most 4.0 GHz | 3.703 GHz (ff_w2) | schematic | dco bench, ss_w2 ff_w2 |
| dco_high_wire2 | at least 6.0 GHz | 6.655 GHz (ss_w2) | schematic | dco bench, ss_w2 ff_w2 |
| dco_overlap_wire2 | at least 30% | 30.8% (ss_w2, -40 C) | schematic | dco bench, ss_w2 ff_w2, at ss_w2 also the band ends at -40 C |
| dco_fine_dnl_wire2 | at most 0.5 LSB | 0.211 LSB (ss_w2) | schematic | dco bench, ss_w2 ff_w2 |
| divider_ratios, miscounts at 6.3 GHz | 0 | 0 | schematic | divider bench, ss |
| divider_tested, ratios run | at least 9 | 9 | schematic | divider bench, ss |
| divider_ratios_wire2, divider_tested_wire2 | 0, at least 9 | 0, 9 | schematic | divider bench, ss_w2 |
| div_short_state_high (project row), ratios with DIV low shorter than high | 0 | 0 | schematic | divider bench, ss |
| divider_mismatch, miscounts over ten seeds of 15 mV sigma | 0 | 0 of 90 | schematic | divider_mismatch bench, ss |
| divider_mismatch_seeds | at least 10 | 10 | schematic | divider_mismatch bench, ss |
| div_mismatch_late, div_mismatch_short_state_high (project rows) | 0, 0 | 0, 0 | schematic | divider_mismatch bench, ss |
| tdc_span, span of 64 taps | at least 250 ps | 348.9 ps (ff) | schematic | tdc bench, tt ss ff |
| tdc_span_wire2 | at least 250 ps | 451.5 ps (ff_w2) | schematic | tdc bench, ff_w2 |
| tdc_span_mismatch, least span over ten seeds of 15 mV sigma | at least 250 ps | 345.5 ps | schematic | tdc_mismatch bench, ff |
| tdc_mismatch_seeds | at least 10 | 10 | schematic | tdc_mismatch bench, ff |
| tdc_dnl_mismatch (stretch) | at most 1.0 LSB | 0.620 LSB | schematic, from measured code transitions | tdc_mismatch bench, ff |
| power at 6.0 GHz (analog top, logic not included) | at most 32 mW | 1.031 mW at 5.9970 GHz | schematic | power bench, tt |
| power_wire2 | at most 32 mW | 1.049 mW at 5.9982 GHz | schematic | power bench, tt_w2 |
| lock_transistors_tt, cycles held at the end, every block on transistors | at least 8 | 12 (held in the lock window, not settled) | schematic | loop bench, tt, 31-cycle transistor run |
| lock, cycles held at the end of the settling run | at least 8 | 219 of 241 (ff) | schematic, event-driven DCO, divider and TDC fitted at the corner | loop bench, settling run, tt ss ff |
| lock_start_error | at least 100 ps | 120.0 ps | as lock | loop bench, settling run, tt ss ff |
| lock_frequency, over the held cycles | 4.99 to 5.01 GHz | 4.99993 GHz (ss) | as lock | loop bench, settling run, tt ss ff |
| lock_cycles_checked | at least 10 | 10 (ss, ff; each run of the pair) | schematic, every block on transistors | loop bench, transistor run, tt ss ff |
| lock_count_errors | 0 | 0 | schematic | loop bench, transistor run, tt ss ff |
| lock_sign_errors, DCO polarity, PI update and integrator | 0 | 0 | schematic | loop bench, transistor run, tt ss ff |
| ref_spur | at most -35 dBc | -63.6 dBc | schematic | loop bench, ss, eight cycles of the unstepped locked run after its first two |
| model_agreement, model against transistors after a phase step | at most 20% of the step | 16.8% (ff); 16.1% (ss), 9.6% (tt) | model and schematic, stepped less unstepped runs at ss and ff | loop bench, tt ss ff |
| bandwidth, worst of ratios 16 to 24 | 4 to 16 MHz | 6.58 MHz (ff, N = 21) | model | model bench, tt ss ff |
| peaking, worst of ratios 16 to 24 | under 3 dB | 2.04 dB (ss, N = 16) | model | model bench, tt ss ff |
| jitter, random, 10 kHz to 100 MHz, worst of N = 16, 20, 24 | at most 5 ps rms | 3.20 ps (N = 24), an estimate from device noise and the DCO's impulse sensitivity, with the ring's thermal term floored 4 dB above its bound (2.94 ps without the floor) | model | model bench, tt |
| jitter_stretch | at most 4 ps rms | 3.20 ps | model | model bench, tt |
| drift_slips, 10 ms ramp | 0 | 0 | model | model bench, tt ss ff |
| drift_error, 10 ms ramp at N = 16, 20 and 24 | at most 0.2 UI | 0.0160 UI (ss), no lock loss | model | model bench, tt ss ff |
| drift_fast_slips, drift_fast_error (stretch), 5 ms ramp | 0, at most 0.2 UI | 0, 0.0153 UI (ss), no lock loss | model | model bench, tt ss ff |
| cold_start, reset to lock, worst of ratios 16 to 24 at three temperatures, each held 50 us | at most 20 us | 17.31 us (ss, N = 24, 125 C) | model | model bench, tt ss ff |
| coarse_hit (project row), largest phase hit of a coarse step in lock | at most 8 taps | 7.83 taps (ss, N = 24, 25 C) | model | model bench, tt ss ff |
| logic_failures | 0 | 0 | model | logic bench |
| logic_cases | at least 6 | 20 | model | logic bench |
| logic_reset, outputs unknown after reset | 0 | 0 | Icarus | logic bench |
| flow_route, violations after detailed routing | 0 | 0 | routed logic | flow bench |
| flow_setup_slow, worst setup slack at the slow corner | at least 0 ns | 0.000 ns, the latch's borrowed path | routed logic | flow bench |
| flow_hold_slow | at least 0 ns | 0.041 ns | routed logic | flow bench |
| flow_setup_fast | at least 0 ns | 0.000 ns, the latch's borrowed path | routed logic | flow bench |
| flow_hold_fast | at least 0 ns | 0.019 ns | routed logic | flow bench |
| flow_derate, early and late | at least 5% | 5% | routed logic | flow bench |

The model bench fits the model at its corner from its own block runs (band tables at three temperatures, the fine profile, the TDC, reference buffer and divider on the analog top at the corner and at each temperature end, and the divider bench's deck at 7.0 GHz for the divider limit) and closes it around the RTL. Bandwidth and peaking are judged at every ratio from 16 to 24, with the figures of the sampled loop fitted to each response printed beside them. The logic bench runs its cases around the model with a typical fit written for tests (`tests/cases/model_fit_tt.txt`, generated by `model/tt_test_fit.py` from the typical figures of the DCO before its banks were redesigned). The jitter is an estimate of random jitter from simulated sensitivities and device noise, the worst of N = 16, 20 and 24, with the ring's thermal phase noise floored 4 dB above the thermal bound of a ring oscillator, since BSIM-CMG's default channel noise puts the simulated ring at the bound (figure of merit 165.1 to 165.4 dB at 1 MHz against 165.2 dB): ngspice has no periodic noise analysis, the flicker term uses BSIM-CMG's default parameters, which the ASAP7 cards leave uncalibrated, and the ring's 40 nm devices lie outside the cards' 21 nm fit. The figures by corner and by source are in `doc/datasheet.rst`.

The loop bench runs the specification's two-run form at each corner. Its settling run has the DCO, divider, reference buffer and TDC event-driven (XSPICE `d_osc` and `d_fdiv` and digital delay lines), fitted by the bench's own DCO and TDC runs at that corner, with the logic in co-simulation. It runs 240 cycles, is settled when the error's mean and slope over 16 cycles lie within half a tap and 0.02 tap a cycle, fails on any exit from the lock window after that point, and counts its held cycles back from its last cycle. Its runs write BAND_STEP as 127, which holds off the band-step trial, since the settling run's DCO models the preset band alone; the model bench and the logic bench run the trial. Its transistor runs have every analog block on transistors (1,595 FinFETs): at tt the 31-cycle run from a 130 ps start, and at ss and ff a run started in lock from the settled codes with a 60 ps reference step at the second sample, and the same run without the step. The model agreement compares the stepped-less-unstepped response of the transistors with that of the model run the same way, and a sign error is counted when a fine-code move does not follow the PI update of the decoded TDC words (note "Loop: model agreement from stepped and unstepped twins"). Up to commit 6975d10 the agreement missed at ss (36.7%), because the inner nets of the DCO's open bank cells floated and crept by leakage. Every bank net is now held by the circuit (note "DCO bank nets floated behind open switches"). The loop bench was not run at the doubled-wire corners on this DCO. Its lock transient is in `doc/lock_transient_tt.png`.

The mismatch benches draw a 15 mV sigma threshold offset for every FinFET of the block from ten fixed seeds (`cedrin/mismatch.py`). The divider mismatch bench runs one transient at 6.3 GHz a seed with P stepped from 16 to 24. The TDC mismatch bench takes each code transition from the whole TDC's tap and clock arrivals and from each sampler's set point, found by sweeping all 64 stage copies of the seed at once, so its DNL is good to about a twelfth of a tap. The flow rows come from the flow bench (`make flow`, or `python3 -m cedrin.flow_bench`), which signoff runs on one thread. On the logic of 8,913 cells after the flow's synthesis it took 1,892 s of CPU, 32 minutes, in the two-core CI run of commit 4d9d61d, most of it in detailed routing (note "Logic: cell count at synthesis", section 3). Its setup rows have been met since the third attempt, in which the logic reads the TDC word through a latch open during DIV's high state (datasheet section 7.8). The comparison against the original divider is in section 4 of the datasheet. signoff's own table labels the model rows "met on the schematic"; those figures come from the model, as the table above says.

A two-core clean-clone run of `.ci/run` on commit b5ba46a (`taskset -c 0,1`, empty HOME, nothing else on the machine) ended `SIGNOFF OPEN cedrin (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals`. Spec passed 47 of 48 items, the one open being dco_overlap at ss (28.38% at -40 C, listed in `signoff/pending`), and both CI faults were caught. The design is therefore not signed off. Every figure in the table comes from that run, and every one but the two overlap rows is the same as in the run of commit 4d9d61d, which ended `SIGNOFF PASS` before the DCO bench read the slow corners at -40 C. It took 132 minutes, over CI's stop at 120 and the 105 planned, and the benches' own CPU summed to 252 minutes for the spec rows, against 206 in the run of commit 4d9d61d, although only the DCO bench had changed and it does less work than before. It is an open item (`ci_two_core_time` in `signoff/pending`, note "CI time on two cores", section 13).

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification from the project's own benches. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which CI prints. It also needs ngspice 45 with the ASAP7 models under `$PDK_ROOT/asap7`, Verilator (through ngspice's `vlnggen`), Icarus Verilog and Python 3 with the packages in `requirements.txt`. The flow bench also needs the OpenROAD flow scripts under `$FLOW_HOME` with Yosys, OpenROAD, OpenSTA and KLayout.

## Use

    make lock         # whole transistor loop at typical, with the lock transient PNG
    make test         # unit tests, logic testbench, co-simulation check, signoff run
    make wire2        # loop and model at the doubled-wire corners, and the mismatch benches there
    make mismatch100  # a hundred seeds of each mismatch bench
    make crossings    # loop, DCO and TDC at slow and cold, and at fast, hot and low supply
    make flow         # the logic through the stock OpenROAD flow, with the layout PNG

`make` alone builds the logic's co-simulation library and the model runner (`build/model/cedrin_model`). The loop and model benches and the model's tests take that runner through the same make target under a file lock, so it is built once and rebuilt only when a source is newer, and `make tuning` draws the DCO tuning curve at tt. `make logic-bench` runs the logic bench outside signoff. `.ci/run` installs what CI needs and runs `make test`. In the two-core clean-clone run of commit b5ba46a the benches' own CPU (the analysis time for the deck benches) summed to 252 minutes for the spec rows, the flow bench's 38 and the loop bench's 91 over three corners among them, and the CI faults' reruns took 161 s. signoff starts the flow and loop benches first, since the locked rows are ordered longest bench first. The fine-varactor fault and the flow fault run with `--release` only, because each reruns a bench of more than a few minutes.

`signoff run signoff/cedrin.toml --release` was run once on a clean clone of commit 4514209, held to six cores (`taskset -c 2-7`) while the two-core CI run used the other two, and took 73 minutes. Its last line was `SIGNOFF PASS cedrin: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`: spec passed 48 of 48 and faults 4 of 4, the fine-varactor fault caught by bandwidth (0 MHz at tt, ss and ff, since the model bench now prints its other figures when a run never locks) and the DIV low time written in ns by flow_setup_slow (-0.600 ns). Nothing of signoff's stands open. The project's own open items in `signoff/pending` (tdc_regeneration, fault_flow_fast_corner, logic_size and ci_two_core_time) lie outside its verdict and are printed by CI.

## Contents

The table lists the folders.

| Folder | Holds |
|---|---|
| spice/ | one hand-written subcircuit a file, and the divider and analog top levels |
| benches/ | ngspice decks, one a bench |
| rtl/, tb/ | the logic, its co-simulation wrapper, its testbench, the logic bench and the reset test |
| model/ | the real-number model and its runner; model/spice/ holds behavioural and event-driven stand-ins on the blocks' ports |
| cedrin/ | Python: divider ratio, waveform measurements, loop gain, plots, the loop, power, model, logic, mismatch and flow benches, the model fit, the noise budget, the runs outside CI |
| flow/ | settings, constraints and script of the stock OpenROAD flow for the logic, its timing script and the layout PNG generator |
| signoff/ | the sign-off configuration, the locked limits, the open items |
| doc/ | datasheet, design review table, design notes, plots; doc/sweeps/ holds the records of the runs outside CI, written by `cedrin/sweep.py` |
| tests/ | unit tests; tests/cases/ holds inputs written here, tests/faults/ the planted faults, and one patch not caught (`flow_fast_unrepaired.patch`, listed in `signoff/pending`) |
