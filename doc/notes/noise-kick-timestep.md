# Noise: time step of the kick run

Describes commit 943ee77; the DCO's banks were rebuilt at 5d44048 and ecbf9e7.

**Symptom.** At the 3 ps step limit of the loop decks, the mean of the ring's impulse sensitivity, which sets the flicker up-conversion, read 7% away from a run at 1 ps.

**Cause.** The ISF's mean is about 5% of its rms, the small difference of a positive half cycle and a negative one, so a small error in each step shows strongly in it. The table lists the same 40 kicks on n1 at three step limits (26.5 ns each).

| Step limit | ISF rms (s/C) | ISF mean (s/C) | Fit residual (fs rms) | CPU (s) |
|---|---|---|---|---|
| 1 ps | 680.8 | -35.8 | 0.84 | 210 |
| 2 ps | 678.8 | -36.7 | 0.96 | 121 |
| 3 ps | 682.9 | -38.2 | 2.23 | 76 |

**Fix.** The kick run uses a 2 ps step limit, 100 steps a cycle at 5 GHz, which keeps the rms within 0.3% and the mean within 2.5% of the 1 ps run. The kick size was then checked on the budget's own run of 36 kicks over the three nodes. Kicks of 2 fC gave the rms of the 1 fC run within 0.25% and its mean within 0.3%, and kicks of -1 fC the rms within 0.6% and a mean of -28.0 s/C against -32.7 s/C. So 1 fC is in the linear range, and the mean carries about 15% of numerical spread, which moves the DCO term by under 0.01 ps because flicker adds only about 0.2 ps to it in quadrature.

**Run.** Scratch kick decks of the DCO at coarse 22 and fine 71, tt, schematic, 40 kicks of 1 fC on n1, and the kick deck of the budget run at tt with 1, 2 and -1 fC.
