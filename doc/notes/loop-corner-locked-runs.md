# Loop: transistor runs started in lock at ss and ff

Describes commit 8e2fc91; the step comes at sample 1 at ss too, with an unstepped twin, since 502c1fc, and the analog top holds 1,595 FinFETs since ecbf9e7.

## 1. Design

At ss and ff the count and sign rows come from a run with every analog block on transistors (1,214 FinFETs) and the logic in co-simulation, started in lock. The logic's library is built with the settling run's settled fine code as its preset code and integrator, and the reference is placed for zero phase error at the first DIV edge after the start-up. The reference then moves 60 ps later: at ss after eight cycles, which give the spur, and at ff at the second sample. Ten samples from the one that carries the step are compared with the model (see the note on model agreement), and every whole DIV period of the run is checked for its count and for the sign of each fine-code move, as in the whole transistor run at tt.

## 2. Figures

The table lists the runs of `signoff sim signoff/cedrin.toml loop --corner C`, schematic, each on a core of its own beside the two other corners. The CPU columns give three runs of the same decks with the same figures, beside different loads of other jobs on the machine.

| Corner | Preset (coarse, fine) | First error (ps) | Run (ns) | Cycles checked | Count errors | Sign checks fired | Sign errors | Run CPU (s) | Bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 29, 70 | +2.8 | 78.7 | 18 | 0 | 3 | 0 | 1,132, 874 and 955 | 1,474, 1,123 and 1,197 |
| ff | 9, 88 | +7.0 | 46.6 | 10 | 0 | 4 | 0 | 872, 736 and 884 | 1,383, 1,139 and 1,273 |

At ss the first fine code was a fraction of a code slow on the transistor DCO, so the error rose from 2.8 ps to 14.6 ps over three cycles and held near 13 ps (one tap and a third) until the step. At ff the first 3 ps run stopped with "timestep too small" in its first nanosecond, as every DCO run at ff does, and ran again at 2 ps. Its CPU includes both.

## 3. Budget

The ss run took 14.6 to 18.9 minutes of CPU against 25, and ff, with its 2 ps repeat, 12.3 to 14.7 minutes against 15, which leaves ff no margin under load. No slice was timed ahead of these runs. Their length was set from the whole transistor run at tt (14.2 to 17.4 s a nanosecond), which put ss near 20 minutes and ff near 13 at 3 ps. The whole bench at ss, with its DCO search, TDC run, two logic builds and the model, took 18.7 to 24.6 minutes, and at ff 19.0 to 23.1. A run that collapses late would be repeated whole at 2 ps, about 24 s a nanosecond, which adds 31 minutes at ss.
