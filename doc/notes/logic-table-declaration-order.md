# Logic: band-step table block read names declared after it

## 1. Symptom

At commit 1a852a5 `make tb` stopped at the Icarus compile with "Unable to
bind wire/reg/memory `refine_kind'" and the same for `trial_done`, both in
the loop of the band-step table's register block. Verilator lint and the
flow's synthesis accepted the file, so the logic bench and the cell count of
that commit were taken, but the 91 testbench checks did not run.

## 2. Cause

The table was rewritten as a plain register block written only by a
measured step. The block was placed with the other sequencer registers,
ahead of the declarations of `refine_kind` and `trial_done`. Icarus does not
resolve a name used before its declaration inside a procedural loop.

## 3. Fix

The block now follows the refinement logic, after every name it reads
(commit 7300b41). The top-digit terms of the PI products were written at
the same time as continuous assignments, because Icarus warns that an
always_comb block with constant part-selects of the code is sensitive to the
whole code, and the `tb` rule fails on any compile warning. `make tb` passes
its 91 checks from that commit on.
