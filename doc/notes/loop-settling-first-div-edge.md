# Settling run: a DIV edge ahead of the reference moved the preset

Describes commit 8e2fc91; the divider stand-in is unchanged, and the DCO was rebuilt since.

**Symptom.** In the settling run the fine code was 61 over the first counted cycle, ten codes below its preset of 71, and the loop then undershot to -10.3 ps and stayed there for 26 cycles.

**Cause.** The event-driven divider started its count at zero, so its first DIV edge came 0.3 ns into the run, before any REFB edge. The event-driven TDC sampled its idle line there and gave code 0, an error of -32 codes, which the logic turned into a first update of -9.6 codes. In the whole transistor run the same early edge reads code 32, because every sampler node starts at 0 V, so that run keeps its preset.

**Fix.** The event-driven divider starts its count at n - 7, so its first DIV edge comes nine DCO cycles into the run (1.7 ns at 5 GHz, 1.4 ns at 6 GHz), after the start-up window of a quarter reference period. The first word that the logic reads is then the start error's, and the first fine code of the table is the preset.

**Run.** Settling deck of `cedrin.loop_corners` at tt from the recorded tt fit, in a scratch folder, outside CI. The stand-in test in `tests/test_loop_corners.py` holds the first DIV edge after the start-up window.
