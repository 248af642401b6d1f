# TDC sampler aperture: codes in pairs

Describes commit 268976f; the samplers gained a sense inverter and keeper at 5d44048, and the two-fin p stack stays.

## 1. Symptom

With every sampler device at one fin, the popcount code stepped by two every
two taps. In a STOP sweep over an eight-stage line (1 ps steps, typical
corner), bit 5 set at 34.5 ps of delay, together with bit 2 at 35.5 ps, and
bit 7 with bit 4. The same pairing showed at the slow and fast corners.

## 2. Cause

The TSPC input latch freezes a rising node x at the clock edge, but a falling
x can still stop the precharged stage after the edge. Even taps fall when the
edge passes (x rises through the two-device p stack), so an even bit sets only
if its tap crossed mid-supply about 12 ps before the clock edge. Odd taps rise
(x falls through one n device), so an odd bit already counts as passed when
its tap crosses up to 7 ps after the clock edge. The difference, about 19 ps, is three taps, which
lines each odd bit up with the even bit three places earlier.

## 3. Fix

The two devices of the clocked p stack (Nin_p, Nin_ck) have two fins. Even
bits then set about 4 ps earlier and the odd bits fall midway between them:
the sorted set points are 6 to 8 ps apart at typical, 5 to 6 ps at fast and
5 to 14 ps at slow, against testbench taps of 7.1, 5.5 and 9.6 ps. The slow
corner keeps a differential nonlinearity of about 0.5 LSB. Two fins on the
input device alone, or on the clock device alone, left one corner with pairs.

## 4. Run

Scratch characterization deck (schematic): eight line stages with their
samplers, STOP swept from 0 to 90 ps in 1 ps steps in one ngspice session,
at tt, ss and ff. Bubbles of one bit next to the edge remain and are
absorbed by the popcount, as the testbench thermometer words show.
