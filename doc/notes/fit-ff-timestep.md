# Model fit: time step collapse at ff

Describes commit 7af96b6; the DCO's banks were rebuilt at 5d44048 and ecbf9e7.

## 1. Symptom

At ff the model bench stopped in the run of the DCO and divider that places the calibration run: "Timestep too small" at 0.19 ns, with the trouble at node `xdc0.n_m0_d`, an inner node of a kit code driver. The DCO sessions at that corner had run clean.

## 2. Cause

The decks of the analog top and of the DCO with its divider take the loop bench's 3 ps step limit and default tolerances. At -40 C the kit cells' small parasitic nodes hold charges far below the default chgtol, so the step control does not see them, as the DCO bench found at ff. The DCO sessions had already moved to 2 ps steps with chgtol=1e-16 for the same reason.

## 3. Fix

A run that collapses is repeated once with 2 ps steps and chgtol=1e-16, and the log says so. The collapse comes in the first nanosecond, so the repeat costs little more than the run itself. Run on the ff netlists, the divider deck took 34.2 s with 2 ps steps and 34.0 s with 3 ps steps and chgtol=1e-16, against 28.6 s at 3 ps at tt.

## 4. Run

`signoff sim signoff/cedrin.toml model --corner ff` on a scratch copy of the tree with the model bench entry, then the failed divider deck run by hand in a scratch folder with each change.
