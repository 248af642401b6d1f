# Settling run: transistor TDC over its CPU budget

Describes commit 8e2fc91; the TDC gained its STOP wire and regenerating samplers at 5d44048.

**Symptom.** A 12 ns slice of the settling run with the reference buffer, the TDC, the two clock buffers and the calibration drivers on transistors (831 FinFETs) and the DCO and divider event-driven took 57.5 s of CPU at a 3 ps step limit (4,104 time points), 4.8 s a nanosecond. The run's 240-cycle limit is 960 ns, about 77 minutes, and even the 85 cycles that tt needs to settle take about 27 minutes, against 5 minutes a corner.

**Cause.** The TDC's line and samplers switch on every reference cycle, and its resolution needs the 3 ps step limit over the whole run, since ngspice holds one step limit for a transient.

**Fix.** The settling run uses event-driven stand-ins for the reference buffer and the TDC as well (`model/spice/tdc_event.sp`), with the tap and offset that the bench's own TDC run gives at the corner, and the log says so. The whole settling run then takes about 1 s of CPU at every corner. The transistor TDC is kept in both transistor runs, which give the count, sign, spur and agreement rows.

**Run.** Slice deck of the settling run at tt with the netlists and logic library of the tt loop bench run, 12 ns, in a scratch folder, outside CI.
