# Settling run: reference edge late by a solver step

**Symptom.** The settling run placed its reference for a start error of 125 ps and measured 115.0 ps.

**Cause.** The reference was an analog pulse source behind an analog-to-digital bridge. The bridge sees the crossing only at the solver's next time point, which with 60 ps edges is the end of the edge, and the settling run takes steps of up to 50 ps elsewhere.

**Fix.** REFB in the settling run is an event-driven clock (d_osc at 250 MHz with a constant control) whose first rising edge is placed by its initial phase. The same placement gave a start error of 120.2 ps for 125 ps asked. The 4.8 ps that remain were not traced; the start error that the row reads is the one measured from the run's own REFB and DIV edges.

**Run.** Settling deck of `cedrin.loop_corners` at tt from the recorded tt fit, in a scratch folder, outside CI.
