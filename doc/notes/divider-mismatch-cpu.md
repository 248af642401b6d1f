# Divider mismatch bench over its CPU aim

## 1. Symptom

Run for each seed as the divider bench runs, four DIV periods a ratio with one to settle and three measured, the mismatch bench would take about 35 minutes of CPU for ten seeds. The divider bench's default run, which is that schedule, took 207 s of analysis at ss (30,481 time points, `signoff sim signoff/cedrin.toml divider --corner ss` with a second run on the machine). The aim for the bench is 10 minutes, because the summed CPU of CI is already near its limit.

## 2. Cause

The CPU of a seed follows the simulated time, and the schedule spends three quarters of it on periods that repeat a ratio already counted. A fixed circuit repeats its count at a fixed ratio, and the divider bench's runs show three equal counts at every ratio, so the repeated periods add little to the check.

## 3. Fix

The divider bench takes two parameters, `periods` (DIV periods a ratio, 4 by default) and `settle` (periods skipped from the one that holds the change of P, 1 by default). Its default run is unchanged: the same counts, high and low times, a retiming margin of 78.55 ps and 17.53 uW, with the same 112,059 iterations and 30,481 time points as before the change (both runs at ss, schematic).

The mismatch bench runs `periods=1 settle=0`, so it measures the one period that holds each change of P. The change lands 2.2 input periods after a DIV rising edge, in the eight-period high state and ahead of every swallow window, so that period already runs at the new ratio. Without mismatch, `signoff sim signoff/cedrin.toml divider --corner ss` on a scratch copy whose defaults were `periods=1 settle=0` gave every ratio 16 to 24 right, DIV high for 8 periods and low for N - 8, no DIV_LATE error and the same retiming margin (78.55 ps) as the four-period run. Every ratio's count, DIV high and low times, the DIV_LATE lag and the retiming margin are still checked once a ratio under every seed.

## 4. Runs

All on the schematic, ten seeds (1 to 10) of 15 mV sigma on the divider's 212 FinFETs, one DIV period a ratio.

| Run | wrong_ratios | ratios_tested | Least retiming margin | CPU |
|---|---|---|---|---|
| `signoff sim signoff/cedrin.toml divider_mismatch --corner ss` | 0 | 90 | 75.99 ps (seed 10) | 323 s |
| `signoff sim signoff/cedrin.toml divider_mismatch --corner ss_w2` | 0 | 90 | 51.35 ps (seed 10) | 318 s |

The margins by seed, in ps, are listed below.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 78.8 | 78.9 | 77.7 | 78.9 | 78.4 | 77.4 | 76.8 | 76.4 | 77.5 | 76.0 |
| ss_w2 | 56.1 | 56.1 | 54.6 | 56.2 | 55.4 | 53.7 | 52.7 | 52.3 | 54.1 | 51.4 |

With the planted fault of the miswired merged-AND latch applied to a scratch copy, one seed (`CEDRIN_SEEDS=1 signoff sim signoff/cedrin.toml divider_mismatch --corner ss`) counted 16 at every ratio and gave wrong_ratios = 8, as the divider bench does.

Each seed took 31 to 34 s of CPU. The bench's `minutes` is 20, about three times the ten-seed run.
