# Logic: vlnggen names its library after a .v argument

## 1. Symptom

The first build through vlnggen reported success but wrote a hidden file
`.so` and an object folder `_obj_dir`.

## 2. Cause

vlnggen takes the output name from the first argument that ends in `.v`. The
logic sources end in `.sv`, so no name was found, and the empty name was not
replaced by its default.

## 3. Fix

`rtl/build_cosim.sh` writes a generated `cedrin_cosim.v` in the output folder
that includes `rtl/cedrin_cosim.sv`, and passes it last. vlnggen then writes
`cedrin_cosim.so`. The script checks that the library exists, because
vlnggen exits with status 0 when Verilator fails.

## 4. Run

`rtl/build_cosim.sh` into a scratch folder, before and after the change.
