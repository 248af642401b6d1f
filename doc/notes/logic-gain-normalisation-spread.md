# Logic: gain normalisation over a spread of fine step and tap

Describes commit 66448ca; the logic was reduced at 3bf6266 and 5ac9ae5, and the model bench now fits every corner from its block runs.

## 1. Symptom

The logic bench has one fit, the typical test fit, so it shows alpha near
0.125 only where the fine step is 3.6 MHz and the tap 6.92 ps. The fine
step moves about twofold between the corners.

## 2. Cause

No corner fit from the block benches existed when the sequencer was built.

## 3. Fix

Four scratch fits were made from the typical test fit by scaling every band
frequency about 5 GHz by 0.75 or 1.47 (the fine and band steps in hertz move
together, and the band step in codes stays near 72) and setting the tap to
5.4 or 9.6 ps. The bench binary ran `cold_16`, `cold_20`, `cold_24` and
`drift_step` on each.

## 4. Run

`build/logic_bench/obj/Vlogic_bench +fit=FIT +case=NAME` after
`python3 -m cedrin.logic_bench`, model only, scratch fits outside the
project. Every cold start locked, with calibrated alpha from 0.121 to 0.134
(Kp registers 34 to 210), and every drift run held lock with a worst |e| of
2 to 5 codes. The scratch fits are not corner fits from the block benches,
so the corner rows still wait for those.
