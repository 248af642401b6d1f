# Logic: vlnggen cannot pass a port wider than 32 bits

## 1. Symptom

A wrapper with a single 88-bit input vector did not build. The C++ compile of
the vlnggen shim stopped with `macro "VL_DATA" passed 5 arguments, but takes
just 4`.

## 2. Cause

Verilator declares a port wider than 64 bits with `VL_INW`, which carries a
word count as a fifth argument, and the shim's `VL_DATA` macro takes four.
The shim also sets and tests port bits with `1 << bit` on an `int`, so a port
of 33 to 64 bits would build but address its upper bits wrongly. The second
point comes from reading the installed `verilator_shim.cpp` and was not run.

## 3. Fix

The 88-bit input word is split into three ports of 24, 32 and 32 bits
(`in_vec_high`, `in_vec_middle`, `in_vec_low`). Verilator keeps ports of the
same storage class (17 to 32 bits) in declaration order, so the d_cosim node
list is the same as for one 88-bit vector, most significant bit first. The
build script compares the generated `inputs.h` and `outputs.h` with the
expected order and fails on any difference.

## 4. Run

`ngspice -b vlnggen` (ngspice-45, Verilator 5.046) on a test module with an
88-bit input failed as above. A test module with ports of 1, 8 and 32 bits
showed the reordering by storage class. The split wrapper builds with
`rtl/build_cosim.sh`, and `tb/cosim_smoke.sp` checks the bit order in ngspice.
