# Model and transistors on a phase step

Describes commit 6975d10; the bench compares stepped and unstepped twins since 502c1fc, and the DCO's bank nets are held since ecbf9e7.

## 1. Method

The model runner (`model/`) runs the same ratio, codes and gain registers as the transistor run, with a fit file that the loop bench writes from its own readings at the corner. Only the preset band (its settled reading and fine step, linear in the fine code) and the TDC's tap and offset are measured. The other bands, the temperature tables, the calibration offset and the buffer and divider delays are filled in, and the file's comment lines say so. The figure is the largest per-cycle difference of phase error between the two runs, in % of the step.

At tt the step is the start error of the whole transistor run (130.1 ps), and both runs are compared over 31 cycles from the sample whose word makes the first fine-code change. The model's phase error is measured from the middle of TDC code 32 and the bench's from its start, so the model's errors are moved by half a tap and its start error is asked half a tap lower. At ss and ff the step is the 60 ps reference step of the locked run, and both runs are compared over ten samples from the one that carries the step, each less the mean of the samples ahead of it.

The ss and ff method of this note, and its figures, are those of commit 6975d10 and earlier. The bench now compares each side's stepped run less an unstepped twin (note "Loop: model agreement from stepped and unstepped twins").

## 2. Figures

The table lists `step_error_pct` from `signoff sim signoff/cedrin.toml loop --corner C`, transistors (schematic) against the model. The limit is 20%.

| Corner | Step | Cycles | step_error_pct | Largest difference |
|---|---|---|---|---|
| tt | start error 130.1 ps | 31 | 5.53 | 7.20 ps at cycle 23, in the undershoot (transistors -18.75 ps, model -11.55 ps) |
| ss | reference 60 ps | 10 | 13.92 | 8.35 ps at the seventh sample (transistors -20.64 ps, model -28.99 ps) |
| ff | reference 60 ps | 10 | 7.86 | 4.72 ps at the eighth sample (transistors -24.63 ps, model -19.91 ps) |

Up to cycle 19 at tt the two runs stay within 3.5 ps. The model then holds its fine code and its error at -11.6 ps, where the transistor run's error goes on falling for four more cycles before its fine code moves. The model's response at ss runs 2.9 to 8.4 ps below the transistors' over the whole comparison. The transistor run held its error near 13 ps before the step with its integrator not yet at rest, while the model started from the same code at zero error. Whether that explains the difference was not run.
