# Logic: the prefix adder written as loops slowed Icarus sixtyfold

Describes commit 9fb3852; the datapath narrowed to 24 bits and the sums were regrouped at 3bf6266 and 5ac9ae5.

## 1. Symptom

With the PI update's late sums moved to the parallel-prefix adder, the reset
test of the logic bench (three instances of the logic, 2,000 clk_ref cycles
in Icarus) took about 15 s for each 100 cycles, on course for 300 s against
4.9 s for the whole test before. Verilator, Yosys and OpenSTA saw no
change.

## 2. Cause

The adder's prefix levels were written as nested loops in one always_comb
block over the generate and propagate vectors. Icarus runs the whole block
again on any change of an input bit, and with five 36-bit adders and one
7-bit adder in the logic every clock edge ran the loops many times over.

## 3. Fix

The levels are now nets, one bit a net, assigned in generate loops, so each
simulator updates only the bits that change. The reset test then takes
20.6 s in Icarus on a loaded machine (13 s with plain additions in place of
the adder, 4.9 s with the logic before the change). The adder computes the
same function; the logic's equivalence run against the previous logic,
16 million random cycles in Verilator, was repeated with it.
