# Cedrin

Cedrin is an integer-N all-digital PLL that clocks the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by N = 16 to 24 to give 4.0 to 6.0 GHz, on ASAP7 low-threshold FinFETs at 0.70 V from -40 to 125 C. A three-stage ring DCO with switched-capacitor banks is compared with the reference by a 64-tap flash TDC, and a PI filter in SystemVerilog sets the DCO's fine code once per reference cycle. The feedback divider is a chain of four 2/3 cells with static CMOS latches, retimed by the DCO.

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

Every figure below is from the schematic (pre-layout SPICE with estimated wire loads), at the corners that the specification's row names. The run is `signoff sim signoff/cedrin.toml BENCH --corner C`, or the CI run of `signoff run`, which repeats them. The table lists each row with the run that made its figure.

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| dco_low, lowest DCO frequency | at most 4.0 GHz | 3.800 GHz (ff) | dco bench, tt ss ff |
| dco_high, highest DCO frequency | at least 6.0 GHz | 6.496 GHz (ss) | dco bench, tt ss ff |
| dco_overlap, band overlap over 4 to 6 GHz | at least 30% | 40.4% (ff) | dco bench, tt ss ff |
| dco_fine_dnl, fine-bank DNL | at most 0.5 LSB | 0.294 LSB (ss) | dco bench, tt ss ff |
| divider_ratios, miscounts at 6.3 GHz | 0 | 0 | divider bench, ss |
| divider_tested, ratios run | at least 9 | 9 | divider bench, ss |
| div_short_state_high (project row), ratios with DIV low shorter than high | 0 | 0 | divider bench, ss |
| tdc_span, span of 64 taps | at least 250 ps | 348.9 ps (ff) | tdc bench, tt ss ff |
| power at 6.0 GHz (analog top, logic not included) | at most 32 mW | 1.035 mW at 5.9985 GHz | power bench, tt |
| lock_transistors_tt, cycles held at the end | at least 8 | 11 | loop bench, tt, every block on transistors |
| lock, cycles held at the end | at least 8 | 11 (tt; ss and ff open) | loop bench, tt |
| lock_start_error | at least 100 ps | 129.5 ps | loop bench, tt |
| lock_frequency, over the held cycles | 4.99 to 5.01 GHz | 5.0003 GHz | loop bench, tt |
| lock_cycles_checked | at least 10 | 27 | loop bench, tt |
| lock_count_errors | 0 | 0 | loop bench, tt |
| lock_sign_errors | 0 | 0 | loop bench, tt |

The loop bench at tt finds the 5.0 GHz codes (coarse 22, fine 71) from its own DCO runs, fits the TDC (6.92 ps a tap), sets Kp for a phase gain of 0.125 and runs the whole analog top on transistors (1,176 FinFETs) with the logic in co-simulation for 31 reference cycles. The recorded run, `signoff sim signoff/cedrin.toml loop --corner tt`, took 2,205 s of CPU for the 128 ns deck (43,302 time points). Its lock transient is in `doc/lock_transient_tt.png`.

The loop rows at ss and ff, the spur, the model's rows (bandwidth, peaking, jitter, drift, cold start, agreement), the mismatch rows and the logic and flow rows are open, each with its reason in `signoff/pending`. The analytic sampled loop of `cedrin.loopgain` gives 7.8 MHz and 1.4 dB for the planned alpha of 0.125 with Ki = Kp/32 and one cycle of latency; that is a calculation, not the model row.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification from the project's own benches. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which CI prints. It also needs ngspice 45 with the ASAP7 models under `$PDK_ROOT/asap7`, Verilator (through ngspice's `vlnggen`), Icarus Verilog and Python 3 with the packages in `requirements.txt`.

## Use

    make lock     # whole transistor loop at typical, with the lock transient PNG
    make test     # unit tests, logic testbench, co-simulation check, signoff run

`make` alone builds the logic's co-simulation library, and `make tuning` draws the DCO tuning curve at tt. `.ci/run` installs what CI needs and runs `make test`. A clean-clone run of `.ci/run` held to two cores took 79 minutes, of which `signoff run` took 74 and ended SIGNOFF OPEN with every failure on the open list. The loop bench at tt is the longest run in it, about 50 minutes with its DCO search and TDC fit, and it gave the same lock figures as the table.

## Contents

The table lists the folders.

| Folder | Holds |
|---|---|
| spice/ | one hand-written subcircuit a file, and the divider and analog top levels |
| benches/ | ngspice decks, one a bench |
| rtl/, tb/ | the logic, its co-simulation wrapper, its testbench |
| model/spice/ | behavioural stand-ins on the blocks' ports |
| cedrin/ | Python: divider ratio, waveform measurements, loop gain, plots, loop bench |
| signoff/ | the sign-off configuration, the locked limits, the open items |
| doc/ | datasheet, design review table, design notes, plots |
| tests/ | unit tests; tests/cases/ holds inputs written here |
