# Model: range ends of the tt test fit

## 1. Symptom

The tt fit file for tests, `tests/cases/model_fit_tt.txt`, was to take its
range ends from the recorded figures 3.8 and 6.5 GHz. No table of 32 bands
can do that and also hold the other recorded tt figures. Band steps of 69 to
76 fine codes at 3.58 MHz a code make each band about 260 MHz wide at
5 GHz, and the DCO bench's tt tuning curve already puts coarse 17 at
3.78 GHz (fine code 0) and coarse 25 at 6.30 GHz (fine code 127).

## 2. Cause

The figures 3.8 and 6.5 GHz are the worst over the corners of the DCO
bench's coarse 0 at fine 0 (the fast corner) and coarse 31 at fine 127 (the
slow corner). They are not tt figures.

## 3. Fix

The test fit takes the period as linear in switched capacitance, anchored
at 5.0000 GHz for coarse 22 and fine 71 with a 3.578 MHz fine step there.
Coarse bit weights of 72, 145, 286, 579 and 1151 fine units give band steps
of 69 to 76 codes. This puts coarse 17 at 3.82 GHz and coarse 25 at
6.23 GHz, within about 2% of the tuning curve as read from its plot, and the table ends at 2.29 GHz and
10.12 GHz. The temperature ends scale every frequency by 1.030 at -40 C and
0.955 at 125 C. These factors, and the reference buffer and divider delays,
are assumed values for tests, not measurements, and the file says so.

## 4. Run

`python3 model/tt_test_fit.py > tests/cases/model_fit_tt.txt`, checked by
`tests/test_model.py`, which regenerates it and compares.
