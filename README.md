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

RESULTS_TABLE

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification from the project's own benches. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which CI prints. It also needs ngspice 45 with the ASAP7 models under `$PDK_ROOT/asap7`, Verilator (through ngspice's `vlnggen`), Icarus Verilog and Python 3 with the packages in `requirements.txt`.

## Use

    make lock     # whole transistor loop at typical, with the lock transient PNG
    make test     # unit tests, logic testbench, co-simulation check, signoff run

`make` alone builds the logic's co-simulation library. `.ci/run` installs what CI needs and runs `make test`. CI_TIME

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
