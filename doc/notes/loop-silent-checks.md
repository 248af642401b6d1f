# Loop and power benches: checks that passed silently

Describes commit e8ddb55; on the held DCO banks the power bench finds coarse 25 fine 37 and reads 1.031 mW (two-core CI run of 3c135d0).

**Symptom.** Three outputs of the loop and power benches could not fail. `time_points` printed -1 when ngspice's log held no count of time points. The first TDC code printed was the word of the third DIV edge, read after the logic's first update, so it did not belong to the start error (47 where the start error's word is 50, on the synthetic waveforms of the analysis tests). The power bench printed its figure when its code search missed 6.0 GHz.

**Cause.** Each was written for the run that it was first tried on. The first code came from a fixed count of DIV edges, set when the start-up was not yet understood. The logic reads a word on every clk_fb falling edge from the start. The first of them follows the divider's start-up edge, which is not a counted cycle, so that word carries no start error.

**Fix.** A log without a count of time points stops the bench. The analysis reads every word on the clk_fb falling edge that follows its DIV edge, and the first code printed is the word of the first DIV edge after the start-up, whose delay is the start error. The power bench fails with a one-line reason when its measured frequency misses 6.0 GHz by more than 0.5%.

**Run.** `signoff sim signoff/cedrin.toml power --corner tt`: 5.9985 GHz at coarse 25 fine 78, 1.035 mW, 283 s of CPU. The loop analysis tests in `tests/test_loop_bench.py` cover the first code, with and without an empty word read on the start-up edge.
