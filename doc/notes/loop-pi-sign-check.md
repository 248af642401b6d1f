# Loop: sign check blind to the proportional path

Describes commit 502c1fc on the DCO of 6975d10; on the held banks the two-core CI run of 3c135d0 counts 13, 6 and 8 sign checks at tt, ss and ff.

## 1. Symptom

The sign rows of the loop bench passed a loop whose proportional path had the wrong sign. On the synthetic waveforms of the analysis tests, such a loop with a correct DCO and integrator, run for eight cycles from a 125 ps start, moved its fine code three times and gave no sign error.

## 2. Cause

Two checks made up `sign_errors`. The first compares each fine-code move with the change of the DCO period, so it holds the DCO's polarity and passes any move the logic makes. The second follows the integrator over the whole run and fires only once Ki times the summed error reaches one code, which a short run or a run near lock does not reach. Nothing compared a move with the error that caused it.

## 3. Fix

A third check compares every fine-code move with the PI update of the decoded TDC words. Code n is set by the word of DIV edge n - 1 as round(I + Kp e), with I stepped by Ki e, so the move from code n - 1 to code n must have the sign of Ki e[n-1] + Kp (e[n-1] - e[n-2]), where e is the TDC code less 32. A DIV edge late on the set point (e above zero) means the DCO is behind, and both terms must then raise the code. Rounding keeps the order, so the check holds for one-code moves. A move where that update is zero counts as wrong. The moves into the first two codes of a run are not checked, since the word ahead of the first is not known. `sign_checks` and `sign_errors` count all three checks.

The table lists what each check gives on the synthetic loops of `tests/test_loop_bench.py` and `tests/test_measure.py`.

| Loop | DCO polarity check | PI update check | Integrator check |
|---|---|---|---|
| correct | passes | passes (0 errors at ratios 16, 20 and 24, either start sign) | passes or does not fire |
| DCO of the wrong sign | fails on every move | passes | passes or does not fire |
| integrator of the wrong sign | passes | fails | fails |
| proportional path of the wrong sign, 8 cycles | passes | fails (2 of 2 checked moves) | does not fire |

## 4. Run

The unit tests above, and `signoff sim signoff/cedrin.toml loop --corner C`, schematic, at tt, ss and ff. Every check passes. The PI update check fired on 5 moves of the whole transistor run at tt (11 checks in all), on 3 moves of the stepped locked run at ss (6 checks over both runs) and on 2 at ff (4 checks).
