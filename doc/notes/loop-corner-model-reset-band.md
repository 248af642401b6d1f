# Loop: model step run stopped on its reset band

Describes commit 8e2fc91; the logic's reset codes are coarse 0 and fine 114 since e60a0ca, and the DCO was rebuilt since.

**Symptom.** At ff the model's step run printed its response and then exited with 77 failed assertions, "DCO at 7.2029 GHz, above the divider's 7.00 GHz", every one from before the presets were written, and the loop bench stopped.

**Cause.** The model runner's logic leaves reset in band 16, the build's default, and runs there until the preset start writes the bench's codes. At ff the 5.0 GHz preset lies in band 9, and the bench's fit filled in the bands above it at 1.055 a code, which put band 16 at 7.2 GHz. The plant asserts that the DCO stays under the divider's 7.0 GHz in every cycle.

**Fix.** The bands above the preset band are filled in at 1.03 a code or less, so that band 31 ends at 6.9 GHz at most, and the bands below at 1.03 a code. The fit test writes the fit from preset bands 0, 9, 22, 29 and 31 and holds every band under 7.0 GHz.

**Run.** `signoff sim signoff/cedrin.toml loop --corner ff` on a scratch copy of the tree, then the same again with the fix.
