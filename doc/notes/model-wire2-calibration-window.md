# Model bench at ss_w2: calibration run ended before the line did

## 1. Symptom

`python3 -m cedrin.sweep wire2 --only model` ran the model bench at tt_w2, ss_w2 and ff_w2. At ss_w2 the bench stopped in its fit with "TDC tap 50 never switched after the START edge at 9.937 ns". tt_w2 and ff_w2 ran to the end.

## 2. Cause

The fit's analog-top run of the TDC stops 0.8 ns after the DIV edge of its last calibration sample. At the slow corner with twice the wire load a tap takes about 12.5 ps, so the 64 taps need about 0.8 ns from START and the last taps switch after the run has ended. With the estimated wire load the line takes 0.61 ns at ss.

## 3. Fix

The run now ends 1.2 ns after the DIV edge of its last sample, the length of 64 taps of 18 ps, which is half again the slowest tap seen (12.5 ps at ss_w2). It is 0.4 ns longer at every corner. The model at ss_w2 has not been run again since the change.

## 4. Run

`python3 -m cedrin.sweep wire2 --only model` (job model_ss_w2, `signoff sim signoff/cedrin.toml model --corner ss_w2`), schematic.
