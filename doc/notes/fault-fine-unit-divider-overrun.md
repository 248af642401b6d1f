# Fine-unit fault stops the model bench at ff

Describes commit dba1866; the fine-unit fault gave way to the fine-varactor fault at ecbf9e7, and the logic resets at coarse 0 and fine 114 since e60a0ca.

## 1. Symptom

CI's run of commit 49ef7c6 failed the fault check: with tests/faults/fine_unit_small.patch applied, the model bench at ff exited 1 in its first model case (step_16_calibrated_0), so the bandwidth row had no value at ff and the fault counted as not caught. At tt the same patch had given bandwidth_mhz = 0 (note "Fine-unit fault stops the model bench's fit").

## 2. Cause

With the fine units ten times too small, the DCO at ff runs at 7.90 GHz on the logic's reset codes (coarse 16, fine 64), above the divider's 7.0 GHz, until the band search or the preset codes move it. At fine 64 the fault takes about 32 fF of switched capacitance off the ring's three nodes (64 units of 0.504 fF less each). The plant reports each such cycle as a failed assertion, and the model exits non-zero at its end. The bench took a non-zero exit as a broken run unless the only failed assertions were cycle slips, so it stopped on the first case. The same happened in the preset-gain step runs (97 failed assertions at ratio 16), the drift ramps and the cold starts.

## 3. Fix

A model case that runs to its end and fails only the plant's assertions is now a loop that failed, not a broken run. A cold start whose assertions fail before lock counts as no lock, and the steps run with the preset gains. A step run whose assertions fail gives no step response, so the ratio reads 0 MHz. A drift ramp whose assertions fail prints no figures, so its rows fail unmeasured, and a cold start reads the watchdog's 100 us. A run cut short, which prints no cycle count, still stops the bench. With the fault applied at ff the bench now prints bandwidth_mhz = 0 and cold_lock_us = 100, and both rows fail on their values.

## 4. Run

`signoff sim signoff/cedrin.toml model --corner ff` in a copy of the tree with the fault patch applied, before and after the fix, schematic. The run after the fix took 328 s of ngspice CPU, with other runs on the machine.
