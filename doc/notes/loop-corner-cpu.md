# Loop: code search at ss and ff with no run to use it

**Symptom.** At ss and ff the loop bench ran its DCO code search, printed the codes and stopped, about 3 minutes of CPU a corner that no row read. The same search at tt took 181 s in nine DCO runs.

**Cause.** The settling run of the specification's two-run form, which those corners need, was not built yet, and the bench reached that point only after the search.

**Fix.** Until the settling run was built, the bench printed a comment line at ss and ff and exited before any simulation. The settling run and the runs started in lock now use the search at every corner (see the notes on the settling run and the locked runs). The loop and power benches print `bench_cpu_seconds`, the CPU of all their ngspice runs, taken from the operating system's account of each finished run, so that the time of a corner shows in its own log.

**Run.** `signoff sim signoff/cedrin.toml loop --corner ss` printed `bench_cpu_seconds = 0` before the settling run was built. The tt search figure is from the loop bench at tt with a five-cycle lock run, outside CI.
