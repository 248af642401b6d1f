# Divider bench operating point at slow and cold

Describes commit 268976f; the bench drives the real next stages since 18eca26 (17.53 uW at ss).

## 1. Symptom

Run outside signoff at the slow-cold crossing (SS models, 0.665 V, -40 C), the divider bench stopped at its first transient with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping and source stepping had all failed first, so no figure was printed.

## 2. Cause

A single kit inverter and single FinFETs solved at that crossing, but the divider alone did not, with or without the bench's initial conditions and with either solver. The likely cause is the inner nodes of keeper stacks whose two devices are both off at the operating point (the clock is low). They have no DC path other than leakage, which is very low at -40 C on SS models. A larger gmin (1e-10) and `rshunt=1e12` did not help.

`rshunt=1e10` solved the 6.3 GHz run at that crossing, but the 7.0 GHz run, which starts from P = 9, failed the same way with the KLU solver.

## 3. Fix

The bench sets `rshunt=1e9`, a 1 Gohm shunt on every node, which leaks under 1 nA a node at 0.7 V and is far below any switching current. With it, the transient operating point solved at P = 0 and P = 9 at 7.0 GHz at ss, tt and ff and at both crossings (SS at -40 C, FF at 0.665 V and 125 C). At ss and 125 C the 1 Gohm shunts moved the divider power from 17.74 to 17.85 uW and the retiming margin from 78.54 to 78.55 ps, and changed no count or time.

## 4. Runs

Scratch copies of the divider bench at the corners and crossings above, and `signoff sim signoff/cedrin.toml divider --corner ss` before and after the change, all on the schematic.
