# Edges that fall exactly on a reference or DIV edge

## 1. Symptom

With the unit tests passing, the search for the latest REF edge in `ref_to_div_delays` and the clock-edge count in `cycles_between` were each changed from "at or before" to "strictly before" in a copy of the package. The tests still passed, so a DIV edge exactly on a REF edge, or a DCO edge exactly on a DIV edge, was handled by an untested rule.

## 2. Cause

Every test signal placed its edges clear of each other. Coincident edges are rare in a transient, but they do occur when two pulse sources share a breakpoint, and the two rules give results that differ by a whole reference period or by one DCO cycle.

## 3. Fix

The rule is now stated in both docstrings and pinned by tests. A DIV edge on a REF edge has a delay of 0 from that REF edge, and a DCO edge on a DIV edge is counted in the DIV period that ends there. Each of the two changed copies now fails one test.

## 4. Run

`python3 -m pytest tests -q` on the package and on the two changed copies, outside the project tree.
