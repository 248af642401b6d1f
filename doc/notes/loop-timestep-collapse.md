# Loop: time step collapse in a code driver

**Symptom.** Runs of the DCO with its divider stopped after 0.6 to 6 ns with "timestep too small" at an inner node of the coarse bit 0 code driver (`xdc0.n_m0_d`, a parasitic node of the kit inverter). It happened with and without KLU, with chgtol of 1e-16 and 1e-17, with gmin and rshunt, and with or without the operating point.

**Cause.** Not traced to one device. It came and went with the codes and the solver settings, always at a parasitic node of a kit cell, whose charges are near 1e-17 C.

**Fix.** `abstol=1e-11` cleared the first case, but the DCO run at coarse 22, fine 32 then collapsed at 3.29 ns at the same node. Of six variants of that run, the default solver, Gear integration, a 2 ps step limit and `abstol=1e-10` ran clean, and `gmin=1e-10` and `rshunt=1e9` did not. The DCO runs use `abstol=1e-10`, which also ran the search codes 16, 20, 23 and 24 clean. The whole loop is the other way round: with `abstol=1e-10` it collapsed at 2.81 ns, and with `abstol=1e-11` it ran 16 ns clean (and 20 ns with the earlier DCO), so the loop and power decks keep 1e-11. Any run that still collapses is run once more with Gear integration, which took about twice the CPU.

**Run.** `div_edges` and `dco_c22_f32` decks of the loop bench at tt, six variants each, run side by side.
