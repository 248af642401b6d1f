# Loop: code search at ss and ff with no run to use it

**Symptom.** At ss and ff the loop bench ran its DCO code search, printed the codes and stopped, about 3 minutes of CPU a corner that no row read. The same search at tt took 181 s in nine DCO runs.

**Cause.** The settling run of the specification's two-run form, which those corners need, is not built, and the bench reached that point only after the search.

**Fix.** At a corner other than tt the bench prints a comment line that the settling run is not built yet and exits with success before any simulation. The loop and power benches print `bench_cpu_seconds`, the CPU of all their ngspice runs, taken from the operating system's account of each finished run, so that the time of a corner shows in its own log.

**Run.** `signoff sim signoff/cedrin.toml loop --corner ss` printed `bench_cpu_seconds = 0`. The tt search figure is from the loop bench at tt with a five-cycle lock run, outside CI.
