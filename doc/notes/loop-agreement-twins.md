# Loop: model agreement from stepped and unstepped twins

Describes commit 502c1fc on the DCO of 6975d10; the bank nets are held since ecbf9e7, and the two-core CI run of 3c135d0 reads 9.64%, 16.10% and 16.84% at tt, ss and ff.

## 1. Method

At ss and ff the model agreement row (`step_error_pct`) compares the response to a 60 ps reference step of the loop with every analog block on transistors with that of the model runner, both from the same codes. Each side is run twice from the same state, once with the step and once without it, and its step response is the stepped run less its unstepped twin, cycle by cycle. Whatever both runs of a pair share, such as the transistor DCO's creep, a preset a fraction of a code off, or the start from initial conditions, drops out. The figure is the largest difference between the two step responses over ten samples from the one that carries the step, in % of the step.

The pairs are made as follows.

| Pair | Stepped run | Unstepped twin | Files |
|---|---|---|---|
| transistors | locked run from the settled codes, REF placed for zero error, REF edges from the one before DIV sample 1 moved 60 ps later | the same deck with a step of 0 ps in the same PWL source | `loop.*`, `loop_unstepped.*` |
| model | model runner from the same codes and gain registers, stepped 22 cycles after its presets (8 of settling, then the 8 it averages) | the same arguments with `+step_ps=0` | `model_step.*`, `model_step_unstepped.*` |

The stepped transistor run is analysed before its twin runs, so that its waveforms are read before they could be overwritten, and each run writes its own data file and per-cycle table. The bench stops if the twins differ by more than 0.1 ps ahead of the step (two ngspice runs of the same deck up to the step edge agree exactly), if the two model cases step at different cycles, or if the sample at the step moved by less than half the step against its twin. Both transistor runs are checked for their DCO counts and signs, so `count_errors` and `sign_errors` count both, and `cycles_checked` is the cycles of one run.

The model's fine gain is measured at the preset, from settled readings four codes either side of it, and not as the secant over fine codes 32 to 96. The step comes at DIV sample 1 at ss as at ff, since the twin takes the drift out and the eight cycles ahead of the step at ss were there for the spur, which now comes from the unstepped twin (note "Loop: reference spur from an unsettled window"). Each run of a pair is then 10.6 reference periods long where the stepped run at ss was 18.6. The tt case is unchanged. It compares the whole 31-cycle run from its start error with the model from the same start, sample against sample with no mean taken out, so it does not carry the fault that the twins remove.

## 2. Figures

The table lists the ten compared samples of `signoff sim signoff/cedrin.toml loop --corner ss` (schematic against the model), each side as its stepped run less its twin. The twins agreed exactly ahead of the step on both sides.

| Sample | Transistors (ps) | Model (ps) | Difference (% of 60 ps) |
|---|---|---|---|
| 0 | -60.00 | -60.00 | 0.0 |
| 1 | -60.02 | -60.00 | 0.0 |
| 2 | -54.68 | -48.88 | 9.7 |
| 3 | -49.10 | -37.76 | 18.9 |
| 4 | -43.50 | -26.65 | 28.1 |
| 5 | -37.89 | -21.08 | 28.0 |
| 6 | -32.27 | -21.08 | 18.7 |
| 7 | -21.32 | -15.53 | 9.7 |
| 8 | -10.20 | -9.98 | 0.4 |
| 9 | -4.53 | -4.42 | 0.2 |

`step_error_pct` at ss is 28.09% against the 20% limit, where the same bench with the old method read 36.67% (commit 6975d10). The row stays open at ss. At ff the same bench (`--corner ff`) reads 10.07%, the largest difference being 6.04 ps at sample 8 (transistors -24.68 ps, model -18.64 ps), against 9.07% with the old method in the two-core CI run of commit db5b94c. The unstepped twin at ff moved by 0.8 ps over its ten cycles, so there was little drift to take out.

The residual is one fine code in the first answer to the step. The transistor run is placed at zero error and meets the step at TDC code 32, so the stepped word is 26 against its twin's 32, and the stepped fine code is 53 against 54. The model has run 22 cycles from its presets before its step, drifting at first by 2.3 ps a cycle, near the transistor run's 2.5, and then dithers between codes 30 and 31 (-6 to -12 ps on the bench's scale), so its stepped word is 24 against 31, and its stepped fine code is 52 against 54. One fine code is 6.94 MHz at ss, 5.55 ps a reference cycle, which is the difference between the two slopes over samples 2 to 6. The twins take out the drift but not the place in the TDC code at which each side meets the step. Placing the model's error at the step where the transistor run has it needs the model runner to step within a cycle or two of its presets, which it does not offer (it averages eight cycles after its settling before every step), and was not done.

## 3. CPU

The table gives the CPU of the runs of the bench at ss, in seconds, from the run above and from the same bench of commit 6975d10 on the same machine, both one thread, schematic.

| Run | Old method | Twins |
|---|---|---|
| DCO readings for the fine gain | 12 (fine 32 and 96, quick) | 34 (fine 32 quick, fine 50 and 58 settled) |
| stepped locked run | 687 (18.6 periods) | 404 (10.6 periods) |
| unstepped locked run | | 431 |
| model cases | under 1 | under 1 |
| bench | 841 | 1,000 |

At ff the twin adds a run of the same length as the locked run, which already stepped at sample 1. The stepped and unstepped runs took 502 and 499 s, the fine gain's two settled readings 30 s where one quick reading of 7 s was dropped, and the bench 1,203 s. The whole bench at ff before the change is estimated at 680 s on this machine, the bench less its twin and the extra readings.

At tt the bench took 1,412 s, of which 1,235 s were the unchanged whole transistor run, and read 7.68% (`--corner tt`, schematic).

Scaled by the ratio of these runs to the same benches in the two-core CI run of commit db5b94c (166 minutes of bench CPU), the change adds about 3 minutes at ss, 10 at ff and under one at tt, for a sum near 180 minutes against the 190-minute budget.
