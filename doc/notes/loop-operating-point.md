# Loop: no operating point for the analog top

**Symptom.** Every run of the analog top stopped before its transient: gmin and source stepping failed and the transient operating point ended with "timestep too small". An `rshunt` of 1 Tohm did not help.

**Cause.** The TDC's sampling flip-flops keep their state on dynamic nodes, which float at DC, and the divider's latches have no unique DC state either.

**Fix.** Every run of the loop bench, and the power bench, starts with `uic` from set initial conditions: the ring with one node low and the next high, and the divider in the state its own bench uses (toggle slaves high, modulus nodes low, retime slaves high). A supply ramp from zero was tried first. It solved the start, but the divider then woke in a different state in each deck, so the reference could not be placed on DIV from a shorter run.

**Run.** Loop bench and power bench at tt.
