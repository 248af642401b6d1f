# Loop: CPU of the transistor analog top

**Symptom.** The first estimate of the whole loop at tt was more than 100 minutes of CPU: about 50 us a FinFET a time step at 2 ps steps, against the 18 us of the plan's measurement.

**Cause.** With the default sparse solver the TDC needed about 10 Newton iterations a time step while its line rippled, and the 2 ps step limit held the step count near one a picosecond between edges.

**Fix.** XSPICE devices cut the transient tolerance trtol from 7 to 1 unless the control variable xtrtol is set. With `set xtrtol=7` the loop deck takes about 30 s of CPU a nanosecond instead of about 75. KLU (`.options klu`) took the TDC's fitting run from 304 s to 74 s of CPU (3,269 to 2,511 time points, 32,231 to 8,000 iterations). The step limit is 4 ps, about 50 steps a DCO cycle. The run is 31 reference cycles from the first DIV edge, and the start error is 125 ps.

**Run.** TDC fitting deck and a 6 ns loop deck of the loop bench at tt, solver and tolerance variants run side by side. Variants with reltol=2e-3 or xtrtol=20 stopped with "timestep too small" within 3 ns.
