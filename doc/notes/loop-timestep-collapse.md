# Loop: time step collapse with the DCO running

**Symptom.** Runs of the DCO with its divider, and of the whole loop, stopped with "timestep too small" after 0.02 to 6.4 ns. The node named was the coarse bit 0 code net (`c0`) or the inner node of its kit inverter (`xdc0.n_m0_d`), or no node ("cause unrecorded") in the whole loop. Most of the stops came a few picoseconds after a whole number of DCO periods (200 ps) from the set start, so at one phase of the ring.

**Cause.** Not traced to one device. The stop is not the kit cell's parasitic network: with the code drivers replaced by ideal sources behind 1 kOhm, or with plain two-device inverters in place of the kit cells, the run still stopped at `c0`. It comes with large time steps. With the default tolerances and a 4 ps step limit, every whole-loop variant stopped (trap, Gear, abstol 1e-11, plain inverters) and about half of the DCO variants did. A 10 ps limit stopped within about 40 ps, and a 3 ps or 2 ps limit ran clean in both decks. From the tight setting below, raising trtol to 20, reltol to 2e-3 or chgtol to 1e-16 brought the stops back. rshunt=1e9 and itl4=100 did not clear them.

**Fix.** Every deck of the loop and power benches runs with the default tolerances and a 3 ps step limit (about 67 steps a DCO cycle). A run that still stops is run once more with a 2 ps limit. The earlier fix, chgtol=1e-17 with abstol of 1e-10 or 1e-11 at 4 ps, also ran clean, but its step control took 590 accepted and 220 rejected steps a nanosecond, about twice the CPU (see the note on loop CPU).

**Run.** `dco_c22_f71_settled` deck of the loop bench at tt (5 ns), about 35 variants, and a 10 ns whole-loop deck at tt, 20 variants, run side by side.

**Retest on the held banks.** The collapses above were seen before the bank nets were held and the fine unit became a varactor (note "DCO bank nets floated behind open switches"), so the loop decks were run again at larger step limits on commit 89eeb1a, with every other deck of the bench at 3 ps (`signoff sim signoff/cedrin.toml loop` with the loop deck's `.tran` changed by hand). At 5 ps the whole transistor run at tt stopped at 9.92 ns, at a singular matrix in the divider's retiming flop (`xtop.xdivider.xretime.nqn`). At 4 ps the stepped locked run stopped at 38.0 ns at ss and at 22.1 ns at ff, both "cause unrecorded". Each stop would cost a rerun at 2 ps, so the loop decks keep their 3 ps limit. The whole run at tt at 4 ps was stopped by hand before its end, so it gives no figure.
