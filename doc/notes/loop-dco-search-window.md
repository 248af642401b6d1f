# Loop: DCO search measured past the end of its run

Describes commit 268976f; the code search reads bands 16 and 24 and then follows a secant on the period since 8344077.

**Symptom.** The first DCO run of the loop bench failed: the 16th rising edge of OUT_DIV was not reached in 4 ns.

**Cause.** Coarse code 16 at mid fine code gives 3.75 GHz at tt, well below the middle of the coarse range, so ten periods after five did not fit.

**Fix.** The search measures five periods at the ring node from its third rising edge, which fits 4 ns down to about 2.5 GHz.

**Run.** Loop bench at tt, DCO search.
