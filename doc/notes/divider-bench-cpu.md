# Divider bench over its time limit

Describes commit 268976f; the 2 fF stand-ins on DIV and DIV_LATE became the real next stages at 18eca26.

## 1. Symptom

The first `signoff sim signoff/cedrin.toml divider --corner ss` stopped at the bench's 15-minute limit with no figures. Its log showed that the 6.3 GHz run (ratios 16 to 24) had finished and the 7.0 GHz run (ratios 25 to 31) had only started.

## 2. Cause

The deck held 248 FinFETs (the divider's 212, the clock and program drivers, a BUFx2 and eight INVx1 standing in for the TDC inputs). With a 2.6 ps maximum step and the default sparse solver, one simulated nanosecond took about 3.5 s of CPU, and the two runs cover about 227 ns.

## 3. Fix

The changes below were timed on scratch copies of the deck at ss. The step, tolerance and solver changes were each compared with the run before them, and none moved a count, a high or low time, or the retiming margin by more than 1 ps. The load change follows the bench's own description of the TDC inputs as about 2 fF each.

| Change | Effect |
|---|---|
| TDC inputs modelled as 2 fF capacitors in place of eight INVx1 | 16 fewer FinFETs |
| maximum step of one thirtieth of the input period (about 5 ps) in place of one sixtieth | about 29% less CPU |
| `reltol=2e-3` | about 11% less CPU |
| KLU solver | about 22% less CPU |
| 7.0 GHz run only with `run_7g=1` (`--at run_7g=1`) | half the default bench time |

The default bench (ratios 16 to 24 at 6.3 GHz) then took 4.7 to 5.4 minutes at ss in `signoff sim`, depending on the load from other runs on the machine. The bench with `--at run_7g=1` took 9.4 minutes.
