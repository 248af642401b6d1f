# Flow: the TDC latch could borrow past the DIV high time

Describes commit 128a148 on the logic of efcdffe; the logic was reduced at 3bf6266 and 5ac9ae5.

## 1. Symptom

The logic reads the TDC word through a latch that is open while clk_fb is
high (`sample` in the loop). The real high state of DIV is 8 DCO periods,
1270 ps at 6.3 GHz in the divider bench at the slow corner, but the clk_fb
waveform of the constraints is high for 2730 ps, because its low time is
held to the shortest DIV low time. OpenSTA let the latch borrow up to the
waveform's pulse width less the latch's setup time, 2720 ps at the slow
corner, so a TDC word that reaches the latch after it has closed in
hardware still met timing.

The table gives OpenSTA's figures on the routed logic of commit efcdffe
(section 4) under the constraints before the fix, with the TDC word's input
delay raised from 800 ps. A word at 1420 ps arrives 150 ps after the real
latch has closed.

| tdc_q input delay (ps) | Corner | Borrowed at the latch (ps) | Allowed (ps) | Worst setup slack (ps) |
|---|---|---|---|---|
| 800  | slow | 0   | 2720 | +356.7 |
| 1420 | slow | 37  | 2720 | -3.9 |
| 1420 | fast | 77  | 2728 | 0.0 |
| 2000 | slow | 617 | 2720 | -583.9 |
| 2000 | fast | 657 | 2728 | 0.0 |

At the fast corner both late words passed. At the slow corner they failed
only on the paths after the latch, which ran out of time before the next
rising edge (worst into the lock counter `lock_run`), never at the latch.

## 2. Cause

The maximum delay of 1270 ps from the rising to the falling edge of clk_fb
was meant for the half-cycle paths into the falling-edge register. It also
covered the latch's D input, and OpenSTA treats a maximum delay to a latch
as its opening edge and adds the borrow allowed by the clock on top, so the
latch was checked against 1270 ps plus up to 2720 ps.

The same maximum delay hid the clock gating check on the gate that holds the
latch open during reset (clk_fb OR reset): OpenSTA reported no setup path to
it at all.

## 3. Fix

The constraints now leave the latch to its clock and cap its borrow:

```
set_max_delay $div_high_min_ps -rise_from [get_clocks clk_fb] \
  -to [all_registers -edge_triggered -fall_clock clk_fb]

set_max_time_borrow [expr {$div_high_min_ps - $borrow_margin_ps}] \
  [all_registers -level_sensitive]

set_clock_gating_check -setup [expr {$period_ps - $div_low_ps - $div_high_min_ps}] \
  [get_clocks clk_fb]
```

The cap is the shortest DIV high time less a margin of 100 ps
(`borrow_margin_ps`), 1170 ps. The margin covers the rise and fall mismatch
of DIV between the divider and the clk_fb pin, which the constraints do not
model. Borrow is counted from the clock at the latch, so the clock tree's
latency is already included. The gating check's setup time is the excess of
the waveform's high time over the real one (1460 ps), which moves the check
from the waveform's falling edge to 1270 ps. OpenSTA's `write_sdc` leaves
the gating check out, so the constraints that the flow writes after
synthesis lack it and the flow's repair saw the check at the waveform's
falling edge. The bench times the source constraints, which hold it.

The table gives the same routed netlist under the new constraints.

| tdc_q input delay (ps) | Corner | Borrowed at the latch (ps) | Allowed (ps) | Slack at the latch (ps) | Slack of the paths from the latch (ps) |
|---|---|---|---|---|---|
| 800  | slow | 687.1  | 1170 | 0.0    | +616.1 |
| 800  | fast | 726.5  | 1170 | 0.0    | +1828.8 |
| 1420 | slow | 1170.0 | 1170 | -137.1 | +131.9 |
| 1420 | fast | 1170.0 | 1170 | -176.5 | +1384.5 |

The word of the constraints (800 ps) leaves 483 ps of the cap at the slow
corner. The word 150 ps after the latch closes fails at the latch itself at
both corners. A borrowing latch always reads zero slack at its D input, so
the worst setup slack of the flow rows now reads 0.000 ns, and a word later
than the cap makes it negative.

## 4. Flow rows

The flow (`flow/run.sh`) ran once with the new constraints on the logic of
commit efcdffe, on three threads. It took 22 min 3 s of wall time and
3,287 s of CPU (3,069 s user, 218 s system), 14 min of the wall time in
detailed routing. The flow bench itself was not run. OpenSTA timed the
routed netlist and its parasitics through the bench's own STA step
(`flow/sta_corner.tcl`, one Liberty corner at a time, the bench's report
parsers) and gave the following rows.

| Row | Figure | Limit |
|---|---|---|
| route violations | 0 | 0 |
| setup slack, slow | 0.000 ns | >= 0 |
| hold slack, slow | +0.042 ns | >= 0 |
| setup slack, fast | 0.000 ns | >= 0 |
| hold slack, fast | +0.019 ns | >= 0 |
| derate | 5% | >= 5% |

Both setup figures are the latch's, as section 3 explains. At the
edge-triggered registers the worst setup slack is +356.7 ps at the slow
corner (`lock_run`, from the latch) and +777.5 ps at the fast corner, the
gating check meets with +847.2 and +1021.2 ps, and typical power reads
1.133 mW.

## 5. Planted fault

The planted fault `div_low_time_in_ns.patch` writes the DIV low time as
8 periods at 6.3 GHz in ns (`[expr {8 / 6.3}]`, 1.27) in a file that is in
ps. The falling edge of clk_fb then lands 1.27 ps ahead of the next rising
edge. The borrow cap rests on `div_high_min_ps`, so it stays at 1170 ps.
The table gives the flow rows of the patched design, first rerun through
the whole flow and timed as the bench times it, then the patched
constraints on the routed netlist of section 4.

| Row | Patched flow | Routed netlist of section 4 |
|---|---|---|
| route violations | 0 | 0 |
| setup slack, slow | -0.629 ns | -0.912 ns |
| hold slack, slow | -0.175 ns | -0.179 ns |
| setup slack, fast | -0.322 ns | -0.491 ns |
| hold slack, fast | -0.108 ns | -0.108 ns |
| derate | 5% | 5% |

Setup fails on the paths from the falling-edge register `sample_valid` to
the rising-edge registers, and hold fails at the latch, which now closes
just before the next word arrives. The flow's repair works on the failing
paths, which read -0.629 ns after it against -0.912 ns on the clean
netlist, but it cannot close a path in 1.27 ps. The patched flow took
32 min 32 s of wall time and 4,741 s of CPU on three threads, against
22 min and 3,287 s without the patch, most of the difference in repair
after the clock tree and global routing. The fault is listed against the
slow setup row, for the release run only, since it reruns the whole flow.

## 6. Runs

Each case reran OpenSTA on `build/flow/results/asap7/cedrin_ctrl/base/6_final.v`
and `6_final.spef`, with `CEDRIN_STA_SDC` naming a copy of the constraints
that ends in one more line, for example

```
set_input_delay -max 1420 -clock clk_fb [get_ports {tdc_q[*]}]
```

and with `sta -no_init -no_splash -exit flow/sta_corner.tcl` for the rows.
The borrow figures are from `report_checks -path_delay max -to
[all_registers -level_sensitive]` and `-from` the same cells, with the
netlist, parasitics and constraints read as in `flow/sta_corner.tcl`.
The planted fault was applied with `patch -p1` to a copy of the project,
whose flow script ran as in section 4.
