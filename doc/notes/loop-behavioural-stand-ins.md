# Loop: behavioural stand-ins too slow to close the first loop

Describes commit 268976f; the settling run uses event-driven stand-ins since 8e2fc91.

**Symptom.** The first loop, with every analog block behavioural (model/spice), needed 14 Newton iterations a time step and had run 18 ns of the timed slice after more than 20 minutes when it was stopped. An event-driven oscillator (XSPICE d_osc) in place of the B-source ring hung in two of its first runs.

**Cause.** The B-source ring's edge, tanh(12 sin), was steep enough to defeat Newton's first guess at every edge. Why the all-behavioural slice stayed slow after that was not traced, and neither was the d_osc hang.

**Fix.** The ring's edge was softened to tanh(4 sin) behind 200 ohm and 0.2 fF, which brought the DCO runs to about five iterations a step. The bring-up then kept the transistor TDC and reference buffer from the first run: stage `dco,divider` (behavioural DCO and divider, 798 FinFETs), stage `dco` (transistor divider, 1,010 FinFETs), then every block on transistors (1,176 FinFETs). Both stages passed their DCO search, TDC fit and logic build, and their loop transients were stopped unfinished so that CI's run had the cores. No stage has a lock result yet, and the all-behavioural stage was not completed either.

**Run.** Loop bench at tt with `CEDRIN_BEHAVIOURAL` set to `refbuf,dco,divider,tdc`, `dco,divider` and `dco`, outside CI.
