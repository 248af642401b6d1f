# Reference buffer levels read above the rail

## 1. Symptom

The swing of REFB, taken as the maximum minus the minimum over one period, read 102.9% of VDD at the typical corner. Reading the levels as IN crossed mid-supply still gave 100.7%.

## 2. Cause

As each edge begins, gate-drain coupling in the output stage kicks REFB about 12 mV above VDD and 8 mV below ground. With the 60 ps input edge the first stage has already moved well before IN reaches mid-supply, so that reading also lands on the kick.

## 3. Fix

The levels are read 10 ps before the source starts its next edge, when REFB has been settled for nearly 2 ns. The swing then reads 99.9997% at tt.

## 4. Run

Reference buffer edge testbench at 250 MHz, tt corner, schematic. The testbench is run outside signoff.
