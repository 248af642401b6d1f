# Crossings of the analog top: loop, DCO and TDC at slow-cold and fast-hot-low

Describes commit 1fc3d29; the DCO's bank nets are held since ecbf9e7, and the crossings have not been run on that DCO.

## 1. Symptom

The loop bench's transistor run, started in lock with a 60 ps reference step, was run once outside CI at the two crossings, together with the DCO and TDC benches, whose banks and samplers changed in this release. Every block worked and the loop held lock at both. The model agreement missed at slow and cold (30.9% of the step against 20%), as it does at ss (43.0%), and the TDC bench stopped at slow and cold at its former 20 ps step limit.

| Run | Slow and cold (ss, 0.665 V, -40 C) | Fast, hot and low (ff, 0.665 V, 125 C) |
|---|---|---|
| loop: settling run, cycles held, start error, frequency | 83 cycles to settle, 66 held, 120.0 ps, 4.99987 GHz | 56 cycles to settle, 36 held, 120.0 ps, 4.9998 GHz |
| loop: transistor run, cycles checked, count and sign errors | 18, 0, 0 | 10, 0, 0 |
| loop: reference spur | -66.2 dBc | not run (the spur window is run at ss) |
| loop: model against transistors | 30.9% of the step | 12.6% of the step |
| DCO: f_min, f_max, overlap, fine DNL | 1.544 GHz, 9.031 GHz, 51.5%, 0.173 LSB | 2.816 GHz, 12.34 GHz, 48.8%, 0.093 LSB |
| DCO: 5.0 GHz codes | coarse 26, fine 61 | coarse 17, fine 68 |
| TDC: span, tap, offset, code errors | 521.9 ps, 8.15 ps, -28.4 ps, 0 (10 ps steps) | 446.7 ps, 6.98 ps, -29.4 ps, 0 |

## 2. Cause

Before the step the transistor run at slow and cold drifted by -1.8 ps a cycle at a steady rate, so its DCO ran about 0.045% faster at the settled codes than the settling run's fitted DCO. The loop bench reads its settled frequencies 3 ns after the ring starts, and a DCO-only run at ss showed the frequency still rising by 0.05% between its first and second 8 ns, while the open cells' inner nets settle. At 125 C leakage adds a slower creep on top (note "Loop at ss: DCO inner nets still settling in the locked run"). At fast, hot and low the same offset is smaller against the loop's faster response, and the agreement held.

The TDC bench's failure at 20 ps steps is in the note "TDC testbench stopped at ff_w2 once the samplers regenerate".

## 3. Fix

The TDC bench holds its steps to 10 ps at every corner. The model agreement at slow and cold is not fixed in this release: the loop bench's settled readings must start later than the open inner nets take to settle, or the transistor runs must start from inner-net levels taken from a long run. No row of the project's configuration holds the crossings, since each block met its rows there.

## 4. Run

`python3 -m cedrin.sweep crossings --only loop`, `--only dco` and `--only tdc` (the generator behind `make crossings`), each job a `signoff sim signoff/cedrin.toml BENCH --corner ss --at temp=-40` or `--corner ff --at vdd=0.665 --at temp=125`, on the schematic, recorded in `doc/sweeps/crossings_loop.csv`, `crossings_dco.csv` and `crossings_tdc.csv`. signoff sim exits 1 for the loop jobs because the rows held at tt alone (lock_transistors_tt) are judged at every corner named with `--corner` and have no figure there; the bench itself ran to its end.
