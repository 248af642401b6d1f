# Model: fit reader differs between Icarus and Verilator

## 1. Symptom

The first fit reader of `model/cedrin_plant.sv` ran in Verilator but not in
Icarus, which the logic bench may also use. Icarus 13.0 stopped with a
segmentation fault before time zero. After that was mended it reported an
unknown record `co` on the `corner tt` line, then a repeated `vdd` record
with `%cmp/u operand width mismatch` errors, and every DIV edge raised the
assertion on unknown codes although the codes were constants. Verilator
5.046 rejected the first line of the fit file as a bad corner record.

## 2. Cause

Five differences between the two simulators, each shown on a small module:

- Icarus faults in `size()` of a queue declared inside an automatic task.
- Icarus reads `"\r"` in a string literal as the letter r, so `corner` was
  split after `co`.
- A `case` on a string compares operands of the wrong width in Icarus.
- Icarus returns 1 from `$isunknown` of a concatenation of known ports.
- Verilator's `$sscanf` returns -1, not the count of conversions made, when
  the input ends before the format does. The reader had asked for one field
  more than each record holds to catch trailing text.

## 3. Fix

Band records are held in fixed module arrays. Lines are split into tokens by
character codes (9, 10, 13, 32 and 35 for `#`), records are picked by `if`
chains, and the known-value check takes one port a call. Each numeric token
is converted twice, with `%f` and with `%f%s`, and counts only if the second
conversion finds nothing left, so trailing text fails the same way in both
simulators.

## 4. Run

`iverilog -g2012 -Wall` and `vvp -n` on `model/cedrin_plant.sv` with
`model/plant_bench.sv`, and `model/build.sh` with the step case, before and
after the change. `tests/test_model.py` covers both simulators and five
garbled fit files.
