# Loop: behavioural stand-ins too slow to close the first loop

**Symptom.** The first loop, with every analog block behavioural (model/spice), needed 14 Newton iterations a time step and ran 18 ns of the timed slice in more than 20 minutes, longer than the transistor analog top takes. An event-driven oscillator (XSPICE d_osc) in place of the B-source ring hung in two of its first runs.

**Cause.** The B-source ring's edge, tanh(12 sin), was steep enough to defeat Newton's first guess at every edge, and the behavioural TDC turned each of its 64 taps into a digital event and a bridge into the analog netlist. The d_osc hang was not traced.

**Fix.** The ring's edge was softened to tanh(4 sin) behind 200 ohm and 0.2 fF, which brought the DCO runs to about five iterations a step. The loop was then brought up with the transistor TDC and reference buffer from the first run, and behavioural DCO and divider (stage `dco,divider`), then with the transistor divider (stage `dco`), then with every block on transistors. The all-behavioural stage was not completed.

**Run.** Loop bench at tt with `CEDRIN_BEHAVIOURAL=refbuf,dco,divider,tdc`, outside CI.
