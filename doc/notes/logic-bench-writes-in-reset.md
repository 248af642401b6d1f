# Logic: register writes lost during the reset synchroniser

## 1. Symptom

In the first logic bench run, `cold_16` and `cold_24` locked at N = 20. The
RATIO write had been made one clk_ref cycle after rst_n rose.

## 2. Cause

The clk_ref reset synchroniser holds the register file in reset for two
cycles after rst_n rises, so a write in those cycles is dropped. This is
the intended behaviour of the reset.

## 3. Fix

The bench waits four clk_ref cycles after releasing reset before it writes.
The register map says that writes must wait two clk_ref cycles after reset.

## 4. Run

`python3 -m cedrin.logic_bench`: `cold_16` and `cold_24` then lock at their
own ratios (coarse 17 and 25).
