# Loop: CPU of the transistor analog top

Describes commit 268976f; the analog top holds 1,595 FinFETs since ecbf9e7, and the bench's later CPU is in the note "CI time on two cores".

**Symptom.** The first estimate of the whole loop at tt was more than 100 minutes of CPU, about 50 us a FinFET a time step at 2 ps steps, against the 18 us of the plan's measurement. After the first fixes the whole run still took about 90 minutes, and CI's run of `signoff run`, on two cores, did not finish within its 120 minutes.

**Cause.** Three causes were found in turn. With the default sparse solver the TDC needed about 10 Newton iterations a time step while its line rippled. XSPICE devices cut the transient tolerance trtol from 7 to 1 unless the control variable xtrtol is set. Last, the tight charge tolerance (chgtol=1e-17) that had cured a time step collapse made the step control take about 590 accepted and 220 rejected steps a nanosecond, where the step limit alone asks for 250 to 330. The BSIM-CMG evaluation takes about three quarters of the CPU (perf, 0.6 ns of the loop deck), so the CPU follows the number of Newton iterations times the 1,176 FinFETs of the analog top.

**Fix.** KLU (`.options klu`) took the TDC's fitting run from 304 s to 74 s of CPU. `set xtrtol=7` took the loop deck from about 75 to about 30 s of CPU a nanosecond. The default tolerances with a 3 ps step limit take it to 17.4 s a nanosecond (10 ns in 174 s, three runs side by side: 3,397 accepted steps, one rejected, about two iterations a step); a 2 ps limit took 24 s a nanosecond. The run is 31 reference cycles from the first DIV edge, and the start error is 125 ps.

**Run.** TDC fitting deck and 6 ns and 10 ns loop decks of the loop bench at tt, solver and tolerance variants run side by side.
