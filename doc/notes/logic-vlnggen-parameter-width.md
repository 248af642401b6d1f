# Logic: -G values fail on sized parameters

## 1. Symptom

`rtl/build_cosim.sh OUTDIR RESET_FINE=40 ...` failed in Verilator with
`WIDTHTRUNC` on every overridden parameter, for example `Operator VAR
'RESET_FINE' expects 7 bits on the Initial value, but Initial value's CONST
'32'h28' generates 32 bits`.

## 2. Cause

Verilator reads a `-G` value as a 32-bit constant. The wrapper's parameters
were declared `logic [6:0]` and so on, and width warnings are fatal by
default.

## 3. Fix

The wrapper declares its reset-value parameters as `int`, checks each against
its register's range at elaboration, and casts it to the register width when
it passes it to `cedrin_ctrl`. An out-of-range value stops the build with
`a reset value is out of its register's range`.

## 4. Run

`rtl/build_cosim.sh` with `RESET_COARSE=12 RESET_FINE=40 RESET_RATIO=24
RESET_KP=64 RESET_KI=2 RESET_LOCK_COUNT=8`. After the fix the smoke deck,
pointed at that library, read coarse 12, fine 40 and div_p 8 before the first
clock edge, and fine 42 one cycle after a code-40 sample.
