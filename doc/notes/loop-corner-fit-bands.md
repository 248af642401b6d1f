# Loop: model fit with bands outside the fit's range

Describes commit 8e2fc91; the DCO was rebuilt since, and the 5.0 GHz preset at ss lies in band 28.

**Symptom.** At ss the loop bench stopped after its settling run with "band 0 at -40.0 C runs from 9.74712e+08 to 1.12525e+09 Hz".

**Cause.** The bench writes the model's fit from its own readings, which measure only the preset band. The other 31 bands are filled in at a fixed ratio a coarse code, and the first ratio was the tuning curve's own, 1.055. At ss the 5.0 GHz preset lies in band 29, so band 0 came out at 1.0 GHz, below the 1 GHz floor that the fit file's check sets.

**Fix.** The filled-in bands step by 1.03 a code, which keeps bands 0 and 31 between 1.9 and 13 GHz for a 5.0 GHz preset in any band. The step runs never leave the preset band, so these bands set no figure; the fit file's comment lines say which records were measured.

**Run.** `signoff sim signoff/cedrin.toml loop --corner ss` on a scratch copy of the tree; the fit tests in `tests/test_loop_corners.py` write and read the fit at tt, ss and ff.
