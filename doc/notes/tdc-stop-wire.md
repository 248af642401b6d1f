# TDC STOP net drawn as one node

## 1. Symptom

The STOP driver's last inverter drove one node, `clk`, that fed all 64 samplers (320 clock fins) and carried a single 0.15 fF wire load. The net runs about 32 um beside the line, so the testbench could show neither the skew along the line nor the nonlinearity that it causes.

## 2. Cause

The first netlist treated the clock net as a lumped node. A 32 um clock wire carries several femtofarads and about 1.6 kohm of series resistance.

## 3. Fix

The STOP net is now one segment a stage. The stage pitch is 0.5 um, since a stage has eleven FinFETs and the kit's 24-device DFFHQNx1 is 1.08 um wide. Each segment is 0.5 um of clock wire at 51.4 ohm/um (25.7 ohm), the clock-wire resistance that the layer RC settings of the asap7 platform of OpenROAD-flow-scripts give, and each segment node carries its own wire load. The driver enters at the middle, between stages 31 and 32, through two half segments.

A feed at the tap 63 end was tried first, because a STOP edge that runs against the START edge widens the span. At ff its testbench run stopped with "Timestep too small" at the START source node (start_in) at 13.5 ns, while the middle feed ran clean. The middle feed was kept, since it also quarters the wire delay to the farthest sampler and keeps the end samplers' clock edges at about 20 ps (20 to 80%).

The table compares the testbench before and after the change (schematic). The span comes from the line alone and does not move. The offset grows by the wire's mean delay.

| Corner | Span before (ps) | Span after (ps) | Offset before (ps) | Offset after (ps) | STOP skew, ends against middle (ps) | Accepted time points before / after |
|---|---|---|---|---|---|---|
| tt | 453.68 | 453.75 | -16.67 | -26.18 | 4.93 / 4.97 | 2862 / 2933 |
| ff | 348.93 | 348.98 | -12.31 | -21.34 | 5.53 / 5.58 | 3042 / 3129 |
| ff_w2 | 451.7 (recorded) | 451.57 | not run | -25.00 | 7.54 / 7.57 | not run / 3433 |

These runs had the nine-device samplers and a 0.5 um pitch. The regenerating samplers of the note "TDC sampler left bits undecided at the logic's read" later widened the stage to 0.63 um, and that note gives the testbench figures of the design as it stands. The time points grew by 2 to 3%. The analysis CPU rose from 95 s to 120 s at tt and from 85 s to 106 s at ff, but the runs after the change were made while seven other ngspice runs shared the machine and the runs before it while the machine was nearly idle, so most of that rise is load.

## 4. Run

`signoff sim signoff/cedrin.toml tdc --corner C` for tt, ff and ff_w2 on the schematic, before the change in a copy of the tree and after it in the tree. The end feed was run at ff in a copy of the tree.
