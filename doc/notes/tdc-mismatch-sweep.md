# TDC mismatch bench: sampler sweeps too slow, then stopped by the time step

## 1. Symptom

The first sampler sweep drove each of the 64 stage copies with its own PWL clock, each falling at its own read time. Seventeen half-tap cycles (1.65 ns each) took 140 s of analysis CPU at ff for 10,346 accepted time points, about 600 a cycle, and the run then stopped with "Timestep too small" at the data source node (data_in) at 23.6 ns. Most points sat in the 100 ps around the clock falls, at steps of 4 to 100 fs.

Two later forms also stopped. Clock and data edges made as sums of tanh pulses in behavioural sources, which set no breakpoints, stopped the whole-TDC run at the STOP fall (ref_in, 1.78 ns), with the trapezoidal and the Gear methods alike. With the sources driving gates directly and every clock from a group source, the coarse sweep still stopped at its 50 ps step limit, and the first whole-TDC run with the DIV driver's gate on its source stopped at 1.82 ns (ref_in), with and without KLU, at 10 ps steps, with xmu=0.45, with rshunt=1e12 and with a kit inverter in front of the reference buffer (then at its inner node).

## 2. Cause

Every PWL corner is a breakpoint, after which ngspice restarts from a very short step. Sixty-four clocks with their own corners put 128 breakpoints into each clock edge. The collapses come from the femtofarad nodes at the charge tolerance of 1e-17 C that the TDC decks need, as the note "DCO bench runs stopped by "timestep too small" at the fast corner" describes for the kit cells' inner nodes. Long steps between edges let those nodes ring until Newton fails.

## 3. Fix

The sweep gives the samplers' clocks shared edges. Each sampler's clock is a one-fin inverter driven by the source of its group: one group a polarity in the coarse sweep, and one group a polarity and coarse turn in the fine sweep. Every clock and the data fall together after the last read, and the data source drives the data inverter's gates directly. The sweeps run with a 7 ps step limit. The coarse sweep reads each decision 250 ps after the clock in 0.6 ns cycles, and only the fine sweep, whose samples sit near the set points, runs long enough for the logic's read. The whole-TDC run keeps the DIV driver behind 100 ohm, the form that ran, and a run whose step still collapses is repeated once with a 5 ps limit.

The table gives the accepted time points of one seed at ff with the kept form (seed 1, with the wide coarse sweep of the first seed).

| Run | Cycles | Accepted time points | Analysis CPU (s), seven other runs on the machine |
|---|---|---|---|
| whole TDC, one START and one STOP edge | 1 | 619 | 24.3 |
| coarse sweep, a tap apart | 9 | 1,557 | 60.1 |
| fine sweep, with the logic's read | 4 | 1,511 | 45.4 |

Later seeds sweep five coarse cycles about the set points of the seeds before. The fine sweep splits the turning tap into five parts, so each set point is known to about a tenth of a tap and a code width to about 0.2 LSB. Seed 1 at ff, with the nine-device samplers, read a DNL of 0.515 LSB from half-tap coarse steps split into eight, and 0.707 LSB from the sweep that was kept.

## 4. Run

`CEDRIN_SEEDS=1` and `CEDRIN_SEEDS=2` with `signoff sim signoff/cedrin.toml tdc_mismatch --corner ff` in copies of the tree (schematic), and the failing decks rerun by hand with the changes listed above.
