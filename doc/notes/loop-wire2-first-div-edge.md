# Loop bench at twice the wire load: REF placed one DCO period off

Describes commit 65eb45e; code and ratio lines start at their driven levels since 7b98046, and the DCO was rebuilt at ecbf9e7.

## 1. Symptom

The loop bench at ss_w2 and at tt_w2 ran its settling run and its transistor run to the end, and then stopped. At ss_w2 the locked run, which should start on the set point, read a start error of -197.5 ps (TDC codes 17, 14, 16, 18 from the start), held no cycle in lock, and the spur window was refused ("the edges span 8.029 periods of the offset, not a whole number"). At tt_w2 the whole transistor run, which should start 125 ps late, read -70.8 ps, and the bench stopped with "the fine code never moved from its preset after the first sample". Both runs were off by about one DCO period (200 ps at 5 GHz).

## 2. Cause

The bench places REF from the first DIV edge after the start-up, taken from a short run of the DCO and divider alone at the same codes. In the whole analog top at ss_w2 that edge came at 4.2592 ns, and in the DCO-and-divider run at 4.4540 ns: the divider's initial DIV edge came one DCO period earlier in the whole top (0.260 ns against 0.455 ns), so the whole top counted a different DCO edge first. The ring's first edges decide it. In the DCO-and-divider run the code levels are DC from the start, while in the whole top the logic's bridges drive them from 0 V to the rail between 1 and 16 ps. Run again with the codes rising as the bridges drive them, the DCO-and-divider run at ss_w2 gave 4.2545 ns, within 5 ps of the whole top. The same change moved the ff_w2 run of the earlier sweep the other way (4.2352 ns against 4.4369 ns in its whole top, which the DC form matched), so at twice the wire load the first count is marginal and no stand-alone run predicts it every time. At tt, ss and ff the DC form has matched the whole top within 4 ps in every run so far (4.2500 against 4.2539 ns at tt).

## 3. Fix

The bench keeps the DC form for its prediction and checks the transistor run's own first DIV edge before analysing it. A run whose first DIV edge lies half a DCO period or more from the predicted one is run once more with REF placed on its own edge, which it reaches the same way: before that edge REF reaches only the TDC and the logic's clk_ref side, and the codes move on clk_fb. A second miss stops the bench. The check reads edges already written, so a run that was placed right costs nothing more.

## 4. Runs

`python3 -m cedrin.sweep wire2 --only loop` jobs at ss_w2 and tt_w2 (schematic). The first DIV edges come from the DCO-and-divider deck of each run, rerun by hand with ngspice with the code sources as DC levels and as ramps from 1 to 16 ps, and from the whole top's waveforms of the same runs.
