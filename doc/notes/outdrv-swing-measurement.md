# Output driver swing read mid-transition

## 1. Symptom

The output levels were first read 1 ps before the source started the next edge. At 6.0 GHz at the slow corner this gave 91.1% of VDD high and 8.7% low, a swing of 82.4%, while the waveform plainly settled much closer to the rails.

## 2. Cause

The source is followed by the stand-in tap buffer (INVx1), so the driver output lags the source by about 59 ps at ss. A reading taken at a fixed time after the source edge fell 23 ps after the output's own mid-supply crossing, in the middle of its settling tail. Taking the maximum and minimum instead would include the gate-drain kick that pushes the output beyond the rails as each edge begins.

## 3. Fix

Each level is read at the instant the driver input (IN) crosses mid-supply for the following edge. That is the last instant before the driver reacts, so the reading is the level actually reached in that half period and holds no coupling kick.

## 4. Run

Output driver edge testbench at 6.0 GHz, ss corner, schematic: 98.3% swing for the first sizing with the corrected reading.
