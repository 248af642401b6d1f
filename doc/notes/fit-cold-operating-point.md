# Model fit: DCO operating point at -40 C

Describes commit 7af96b6; the DCO's banks were rebuilt at 5d44048 and ecbf9e7.

## 1. Symptom

In the first fit at tt, every run of the DCO session at -40 C stopped at its operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, with a singular matrix reported at `xcell0.tm_pu2`, and the transient operating point then failed with "timestep too small". The sessions at 25 C and 125 C solved.

## 2. Cause

The DCO in the fit is loaded by its real next stages: the first divider cell and both retiming flops on OUT_DIV, and the output driver with its 100 fF on OUT_CLK. With MODIN and P held low, the stack nodes of the first cell's merged-AND master have no DC path but leakage, which is very low at -40 C. This is the failure that the divider bench met at slow and cold.

## 3. Fix

The DCO sessions set `rshunt=1e9`, as the divider bench does. A 1 Gohm shunt leaks under 1 nA a node, against ring currents near 100 uA, and its time constant on a 0.3 fF fine-unit inner net is about 0.3 us, far beyond the 1 ns of a reading. The calibration run of the analog top starts with `uic` and needs no shunt. Every DCO session also checks that ngspice reports each analysis at the temperature that was asked for.

## 4. Run

A scratch run of `cedrin.model_fit.fit_corner` at tt outside signoff, with the header and cell netlists of a `signoff sim` run at tt, before and after the change. With the shunt, band 22 ran from 5.213 to 5.723 GHz at -40 C, 4.777 to 5.241 GHz at 25 C and 4.422 to 4.847 GHz at 125 C (schematic, 2 ps steps).
