# wrdata files whose layout cannot be told from the numbers

## 1. Symptom

ngspice's `wrdata` writes a (time, value) column pair for every vector by default, and a single time column followed by the vectors when `wr_singlescale` is set. Without `wr_vecnames` neither layout has a header line. Three vectors written with a single scale and two vectors written as pairs both give four numeric columns, so a reader that guesses the layout from the column count can return a time column as a voltage without any error.

## 2. Cause

The layout is a setting of the ngspice session and is not recorded in a header-less file. An even column count fits both layouts.

## 3. Fix

`read_wrdata` takes the layout from the header line when there is one (the time name repeated at every even column marks pairs). A file with no header is read as pairs unless `single_scale=True` is passed. In pair layout every time column must equal the first one, so a single-scale file read as pairs fails with a message that names the `single_scale` option, and an odd column count fails at once.

## 4. Run

The three layouts (default pairs, pairs with `wr_vecnames`, and `wr_singlescale` with `wr_vecnames`) were written by ngspice 45 from a three-source pulse deck. The edge case in `tests/cases/wrdata_edges.cir` and the unit tests in `tests/test_measure.py` cover the reader on every layout.
