# Loop: preset fine code two codes low

Describes commit ae67612; the readings follow the target period since e8ddb55, and the DCO was rebuilt since.

**Symptom.** In a four-cycle loop run at tt, REF to DIV grew by 7.6 ps in the first reference cycle, with the preset codes still in force, where the DCO search had put 5.0 GHz within a quarter of a fine code.

**Cause.** The search read the DCO between its third and eighth rising edges, within 2 ns of the start, while the inner nets of the open switches were still settling. A DCO and divider run with the preset codes gave 4.992 GHz between 1 and 3 ns and 4.989 GHz after 9 ns: a DIV period of 4,008.4 ps, 2.3 fine codes below 5.0 GHz. The same run with the fine code stepped from 68 to 75 at 8.3 ns moved to 5.0145 GHz within one reference period, 3.64 MHz a code, so the loop gain itself was as measured by the settled runs.

**Fix.** The preset fine code comes from runs read between the 15th and 24th rising edges of a 5 ns run (3 to 4.8 ns, within a quarter of a code of the settled frequency), and is corrected until the nearest code is found. The fine step still comes from short runs at codes 32 and 96, because both ends drift alike. The integrator moves about one code in 30 cycles at the planned gains, so the preset must be the nearest code for the loop to settle within the run.

**Run.** Loop bench at tt, four cycles, and two DCO and divider decks at the preset codes, flat and stepped.
