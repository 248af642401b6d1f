# Loop: time step collapse in a code driver

**Symptom.** Runs of the DCO with its divider stopped after 0.6 to 6 ns with "timestep too small" at an inner node of the coarse bit 0 code driver (`xdc0.n_m0_d`, a parasitic node of the kit inverter). It happened with and without KLU, with chgtol of 1e-16 and 1e-17, with gmin and rshunt, and with or without the operating point.

**Cause.** Not traced to one device. The kit cells' parasitic networks hold charges near 1e-17 C, and the default absolute current tolerance let Newton stall there.

**Fix.** `abstol=1e-11` in the loop bench and the power bench. A 2 ps step limit also ran clean but doubles the time points.

**Run.** `div_edges` deck of the loop bench at tt, six variants run side by side.
