# Output driver swing short of the rail at the slow corner

## 1. Symptom

The first sizing of the output driver (stages of 6/8, 24/30 and 96/120 nmos/pmos fins) reached 99.0% of VDD high and 0.74% low at 6.0 GHz at the slow corner, a swing of 98.3%. Its 20 to 80% edges were 23.5 ps rising and 21.7 ps falling. The typical corner was clean (99.98% swing, 13.8 ps edges).

## 2. Cause

At ss the pmos gives 0.83 of the nmos current for each fin, and the load is 115 fF because the capacitor spread of the corner is applied to the stated 100 fF. The stand-in tap buffer and the driver together delay the output by about 59 ps of the 83 ps half period, which leaves too little time for the exponential tail to settle.

## 3. Fix

The last two stages were enlarged to 28/35 and 128/160 fins, which keeps the input stage (and the input capacitance) unchanged and moves the taper from 4 to 4.5. At 6.0 GHz and ss the edges became 18.4 ps rising and 17.1 ps falling and the swing 99.6%, for 0.38 mW against 0.36 mW before.

## 4. Run

Output driver edge testbench at 6.0 GHz, ss corner (0.665 V, 125 C, cscale 1.15), schematic. The testbench is run outside signoff.
