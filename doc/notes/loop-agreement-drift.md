# Loop: model agreement counted the runs' own drift

Describes commit 502c1fc on the DCO of 6975d10; the bank nets are held since ecbf9e7, and the agreement at ss reads 16.10% in the two-core CI run of 3c135d0.

## 1. Symptom

At ss `step_error_pct` read 36.67% against the 20% limit. Ahead of the reference step the transistor error fell from +1.95 ps to -20.65 ps over nine cycles with the fine code held at 54, and after the step the transistor error sat 14.9 ps from the model's already at the first compared sample (-73.74 ps against -58.89 ps), before the loop had answered the step at all.

## 2. Cause

Each run was judged against the mean of its own eight samples ahead of the step, with no trend removed. The transistor run drifted by 2.5 to 3.2 ps a cycle, faster as it went, so that mean (-10.18 ps) lay four and a half cycles of drift, about 14 ps, behind the sample at the step, which is most of the gap at the first compared sample. The drift then went on through the ten compared samples. A drift of 1.3 ps a cycle alone gives 13 ps over ten cycles, 22% of the 60 ps step. The model's fine gain was also the secant from fine 32 to fine 96 (7.124 MHz a code at ss), where the loop runs at fine 54.

## 3. Fix

The locked transistor run and the model case each run a twin without the step, from the same codes, reference placement and length, and the figure compares the stepped run less its twin (note "Loop: model agreement from stepped and unstepped twins"). The model's fine gain is measured from settled readings four codes either side of the preset (6.938 MHz a code at fine 54 at ss).

## 4. Run

`signoff sim signoff/cedrin.toml loop --corner ss`, schematic, on commit 6975d10 for the symptom (bench CPU 841 s, locked run 687 s), and on this change for the fix, which reads 28.09% at ss with the twins. The drift is gone from that figure, and the row stays open for the residual described in the twins note.
