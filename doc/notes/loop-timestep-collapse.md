# Loop: time step collapse in a code driver

**Symptom.** Runs of the DCO with its divider stopped after 0.6 to 6 ns with "timestep too small" at an inner node of the coarse bit 0 code driver (`xdc0.n_m0_d`, a parasitic node of the kit inverter). It happened with and without KLU, with chgtol of 1e-16 and 1e-17, with gmin and rshunt, and with or without the operating point.

**Cause.** Not traced to one device. It came and went with the codes and the solver settings, always at a parasitic node of a kit cell, whose charges are near 1e-17 C.

**Fix.** `abstol=1e-11` cleared the first case, but the DCO run at coarse 22, fine 32 then collapsed at 3.29 ns at the same node. Of six variants of that run, the default solver, Gear integration, a 2 ps step limit and `abstol=1e-10` ran clean, and `gmin=1e-10` and `rshunt=1e9` did not. The benches use `abstol=1e-10`, which also ran the search codes 16, 20, 23 and 24 clean, and a run that still collapses is run once more with Gear integration, which takes about twice the CPU.

**Run.** `div_edges` and `dco_c22_f32` decks of the loop bench at tt, six variants each, run side by side.
