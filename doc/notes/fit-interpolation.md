# Model fit: interpolated tables against full tables at tt

Describes commit 7af96b6; the fit's band schedule changed at 8344077 (note "CI time on two cores", section 3), on banks rebuilt since.

## 1. Design

To stay near 8 minutes of CPU a corner, the fit runs part of each DCO table and interpolates the rest linearly. At the corner's temperature every band is run at fine 127 and bands 0, 4, 8, ..., 28 and 31 at fine 0, and the other bands take the ratio of their ends from their neighbours. At the temperature ends bands 0, 8, 16, 24 and 31 are run at both fine ends, and the other bands take the ratio to the corner's table. The fine profile is run on every eighth code and on code 127.

## 2. Check

The full tables were run once at tt with the fit's own sessions: every band at fine 0 and 127 at -40, 25 and 125 C, and all 128 fine codes of band 22. The table gives the largest error of each interpolated table against them, in fine codes of the band concerned (3.65 MHz at 5.0 GHz).

| Table | Largest error | Where |
|---|---|---|
| 25 C, fine 0 | 0.87 codes | band 22; the ratio of the ends bows between runs |
| -40 C, fine 0 and 127 | 0.21 and 0.64 codes | bands 25 to 30 |
| 125 C, fine 0 and 127 | 1.19 and 2.22 codes | bands 25 to 30, above 6 GHz at tt |
| 125 C, fine 0, from the interpolated 25 C table | 1.54 codes | bands 25 to 30 |
| fine profile | 0.056 LSB (0.021 LSB rms) | code 85 |

The full fine profile has a largest DNL of 0.21 LSB (step 122). Sampling every fourth code would bring the profile error to 0.038 LSB, and taking fine 0 from every eighth band would bring the 25 C error to 3.05 codes. Every error is far below the 10 codes to which the drift step needs the band step, and the profile error is a tenth of the DNL that the loop's limit cycle sees.

## 3. Run

A scratch script at tt, outside signoff, that calls `cedrin.model_fit.dco_session` with the header and cell netlists of a `signoff sim` run at tt, two sessions side by side. It took 1,226 s of ngspice CPU. The interpolated tables were formed from the same readings by `corner_table`, `end_table` and `fine_profile`. All figures are from the schematic.
