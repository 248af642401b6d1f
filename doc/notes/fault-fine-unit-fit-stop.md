# Fine-unit fault stops the model bench's fit

Describes commit 8344077; the fine-unit fault gave way to the fine-varactor fault at ecbf9e7.

## 1. Symptom

The planted fault tests/faults/fine_unit_small.patch, regenerated for the redesigned fine unit (every series capacitor 0.056 fF in place of 0.56 fF), was applied to a scratch copy and the model bench run at tt. The bench found no band holding 5.0 GHz (coarse 17 spans 5.0252 to 5.0338 GHz) and then stopped in its fit with "band 31 at -40.0 C runs from 2.01063e+10 to 2.02043e+10 Hz". It printed no bandwidth, so the bandwidth row reads "not measured", and a stop is no catch for the fault check.

## 2. Cause

The redesigned ring has no fixed load, and the open fine units make part of the load at the top bands. With units ten times too small, band 31 at -40 C runs above 20 GHz, and the fit's check of the band table accepts bands between 1 and 20 GHz only. With the former DCO the fixed 19.5 fF load held the top band under that bound.

## 3. Fix

The fit's band check now bounds a band between 1 and 50 GHz. It still stops on a misread, but it keeps a real ring that runs past 20 GHz in its top band. The plant never reaches that band, since it stops above the divider's 7.0 GHz. With the fault applied, the fit now runs to its end, and the model bench prints bandwidth_mhz = 0 at tt: the band nearest 5.0 GHz (coarse 17, 5.0251 to 5.0338 GHz) does not hold it, calibration fails at every ratio, and with the preset gains the model's loop gives no step response. The bandwidth row fails on that value, and cold_lock_us reads the watchdog's 100 us. The bench prints no jitter, peaking or drift figures, because the model's loop gave no step response, and those rows read "not measured". The bench took 1,182 s of ngspice CPU, with eight other runs on the machine.

## 4. Run

`signoff sim signoff/cedrin.toml model --corner tt` in a copy of the tree with the fault patch applied, before and after the fix, schematic.
