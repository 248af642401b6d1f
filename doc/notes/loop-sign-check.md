# Loop: sign check that never fired

Describes commit e8ddb55; the analog top holds 1,595 FinFETs since ecbf9e7, and the PI update check joined at 502c1fc.

**Symptom.** The recorded lock run at tt printed `sign_errors = 0`, but no cycle of it reached the check's thresholds (a wanted correction of 1.5 codes, or a step of 2 codes). With Kp near 77/256 the phase moves by under 2.5 taps a cycle, so every fine step after the first is one code. Through the same analysis, synthetic waveforms of a loop with an integrator of the wrong sign gave 0 sign errors, and those of a DCO of the wrong sign gave 1 in 12 cycles, in which the fine code moved the wrong way 7 times.

**Cause.** The thresholds were set well above the steps that a settling loop makes, and the bench did not count how many checks had fired.

**Fix.** Two checks replace the old pair, and the bench prints `sign_checks`, the number that fired. It stops with a failure when none fired.

- Every cycle in which the fine code moves is checked against the DCO period, taken as the DIV period over its cycle count so that a miscount cannot pass for a period change. A higher code must give a shorter period. This check holds the DCO's sign.
- The integrator is checked through the fine codes. Each code less the proportional part of the TDC word that set it gives the integrator to within half a code, and its change from the first update to the last must follow the TDC error summed between them. A DIV edge late on the set point means a DCO behind the reference, which the loop must speed up. The check fires once the summed error times Ki reaches one code, which keeps it clear of rounding. It holds the sign of the logic.

A loop with the integrator of the wrong sign drives its own error up, so this check fires where it is needed. In a settling run of the right sign at the planned gains the integrator moves by under a code in 31 cycles and the check does not fire. The DCO check then carries the figure. In the whole transistor loop at tt (start error 130.1 ps, 12 cycles held, 30 cycles counted) the fine code moved 7 times, every move was checked and none had the wrong sign, and the integrator check did not fire.

A run of the DCO with its divider at coarse 22, in which the fine code was stepped by one code, up or down, at the start of 12 of 15 reference periods, gave a DIV period change of 2.5 to 3.1 ps a code, always of the right sign, and changes of at most 0.2 ps in periods with no step. One code is therefore well clear of the simulation's own scatter.

A third check, of every fine-code move against the PI update of its TDC words, was added after commit 6975d10 (note "Loop: sign check blind to the proportional path").

**Run.** `signoff sim signoff/cedrin.toml loop --corner tt`, every block on transistors (1,214 FinFETs), schematic, 2,087 s of CPU for the bench. DCO and divider deck of the loop bench at tt, coarse 22, fine code 70 to 74 stepped from a source, 64 ns (336 s of CPU), outside CI. The synthetic waveforms are those of the analysis tests in `tests/test_loop_bench.py` (a right loop, a DCO of the wrong sign, an integrator of the wrong sign and a 21-count cycle), run through the earlier analysis and the present one.
