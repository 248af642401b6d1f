# DCO coarse cells on one ring node collapsed its swing

Describes commit 5d44048; open coarse cells are held to their node and the fine bank is varactors since ecbf9e7.

## 1. Symptom

The first wire-robust coarse bank put its 31 unit cells (13.5 fF each, one band step) on n3 alone, beside the fine bank, to keep the device count low. At tt the range shrank to 5.09 to 10.67 GHz (f_min must be at most 4.0 GHz at ff, so it is near 2.2 GHz at tt), and the band steps near 7 GHz were about 2% of the frequency where the bank spread over three nodes gives about 5%.

## 2. Cause

With every coarse cell closed, n3 carried about 500 fF against about 17 fF on n1 and n2. The two light stages flipped as soon as n3 crossed their threshold and turned n3 back before it reached a rail, so n3 swung only between 0.21 and 0.43 V. The delay that a capacitor adds then grows far less than in proportion to it.

## 3. Fix

The coarse bank stays spread over all three nodes, with one cell a node for each coarse LSB (93 cells).

## 4. Run

Scratch deck of the DCO bench circuit at tt (the bench's kit code drivers and next stages, its start state, one transient a code, the period between the second and third rising edges of n1), schematic, codes (0, 0), (31, 127) and the ends of bands 18, 22 and 26; then a 2 ns transient at code (0, 0) with n1, n3 and two inner nets saved.
