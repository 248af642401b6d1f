# Settling run: criterion met while the error still moved

Describes commit 8e2fc91; the criterion is unchanged, and on the held DCO banks the run at tt settles after 48 cycles (two-core CI run of 3c135d0).

**Symptom.** With a slope bound of 0.05 tap a cycle (0.35 ps a cycle at tt), the settling run was declared settled after 78 cycles, over a window that ran from -10.6 ps to -2.1 ps, with a slope of 0.34 ps a cycle.

**Cause.** Near lock the loop moves the phase by one fine code's worth at a time (2.9 ps a cycle at tt) and then holds, so a window that holds one such move and many flat cycles has a small least-squares slope.

**Fix.** The slope bound is 0.02 tap a cycle (0.14 ps a cycle at tt, 2.2 ps over the 16-cycle window), with the mean within half a tap. The same run then settles after 85 cycles, with a mean of -2.94 ps and a slope of 0.06 ps a cycle over its last 16, of which 13 are flat at -2.76 ps. Half a tap is the tightest mean bound that the TDC can resolve, because the loop holds the phase anywhere inside the code next to the set point.

**Run.** Settling deck of `cedrin.loop_corners` at tt from the recorded tt fit, in a scratch folder, outside CI. The criterion tests in `tests/test_loop_corners.py` cover a settled, a drifting, an offset and an oscillating error.
