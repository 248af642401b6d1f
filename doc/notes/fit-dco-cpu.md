# Model fit: CPU of the DCO tables

Describes commit 7af96b6; the fit runs the tops of every second band under band 24 since 8344077, on banks rebuilt since.

## 1. Symptom

The first fit at tt ran every band at fine codes 0 and 127, the temperature ends on every fourth band and the fine profile on every fourth code, at 2 ps steps. It took 706 s of ngspice CPU against the fit's share of about 8 minutes: 131 DCO readings of 3.6 to 4.1 s each, the divider run of 29 s that places the calibration run, and the calibration run of the analog top (10.7 ns, 169 s).

## 2. Cause

Each reading is a transient of about three periods from its own operating point, and the operating point alone takes about 1 s, because gmin stepping runs every time. The bands below 4 GHz are the slowest readings, and they are needed, since band search starts from the lowest band.

The tolerances and the step were tried on eleven codes of band 22 at tt. The DCO bench's tolerances (reltol=1e-4, chgtol=1e-16) took 83.5 s and the defaults 41.2 s, with the same fine steps to within 0.1 MHz (3.6 MHz a step). A 3 ps step limit took 29.7 s, read 0.04% lower and lost the 5% larger step at the carry from code 63 to 64, and at -40 C its runs collapsed with "timestep too small" at a kit cell's parasitic node, with or without chgtol=1e-16. At 2 ps, chgtol=1e-16 alone cost nothing (58.3 s against 61.3 s for fourteen codes at -40 C).

## 3. Fix

The fit keeps 2 ps steps with chgtol=1e-16 and the default reltol, and runs fewer codes. At the corner's temperature every band is run at fine 127 and every fourth band at fine 0, and the other bands take the ratio of their ends interpolated between those. The temperature ends are run on bands 0, 8, 16, 24 and 31 at both fine ends, and the fine profile on every eighth code. That is 77 readings at tt and 67 at ss and ff, where the corner's temperature is one of the ends. The interpolation is checked against full tables in the note on the fit's interpolation.

## 4. Run

Scratch runs of `cedrin.model_fit` at tt outside signoff with the header and cell netlists of a `signoff sim` run, then `signoff sim signoff/cedrin.toml model --corner tt` on a scratch copy of the tree with the model bench entry: 423 s and 449 s of ngspice CPU for the fit in two runs, 564 s at ss and 523 s at ff, with two runs side by side on a shared machine.
