# DCO bench runs stopped by "timestep too small" at the fast corner

## 1. Symptom

At ff (-40 C, 0.735 V) with plain trapezoidal integration, a 2 ps maximum step and reltol=1e-4, about one code in ten stopped with "Timestep too small", reported at the code driver input (lc0) or inside the kit inverter (xdc0.n_m0_d). A 3 ps or larger step failed at tt as well. Adding 10 fF on the driver inputs, raising abstol or vntol, or adding rshunt did not help, and xmu=0.49 with chgtol=1e-15 only moved the failures to other codes.

## 2. Cause

The kit cells' netlists contain parasitic nodes of a few aF behind small resistances. With the default chgtol of 1e-14 C, the step control ignores the charge on these nodes, and the ring's coupling through the switch gates into the code lines makes them ring numerically until Newton fails. A 1 kohm resistor in front of each code driver made the driver input one more such node. With the kit inverters replaced by ideal sources, no run failed.

## 3. Fix

The bench drives each kit code driver straight from its source, as the analog top does, and sets chgtol=1e-16, which brings the small charges into the step control. Every code of the full fast-corner sweep then completed. The cost is about 1.7 times the time points of the default. A 1 ps maximum step also worked on the cases tried but doubles the run time, and damping with xmu=0.4 biases the frequency by 0.46%.

## 4. Run

Scratch runs of the DCO bench at ff, codes (1, 127), (2, 127), (9, 13), (9, 16), (9, 23), (31, 127) and (0, 0), then the whole bench at ff from the schematic with no failed run.
