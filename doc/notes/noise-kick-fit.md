# Noise: kick fit bent by the start-up cycles

Describes commit 943ee77; the DCO was rebuilt since, and kicked-node edges are taken with hysteresis since ecbf9e7.

**Symptom.** The first fit of a run with 40 charge kicks on ring node n1 left 792 fs rms of residual against steps of about 600 fs, and gave two steps of -4.1 ps and -8.3 ps where their neighbours in phase read about -1 ps.

**Cause.** The fit took every rising edge of n1 from the start of the run. The first period after the initial conditions is about 10% long (219 ps against 199 ps), which the cubic spline that follows the period's drift, with a knot every six cycles, cannot bend to. The misfit went into the steps of the kicks nearest the start.

**Fix.** Edges earlier than four periods before the first kick are left out of the fit. The same run then fits to 0.96 fs rms and its steps lie on one smooth curve of phase. The budget stops when the residual exceeds 5% of the median step.

**Run.** Scratch kick decks of the DCO at coarse 22 and fine 71, tt, schematic, 40 kicks of 1 fC on n1 three cycles apart, at 1, 2 and 3 ps step limits.
