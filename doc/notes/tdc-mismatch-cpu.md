# TDC mismatch bench over its CPU budget

## 1. Symptom

Ten seeds at ff took 1,995 s of CPU and at ff_w2 1,596 s, against a budget of 6 minutes. Every seed ran three decks: the whole TDC (about 900 accepted time points), a coarse sampler sweep of five cycles (nine for the first seed, about 1,600 points) and a fine sweep of four cycles long enough for the logic's read (about 2,000 points). In 24 of the 30 runs at ff the first attempt stopped with a time step too small and was repeated at a 5 ps step limit. The machine ran eight ngspice jobs on its eight cores throughout, and the same decks took about half the CPU a time point on a quieter machine.

## 2. Cause

Each sweep carries about 1,000 FinFETs (the 64 stage copies, their drivers and the kit loads) at 25 to 38 ms a time point under that load, and the femtofarad nodes at a charge tolerance of 1e-17 C hold the steps near 1 ps around every edge. Between the edges the steps sit at the step limit, which sets about 60% of the fine sweep's points (20 points every 0.1 ns at 5 ps), so the cost follows the simulated time. The failed first attempts added about a third.

The sweeps also did more than the method needs. The clock source time at which a sampler turns over, after its cycle's data edge, was taken from the ten seeds of that run. Every even sampler of every seed turned within 2.3 ps (12.9 ps on average) and every odd one within 3.1 ps (5.9 ps on average), against a tap of 5.45 ps. No sampler of the ten seeds lay more than 2.2 ps from its polarity's mean in the first seed, so a sweep a tap apart is needed only once.

## 3. Fix

The bench was changed as follows. The figure names and the checks did not change.

- Every run starts at a 5 ps step limit (the whole TDC ran at 20 ps and the sweeps at 7 ps before). A run that still collapses is repeated once at 3 ps, and the bench prints the count of repeats.
- Only the first seed sweeps a tap apart (nine short cycles). The mean turn of each polarity from that sweep centres a narrow sweep of four short cycles, half a tap apart, which every seed runs. It spans 0.75 tap (4.1 ps) either side, against the 2.2 ps found above.
- The fine sweep splits each sampler's turning half tap into three parts in two long cycles, so its samples lie a sixth of a tap (0.91 ps) apart and each set point is known to about a twelfth of a tap. Before, the turning tap was split into five parts in four long cycles.
- The bench fails, and names the stage, when a sampler does not turn inside the narrow sweep. It never widens the sweep by itself.
- The long cycle is 1.65 ns (1.9 ns before) and the short cycle 0.5 ns (0.6 ns), which leaves 0.25 ns and 0.16 ns of reset. Every sweep ends where its last clocks start to fall, after the last read.
- The whole-TDC run has its REF edge at 0.5 ns (0.8 ns before), since the line settles from the supply ramp by 0.4 ns, and ends 0.12 ns after DIV's return, which holds the read.

Three other forms were tried on single decks and dropped. The whole-TDC run with the supply held at VDD and an operating point in place of the supply ramp failed to find the operating point. The Gear method with a 25 ps step limit stopped the fine sweep at the data inverter's output (data_n) at 0.54 ns, and the whole-TDC run took 1,670 time points against 1,119 with the trapezoidal method at 5 ps.

The set points of seeds 1 and 2 from the new sweeps (`CEDRIN_SEEDS=2`, with 0.6 ns short cycles) and from the earlier ones differ by 0.36 ps rms and at most 0.92 ps (0.17 tap), inside the sum of the two sweeps' steps. Each code width is the difference of two set points, so a DNL figure can be off by up to 0.2 LSB from the earlier sweeps and 0.17 LSB from the new ones. The largest change in the ten-seed run below, 0.23 LSB in seed 9, lies inside their sum, and its set points differ from the earlier ones by at most 0.74 ps.

The table gives the ten seeds at ff from the new bench next to the earlier run (schematic). The undecided samples of the fine sweep are out of 128 a seed (256 before).

| Seed | Span (ps) | Span before (ps) | DNL (LSB) | DNL before (LSB) | Undecided, word / fine sweep | Undecided before | Repeated runs | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | 350.90 | 350.75 | 0.458 | 0.433 | 0 / 0 | 0 / 0 | 1 | 167 |
| 2 | 346.68 | 346.98 | 0.495 | 0.618 | 0 / 1 | 0 / 1 | 0 | 82 |
| 3 | 348.30 | 348.51 | 0.380 | 0.386 | 0 / 0 | 0 / 0 | 0 | 73 |
| 4 | 351.56 | 352.10 | 0.620 | 0.474 | 0 / 0 | 0 / 0 | 0 | 86 |
| 5 | 349.22 | 349.55 | 0.517 | 0.402 | 0 / 0 | 0 / 0 | 1 | 149 |
| 6 | 350.64 | 350.33 | 0.469 | 0.448 | 0 / 0 | 0 / 0 | 0 | 100 |
| 7 | 345.48 | 346.00 | 0.453 | 0.406 | 0 / 1 | 0 / 0 | 0 | 99 |
| 8 | 348.07 | 349.63 | 0.437 | 0.418 | 0 / 0 | 0 / 0 | 0 | 96 |
| 9 | 349.66 | 350.09 | 0.601 | 0.376 | 0 / 0 | 0 / 0 | 0 | 75 |
| 10 | 353.38 | 352.81 | 0.518 | 0.440 | 0 / 1 | 0 / 1 | 0 | 64 |

The bench took 991 s of CPU for the ten seeds (`bench_cpu_seconds = 991`), against 1,995 s before, and 16.6 minutes of elapsed time. The load average of the eight-core machine was 5.6 at the start of the run and 2.0 at its end, this bench and up to two decks run by hand beside it included. The first seed takes about 80 s more than the others for its wide sweep (1,667 accepted time points, 52 s). The other seeds took 64 to 100 s, or 149 s with a repeated run. On average, repeats included, a seed's whole-TDC run took 868 accepted time points and 26 s, its narrow sweep 826 points and 28 s, and its fine sweep 1,009 points and 32 s. The step limit in the quiet time between edges sets a third to a half of those points. On a quiet machine, with about half the CPU a time point, ten seeds would take about 500 s. That is still above the 6 minutes asked for, and the bench is over its budget.

Two of the 31 runs still stopped with a time step too small at 5 ps and were repeated at 3 ps: the first seed's narrow sweep (at 0.785 ns) and the fifth seed's fine sweep (at 2.17 ns). Both decks, run again by hand at 5 ps, stopped at the data inverter's output (data_n), after a data edge. The repeats cost about 20 s and 65 s, the first attempts included.

The bench's `minutes` is 35, about twice the elapsed time of the ten-seed run.

An operating point start that converges, or a larger step limit between edges without the collapse at data_n, would be the next step, and neither was run.

## 4. Run

`signoff sim signoff/cedrin.toml tdc_mismatch --corner ff` in the tree (the earlier figures, schematic), `CEDRIN_SEEDS=2 signoff sim signoff/cedrin.toml tdc_mismatch --corner ff --out /tmp/tdccpu/run2` with 0.6 ns short cycles, and `signoff sim signoff/cedrin.toml tdc_mismatch --corner ff --out /tmp/tdccpu/run-ff` (the table), all on the schematic. The Gear, operating point and collapsed decks were run by hand with ngspice from the decks those runs wrote, and the set points of the two forms were compared by a script from the runs' waveform files.
