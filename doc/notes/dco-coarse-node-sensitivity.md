# DCO coarse cells shared out over the ring nodes gave uneven carries

Describes commit 5d44048; the fine units became varactors and the open coarse cells gained hold devices at ecbf9e7.

## 1. Symptom

A coarse bank of 31 cells of 13.5 fF, each its own net and switch, shared out over n1, n2 and n3 so that every bit held one cell more or less than a third on each node, gave uneven band steps at the carries. At tt the step from band 22 to 23 was 66 fine codes and from 23 to 24 was 101 to 105. At ff_w2 they were 85 and 125 to 129. A variant with all cells on n1 and n3 (bit 0 on n1, every other bit split evenly) gave band ends out of order.

## 2. Cause

The period's sensitivity to a capacitor differs between the ring nodes, by more than the design assumed. An extra 5 fF moved the frequency at band 22, fine 64, by 119, 107 and 105 MHz on n1, n2 and n3, and at band 30 by 399, 326 and 260 MHz. A bit whose cells sit unevenly on the nodes weighs that much more or less than its binary share, so the error scales with a whole band step.

## 3. Fix

Every coarse bit switches the same number of cells on each node (2^k a node, 93 cells in all), so the node sensitivities cancel in every bit. The fine units are taken in turn from n1, n2 and n3, which leaves each fine bit at most one unit off an even share. Setting the initial voltages of the open inner nets under n2 (second run) did not change the carries, so the start state was not the cause.

## 4. Run

Scratch decks of the DCO bench circuit at tt and ff_w2, schematic, with the ends of bands 14 to 17 and 22 to 24; the same at tt with the inner nets of n2's cells set to their settled levels; and three runs at tt with 5 fF added on n1, n2 or n3 at codes (8, 64), (22, 64) and (30, 64).
