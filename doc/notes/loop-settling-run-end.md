# Loop: settling run judged up to its first settled window

Describes commit 502c1fc on the DCO of 6975d10; on the held banks the two-core CI run of 3c135d0 settles after 48, 31 and 62 cycles and holds 221, 223 and 219.

## 1. Symptom

The settling run simulates 240 reference cycles, but its lock rows were taken up to the end of the first window that met the settling criterion. At ss that window ended at cycle 80, so 161 of the run's 241 DIV edges were never examined, and a loss of lock among them would have passed.

## 2. Cause

The analysis stopped at the settled point because the criterion was first written to end the run there. The run itself was made a fixed length later, so the cycles after the settled point were simulated and thrown away.

## 3. Fix

The settling run still stops at 240 reference cycles, counted from its first DIV edge, and every cycle is analysed. The settled point is found as before. From it to the run's last cycle every error must lie within the lock window (4 taps either side of the set point), or the bench stops with the cycle and its error. `lock_cycles` counts the held cycles back from the run's last cycle, and `freq_ghz` is taken over them. The per-cycle table `settle_cycles.csv` holds every cycle, and is written before the checks so that a failing run leaves it. The bench prints `settle_run_cycles`, the cycles analysed.

## 4. Run

`signoff sim signoff/cedrin.toml loop --corner ss`, schematic. Its settling run of commit 6975d10, analysed again by the corrected bench, settles after 80 cycles as before and holds 224 cycles at the end of its 241, where 63 were counted at the settled point. From the settled point on its error stays between -4.24 and +14.62 ps against a window of +/-37.6 ps, in a limit cycle of the fine code between 53 and 54. With the change, the same bench settles after 138, 83 and 84 cycles at tt, ss and ff, holds 221, 224 and 220 cycles at the end of 241, and keeps its error within +0.79 to +7.99 ps, -4.48 to +15.11 ps and -1.22 to +8.20 ps from the settled point on (`--corner tt`, `--corner ss` and `--corner ff`, schematic). At tt the run settles later than the 104 cycles of the CI run of commit 4ad094c. Its gain registers (69) now come from the fine gain at the preset (4.191 MHz a code at fine 66 of band 21), and the DCO has changed since that run, so the two figures were not compared further. The unit tests in `tests/test_loop_corners.py` cover an exit from the window after settling and a lock flag that falls late.
