# Noise: jitter terms above the architecture's budget

Describes commit 943ee77, on the DCO before its bank nets were held, at N = 20 alone and without the thermal floor of the ring. Its figures are superseded by those in the note "Noise: ring below its thermal bound".

**Symptom.** The random jitter estimate at tt is 2.14 ps rms from 10 kHz to 100 MHz, against 1.4 ps in the jitter budget of the Cedrin architecture (section 3). It meets the specification's limit of 5 ps and its stretch row of 4 ps. Two terms exceed their share, and the free-running DCO reads -89.0 dBc/Hz at 1 MHz from 5.0 GHz against the architecture's DCO budget of -92 dBc/Hz. The table lists each term with its share in that budget.

| Source | Budget (ps rms) | Estimate (ps rms) |
|---|---|---|
| DCO thermal and flicker noise | 0.6 | 0.91 |
| Fine-bank quantisation | 1.1 | 1.81 |
| TDC quantisation | 0.6 | 0.62 |
| Reference buffer | 0.2 | 0.25 |
| Reference input | 0.1 | 0.10 |
| Total | 1.4 | 2.14 |

**Cause.** Below its 7.8 MHz bandwidth the loop's high-pass is of first order, because Ki = Kp/32 puts the integral zero about a decade lower: |1 - H| is 0.14 at 1 MHz and 0.62 at 3 MHz, and it peaks at 1.2 above the bandwidth. The fine code's quantisation noise falls as 1/f², so it passes below the bandwidth with a nearly flat density instead of being cut off there. The part below 7.8 MHz gives 1.41 ps and the part above it 1.14 ps, where a cut-off at the bandwidth would give 0.99 ps for the 3.58 MHz step. Raising Ki/Kp to 1/16 or 1/8 raises the term (1.85 and 1.92 ps) through the peaking. The budget's DCO share came from a phase noise target, while the estimate comes from the ring's impulse sensitivity function and device noise. Flicker adds little after the loop: the thermal part alone is 0.88 ps.

**Fix.** None is needed for the rows, and the architecture's jitter table should carry the estimated terms. The fine step sets the largest term in proportion, so a smaller fine unit is the lever if the margin must grow.

**Run.** `cedrin.noise_budget.budget` at tt, schematic, called from Python on the header and netlist that `signoff sim signoff/cedrin.toml power --corner tt` wrote, with alpha 0.125 and Ki/Kp 1/32 (the architecture's gains, section 2), one cycle of latency, the loop bench's 6.92 ps tap and the 3.578 MHz fine step of the budget's own DCO search, which gave coarse 22 and fine 71. The run took 272 s of CPU, 139 s of them in the search, and drew `doc/phase_noise_tt.png`; the same run beside other jobs took 330 s. The flicker is BSIM-CMG's default, uncalibrated, and the ring's l=40n devices lie outside the 21 nm fit of the ASAP7 cards.
