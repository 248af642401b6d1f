# Flow: half-cycle paths from the TDC sample miss the DIV low time

Describes commit 09e2457; the latch borrow is capped since 128a148, and the logic was reduced at 3bf6266 and 5ac9ae5.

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
the design review asks in case R4. The logic read the whole decoded TDC code
combinationally in that half cycle: the 64-input ones count, the PI filter's
products and saturation into the fine and integrator registers, and also
the lock and loss-of-lock counters, the calibration sums and the gain
measurement.

The table gives the delay from the falling edge of clk_fb (clock tree
included) on the routed logic of the first run.

| Path | Slow corner (ns) | Fast corner (ns) |
|---|---|---|
| sample register to the decoded code (`tdc_code`) | 1.36 | 0.74 |
| sample register to the fine code register | 3.94 | 2.11 |
| budget (DIV low time) | 1.27 | 1.27 |

The ones count was written as a sum bit by bit, which Yosys mapped to a
chain of about twenty of the kit's full-adder cells, and each product of the
update was a 36-bit multiply that waited for it. The `tdc_code` port was
the decoder's output itself, held to an output delay of 800 ps from the
rising edge, which left it 470 ps after the falling edge.

## 3. Fix

Three attempts, each timed through the whole flow. The limits and the
constraints did not change between them.

1. The first run, above: -2.667 ns at the slow corner, -0.830 ns at the
   fast corner.
2. The decoder became a tree of 3:2 counters (`cedrin_ones`) and the late
   sums a parallel-prefix adder (`cedrin_add`). The update was taken apart
   so that only the code arrives late: for each gain the multiples X l and
   8 X h (l and h the code's low and high bits) are prepared from registers
   and selected by the code, the -32 X of the error, the rounding half and
   the three possible integrator bases go into one prepared operand, and
   the two clamps are unfolded into three sums chosen by the integrator's
   sign and overflow. The `tdc_code` port is now registered. The flow no
   longer extracts full adders, since the kit's adder cells fixed the new
   tree and adders into ripple chains that ABC cannot rebalance (-1.82 ns
   with them before placement, -0.69 ns without). The logic is equivalent
   to the first cycle for cycle: a Verilator run of both on 12 million
   random cycles, with a plant that closes the loop and drifts, compared
   every output and the next fine code, integrator, state and coarse code
   each cycle, and found no difference. The routed result: setup -0.691 ns
   at the slow corner and +0.203 ns at the fast corner, hold +0.043 and
   +0.022 ns, 0 route violations. The decoder and the update still needed
   about 1.9 ns before placement against the 1.27 ns half cycle, so no
   arrangement of the same logic after the falling edge would close.
3. The sample register became a latch that is open while clk_fb is high
   and holds from the falling edge, as the register did. The decoder and
   the update then start when the TDC's word arrives, at the 800 ps input
   delay of the constraints (the TDC bench reads the word within one code
   150 ps after STOP), and have until the next rising edge. The latch's
   path from tdc_q is held to the high time by the same constraint as the
   register's was. Only the step that picks the integrator base moved: it
   is taken before the falling-edge flag `sample_valid` is known, and the
   flag then gates the update as before. ABC's area script keeps the cell
   count down (11% less area before placement). The routed result, from the
   flow bench (`make flow`, one core, commit 09e2457): setup +0.285 ns at
   the slow corner and +0.538 ns at the fast corner, hold +0.041 and
   +0.018 ns, 0 route violations. A flow run outside the bench on three
   threads gave the same figures.

The latch opens on clk_fb's rising edge. In hardware a new word cannot reach
a register on that edge, since the decoder alone is hundreds of picoseconds
long and the TDC's samplers switch 47 to 64 ps after STOP at tt, later than
clk_fb's one buffer (17 ps). The co-simulations have no gate delays, so a
word presented before the clock edge would reach the codes a cycle early.
The model's plant presents the word 1 fs after the edge, and the loop
bench's event-driven TDC switches 45 ps after STOP, against the 20 ps of its
clock buffer; the transistor TDC does so by itself. A unit test checks the
event-driven TDC against the buffer. With the latch and the word after the
edge, the logic matched the first logic on 20 million random cycles in
Verilator.

## 4. Runs

The flow bench (`python3 -m cedrin.flow_bench`, or `make flow`) for the
first and third attempts, and the flow script (`flow/run.sh`) outside the
bench for the second, each with OpenSTA on the routed netlist and its
parasitics one Liberty corner at a time. The path delays of section 2 are
from OpenSTA on the first routed netlist.
