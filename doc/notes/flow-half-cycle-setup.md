# Flow: half-cycle paths from the TDC sample miss the DIV low time

## 1. Symptom

The first run of the logic through the stock OpenROAD flow routed cleanly
(0 violations) and held hold at both Liberty corners, but every setup figure
was negative. OpenSTA on the routed netlist and its extracted parasitics gave
a worst setup slack of -2.667 ns at the slow corner and -0.830 ns at the fast
corner, with 577 failing endpoints at the slow corner and 103 at the fast
one. Every failing endpoint is a rising-edge register fed from the TDC
sample register, which is clocked on the falling edge of clk_fb.

## 2. Cause

The constraints give the falling-to-rising paths the shortest DIV low time
that the divider bench measures, 8 input periods at 6.3 GHz (1270 ps), as
the design review asks in case R4. The logic reads the whole decoded TDC
code combinationally in that half cycle: the 64-input ones count, the PI
filter's products and saturation into the fine and integrator registers,
and also the lock and loss-of-lock counters, the calibration sums and the
gain measurement.

The table gives the delay from the falling edge of clk_fb (clock tree
included) on the routed logic.

| Path | Slow corner (ns) | Fast corner (ns) |
|---|---|---|
| sample register to the decoded code (`tdc_code`) | 1.36 | 0.74 |
| sample register to the fine code register | 3.94 | 2.11 |
| budget (DIV low time) | 1.27 | 1.27 |

The ones count alone uses the whole low time at the slow corner, so no
sizing or buffering in the flow can close these paths. The flow's repair
stops after its worst 5% of endpoints and leaves them failing.

## 3. Fix

The fix belongs in the logic and has not been made. Only the PI update
needs the one-cycle latency of the loop. The consumers that have no latency
requirement (lock detector, calibration and gain sums, sequencer decisions)
can take the code from a rising-edge register, which removes about 570 of
the failing endpoints. The update itself needs a faster ones count (a
balanced carry-save tree) and gain products that do not wait for it, such
as multiples of Kp and Ki prepared from the settings and selected by the
code. The slow corner's
3.94 ns must come down to under 1.27 ns with the 5% derate, so the logic
change must be timed in the flow before it is adopted.

## 4. Run

`python3 -m cedrin.flow_bench` (via `signoff sim signoff/cedrin.toml flow
--corner tt`), with the path delays above from OpenSTA on the same routed
netlist, one Liberty corner at a time.
