# DCO fine unit sized by hand came out far from the needed step

Describes commit 268976f; the fine unit is a four-fin varactor since ecbf9e7.

## 1. Symptom

The first fine unit (0.38 fF, from the series formula with an assumed 0.2 fF of inner-net load) gave a fine range of only 0.75 of a band step, so adjacent bands did not overlap at all. A 0.55 fF unit then gave a fine range of 2.3 band steps and a 4.9 MHz step at 5 GHz.

## 2. Cause

An open unit is not a fixed series capacitance. Its inner net swings with the ring node and is clamped by the switch at each low excursion, so the off-state load depends on the waveform. The fine bank also sits on one node, and its effect on the period differs from that of the coarse bank, which loads all three.

## 3. Fix

The unit and the coarse unit were set from measured band tables, in steps of 1/f, until the band step near 5 GHz was about 72 fine codes at tt (42% overlap, 3.65 MHz fine step). The units are 0.305 fF (fine) and 4.52 fF (coarse).

## 4. Run

Scratch transients of the DCO at tt from the schematic with units of 0.38, 0.55 and 0.45 fF, then the DCO bench at tt with 0.33 and 0.305 fF.
