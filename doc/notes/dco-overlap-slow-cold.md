# DCO band overlap under 30% at slow and cold

## 1. Symptom

The DCO bench at slow transistors, 0.665 V and -40 C, with the slow corner's capacitors (x1.15) and 0.15 fF on every local net, printed `overlap_min_pct = 28.38` against at least 30 (`signoff sim signoff/cedrin.toml dco --corner ss --at temp=-40` on commit 805fb19, schematic, 594 s of analysis). The table gives the band ends that set it.

| Band | fine 0 (GHz) | fine 127 (GHz) | Overlap with the next (%) |
|---|---|---|---|
| 22 | 3.683 | 4.010 | 28.4 |
| 23 | 3.917 | 4.290 | 29.2 |
| 24 | 4.181 | 4.610 | 29.9 |
| 25 | 4.482 | 4.978 | 30.8 |

The band step is 91 fine codes at band 22, where 30% allows at most 88.9. Coverage of 4.0 to 6.0 GHz stays continuous. CI ran the DCO bench only at each corner's own temperature, and the slow corner is hot (125 C, 44.5%). The crossing table still held 51.5% at slow and cold, read on the switched-capacitor fine bank that the varactor bank of commit ecbf9e7 replaced.

## 2. Cause

Each fine unit is a p-type varactor whose step follows its gate capacitance. At slow and cold the threshold is highest, the channel inverts over less of the node's low swing, and the step falls, while the coarse cells are fixed capacitors. The band step in fine codes therefore grows from 66 at 125 C to 91 at -40 C at the slow corner.

## 3. Bench

At the slow corners (capacitors above nominal) the DCO bench now reads the band ends again at -40 C, after the fine sweep at the corner's temperature, and `overlap_min_pct` is the worst of both temperatures. It also prints `overlap_cold_pct` and `band_step_cold_max_codes`. The cold pass searches down from the band that reached 4.0 GHz when hot and reads only fine 0 and 127 of each band up to the first above 6.0 GHz, 16 transients at ss. To hold the bench's CPU, each transient of the fine sweep now runs to 2.26 periods of the previous code in place of 2.47, since the third rising edge comes at 2.05 to 2.11 periods (143 transients at ss). Every figure and band line at ss, tt and ss_w2 was the same to the last digit with and without that change. Run side by side with the bench of commit 805fb19, the bench took 383.5 s of analysis against 418.6 s at tt and 369.4 s against 350.7 s at ss_w2, where the cold pass runs, so the two passes at the slow corners cost less than the shorter sweep saves at the other three.

## 4. Attempts

Each attempt changed only `spice/dco.sp` in a copy of the tree with the bench above, and was run with `signoff sim signoff/cedrin.toml dco --corner ss` and `signoff sim signoff/cedrin.toml model --corner ss` (schematic DCO bench, model bench on its own ss fit). The coarse hit is the largest phase hit of any coarse step in lock over the model bench's 27 cold starts and six ramps, against the project row's 8 taps.

| Attempt | Change | Overlap at -40 C (%) | f_max (GHz) | Fine step at 5 GHz (MHz) | Coarse hit (taps), case |
|---|---|---|---|---|---|
| none | 4 fins at 40 nm, 4.75 fF coarse cells | 28.38 | 7.456 | 6.310 | 7.83, cold start N = 24, 25 C |
| 1 | varactors at 44 nm | 34.99 | 7.456 | 6.800 | 9.11, cold start N = 23, -40 C |
| 2 | varactors at 48 nm | 40.57 | 7.456 | 7.273 | 9.25, cold start N = 23, -40 C |
| 3 | varactors at 42 nm | 31.84 | 7.456 | 6.556 | 11.02, cold start N = 24, 25 C |
| 4 | varactors at 43 nm | 33.45 | 7.456 | 6.678 | 8.53, 5 ms ramp at N = 20 |
| 5 | coarse cells of 4.4 fF | 33.99 | 7.461 | 6.455 | 9.61, cold start N = 22, -40 C |

A longer varactor adds only switched capacitance, so f_max holds. Five fins in place of four (at 40 nm, and at 36 nm) gave 44.3% and 38.0% but lowered f_max to 7.275 GHz, since each fin adds fixed overlap capacitance. The model was not run on them. Attempt 2 met every DCO row at tt, ff, ss_w2 and ff_w2 as well (overlap 64.1, 76.6, 42.6 and 77.5%, f_min 3.651 GHz at ff). Attempt 5 raised f_min at ff to 3.918 GHz.

Every attempt meets the overlap and every one takes the coarse hit at ss over 8 taps. From about 34% at -40 C (attempts 1, 2 and 5) a cold start at -40 C makes the band-step trial, which no cold start at ss and -40 C makes on the present DCO. The trial's step is converted with the fine gain at the locked code, while the step spans lower codes whose gain is up to about 40% smaller, so the estimate is short (71 codes against about 82 in attempt 1 at N = 23), and the TDC tap is 8.2 ps at -40 C against 9.6 ps at 125 C. At 31.8% and 33.5% (attempts 3 and 4) no cold start stepped at -40 C, but the hits of the other cases moved by up to about 3 taps with the fine step, and the worst reached 11.0 and 8.5 taps. The present 7.83 taps is itself within a tap of the row. The overlap and the coarse hit therefore cannot both be met by the DCO alone while the band step is converted with one gain. The fix is the mean fine gain over the span of the step, which is logic that is not built.

## 5. Outcome

The DCO is unchanged. The row dco_overlap stays open at ss with 28.38% at -40 C, and dco_overlap_wire2 is met at ss_w2 with 30.81% at -40 C, both from the DCO bench's cold pass.
