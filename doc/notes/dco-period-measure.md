# DCO period scatter when measured on the buffered output

Describes commit 268976f; the reading window moved at 18eca26, and the banks were rebuilt at 5d44048 and ecbf9e7.

## 1. Symptom

With a 2 ps maximum step, successive periods measured at OUT_DIV scattered by about 0.08 ps around a 339 ps period. A fine step near 5 GHz changes the period by about 0.15 ps, so a short window would have put about 0.3 LSB of noise on every DNL point.

## 2. Cause

The tap buffer edge is fast, and the measure command interpolates linearly between time points, so the crossing time depends on where the time points fall on the edge. The ring nodes move slowly through mid-supply, where linear interpolation is nearly exact.

## 3. Fix

The bench measures the period at the ring node v(xdco.n1) at vdd/2. The scatter fell to about 0.003 ps per crossing. The period still drifts upward by 0.2 to 0.45 ps over the first 15 cycles while the inner nets of open switches settle, but adjacent fine codes drift alike and their difference holds to about 0.003 ps from cycle to cycle. The first period after the operating point carries the start-up and runs about 8% long (226.8 ps against 209.3 ps at band 22, fine 0, tt), so the bench reads the second period. A bench run that read the first period gave f_max = 8.77 GHz at tt instead of the settled value. The start and the reading window were changed later, as the note "DCO band ends read before the ring had settled" describes.

## 4. Run

Scratch transients of the DCO bench circuit at tt, band 22 and band 9, fine codes 0, 63 and 64, 2 ps maximum step, periods listed cycle by cycle at both nodes.
