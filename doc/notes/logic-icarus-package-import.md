# Logic: Icarus misses imported names in port expressions

## 1. Symptom

With `-Wall`, Icarus 13 warned `implicit definition of wire 'ADDR_RATIO'`
for each register enable written as `.enable(reg_we && reg_addr ==
ADDR_RATIO)`. A small test module with the same pattern gave the wrong value
on the port, so no register write would have taken effect in Icarus.

## 2. Cause

Icarus does not find a name from a wildcard package import inside an
expression on a port connection, and declares an implicit net in its place.
Verilator accepted the same code without a warning.

## 3. Fix

The write enables are decoded in continuous assignments (`write_ratio` and so
on) and connected by name. The `tb` make rule fails on any Icarus compile
warning, so a new case of this stops the build.

## 4. Run

`iverilog -g2012 -Wall` of the logic and `tb/ctrl_tb.sv`, and a three-module
test of a package constant in a port expression.
