# TDC testbench over its CPU budget

Describes commit 268976f; the TDC holds 924 FinFETs with its STOP wire since 5d44048, and the bench steps at 10 ps at most.

## 1. Symptom

The testbench takes two to three minutes of CPU at each corner through
signoff (tt 173 s, ss 130 s, ff 154 s of user time on a shared machine),
against a budget of about 1 minute. The signoff entry allows 5 minutes.

## 2. Cause

The deck holds the 732 FinFETs of the TDC and 69 kit inverters (drivers and
output loads, 138 FinFETs) with their parasitic networks. ngspice needs about 4.6 Newton
iterations a step at about 13 ms each. Every pass of a START edge down the
line (about 0.45 to 0.6 ns) takes 300 to 450 steps at the 1.2 ps that the
charge tolerance allows, and each reference cycle has two passes.

## 3. Attempts

The table lists what was timed at tt on scratch copies of the deck. No
change moved a code, and the tap delay moved by less than 0.01 ps.

| Change | Analysis time |
|---|---|
| six cycles, 20 ps largest step | 194 s |
| six cycles, 50 ps largest step | 208 s |
| as above, KLU solver | 207 s |
| as above, without the 64 output loads | 140 s |
| five cycles, run ended before the last START falls | 176 s |
| as above, abstol 1e-10 | 141 s, with the same iteration count |
| six cycles, 50 ps largest step, chgtol 3e-17 | stopped during the supply ramp |

Times vary by about 20% with the load of the shared machine, so the abstol
run shows no real gain and was not kept. Reading the codes from the vectors in place of
one measure a bit cut the control section from about 25 s to about 16 s.
The kit-inverter loads cost a third of the time but stand in for the loop
flip-flops, so they stay. The five-cycle deck is the one kept.

## 4. Run

`signoff sim signoff/cedrin.toml tdc --corner tt` (and ss, ff) on the
schematic, and the scratch copies named above.
