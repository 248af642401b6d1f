# Failed measures voided the divider bench

## 1. Symptom

signoff reported "the measure tr found nothing, and other figures rest on it" at ss and judged no row, although the simulation itself had finished.

## 2. Cause

The control loop measured one more DIV rising edge than the run holds. A failed measure keeps its earlier value in ngspice, and signoff voids any run in which a failed measure feeds a printed figure, whatever sentinel the deck sets. A divider that miscounts gives fewer or more edges than expected, so a planted fault would also have shown as a void run instead of a failed row.

## 3. Fix

The bench counts the rising and falling crossings of DIV, DIV_LATE, the last cell's output and the clock on the waveform itself (vector comparisons with `gt` and `lt`) and then measures only edges that exist. Periods, high and low times, the DIV_LATE lag and the retiming margin are paired from those edge lists in the control loop, so no measure can fail when the divider miscounts.

Two ngspice traps were found on the way. A `>` inside `let` is taken as output redirection and writes a file, so comparisons are written as `gt` and `lt`. An indexed vector such as `$&counts[0]` does not expand in `echo`, so each value is copied to a plain vector first.

## 4. Run

`signoff sim signoff/cedrin.toml divider --corner ss`, schematic. The fixed bench gave wrong_ratios = 0 and ratios_tested = 9.
