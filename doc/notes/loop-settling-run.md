# Loop: settling run of the two-run form

Describes commit 8e2fc91; held cycles are counted back from the run's end and the fine gain is taken at the preset since 502c1fc.

## 1. Design

The settling run carries the lock rows (`lock_cycles`, `start_error_ps`, `freq_ghz`) at every corner. It closes the logic of `rtl/`, in co-simulation through d_cosim, around event-driven stand-ins of the analog blocks, so that no 5 GHz node holds the solver's step. Each stand-in takes its values from the loop bench's own runs at the corner, made in the same bench session. The table lists the blocks.

| Block | Stand-in | Fitted from |
|---|---|---|
| DCO | `model/spice/dco_event.sp`, d_osc with a control-to-frequency table | the settled reading at the preset codes and the fine step between fine codes 32 and 96 of the preset band |
| divider and retiming flops | `model/spice/divider_event.sp`, d_fdiv and two d_dff | the ratio; DIV high for eight DCO cycles as in the transistor chain |
| reference and reference buffer | d_osc at 250 MHz with a constant control, placed by its initial phase | the start error asked of the bench |
| TDC | `model/spice/tdc_event.sp`, 64 d_buffer taps sampled by d_dff | tap and offset of the bench's TDC run |
| clock buffers | d_buffer, 20 ps | |

The logic starts in tracking at the bench's preset codes and gains, with the reference placed for the bench's start error (125 ps asked). The DCO stand-in reads only the fine code, so the run fails if the coarse code leaves the preset band or if the logic selects TDC calibration. Every XSPICE delay is set in the deck or the stand-in file. The reference buffer and the TDC stay behavioural because on transistors they would hold the run at 3 ps steps (see the note on the settling run's TDC CPU). The d_osc hangs that the first bring-up met (see the note on the behavioural stand-ins) did not recur in any settling run.

The run is 240 reference cycles long, the limit by count. The error is judged over windows of 16 cycles: the run has settled at the end of the first window whose mean error lies within half a tap of the set point and whose least-squares slope is within 0.02 tap a cycle. The lock rows are taken from the cycles up to that point, and a run that never meets the criterion stops the bench. Held cycles are counted back from the settled point with the error within 4 taps and the logic's lock output high, and the frequency is the ratio over the mean DIV period of those cycles.

## 2. Figures

The table lists the settling runs of `signoff sim signoff/cedrin.toml loop --corner C` at each corner, on the schematic fits of that bench run. Every figure comes from the behavioural settling run, not from transistors.

| Corner | Preset (coarse, fine) | Fine step (MHz) | Tap (ps) | Start error (ps) | Settled after (cycles) | Mean, slope (ps, ps a cycle) | Held cycles | Frequency (GHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 22, 71 | 3.578 | 6.92 | 120.18 | 84 | -2.79, +0.103 | 64 | 4.99984 | 1.1 |
| ss | 29, 71 | 5.600 | 10.00 | 119.95 | 75 | +0.76, +0.079 | 58 | 4.99960 | 1.0 |
| ff | 9, 88 | 2.000 | 5.46 | 120.00 | 75 | -1.06, +0.095 | 54 | 4.99978 | 1.0 |

The responses undershoot to -10.6 ps at tt, -30.3 ps at ss and -12.9 ps at ff, near cycle 20, before they settle. The whole transistor run of the same bench at tt reaches -18.75 ps at its 24th cycle. Once settled, the fine code alternates between two codes and the error moves in a slow limit cycle within half a tap of the set point (at ff it ramps by 0.38 ps a cycle at fine 88 and falls back at fine 89), so the slope bound has to admit that cycle.
