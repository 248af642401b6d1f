# Loop: time windows sized for 5 GHz

**Symptom.** The settled DCO reading took edges 15 to 24 of a 5 ns run. At 4.0 GHz the 24th edge comes at about 5.9 ns, so a loop at ratio 16 stops in its code search. The ratio and the start error were fixed in the code, so no other ratio or start error of the other sign had been run.

**Cause.** Every window of the bench had been written for 5.0 GHz: the DCO readings, the DIV run that places the reference, the 0.5 ns cut of the start-up DIV edge and the power bench's edge count.

**Fix.** Each window follows the target period. A quick reading counts rising edges 3 to 8 in a run long enough for a ring at 0.4 of the target, since the search first reads band 16 (3.75 GHz at tt, against targets up to 6.0 GHz). A settled reading counts 9 periods from 3 ns, when the open switches' inner nets have settled, in a run long enough for 0.8 of the target. The divider's initial state gives one DIV edge within the first DCO cycles (0.252 ns at ratio 20 and 0.219 ns at ratio 24, tt), so the count starts after a quarter of a reference period. The ratio (16 to 24) and the start error (either sign, at most 200 ps) are set by `CEDRIN_LOOP_RATIO` and `CEDRIN_LOOP_START_PS`. The power bench counts the DCO periods that fit 90% of its two-period window and fails when the frequency misses 6.0 GHz by more than 0.5%.

**Run.** DCO and divider decks of the loop bench at tt, coarse 22 fine 71 (ratio 20) and coarse 25 fine 78 (ratio 24), 10 ns each, outside CI. The search and analysis tests run at ratios 16, 20 and 24.
