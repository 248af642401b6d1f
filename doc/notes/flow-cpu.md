# Flow bench over its CPU budget

Describes commit 09e2457 up to section 3; the logic shrank to 8,727 cells at 5ac9ae5 (section 4).

## 1. Symptom

The first run of the logic through the stock flow did not get past
floorplanning. Its setup repair had run over 1,100 passes in several
minutes with the worst slack stuck near -2.76 ns at the slow corner. With
repair bounded (section 3) the whole flow finished, but under
`signoff sim signoff/cedrin.toml flow --corner tt` the bench printed
cpu_seconds = 3120 (52 minutes, wall time the same), against a budget of
20 minutes of CPU. signoff gives a command bench one core
(`OMP_NUM_THREADS=1`, which `nproc` follows), so the flow runs on one
thread.

Once the logic met its timing (note "Flow: half-cycle paths from the TDC
sample miss the DIV low time") repair stopped costing time, but the bench
still took 3,409 s (57 minutes) under `signoff sim` on one thread.

## 2. Cause

Detailed routing takes most of it. The table gives the CPU of each stage in
the one-thread run of the logic that meets its timing (user and system time
from the flow's own logs). The logic is about 15,500 cells after synthesis,
1,125 of them flip-flops, each with a tie cell on its unused set pin, and
64 latches.

| Stage | CPU (s) |
|---|---|
| synthesis | 37 |
| floorplan, tap cells and power grid | 61 |
| global placement, resizing and detailed placement | 136 |
| clock tree and its repair | 146 |
| global route and its repair | 334 |
| detailed route | 2,526 |
| fill, merge and final report | 122 |

Detailed routing needed four passes. Its first pass leaves about 3,300
violations and the next three clear them. A run at 30% core utilization and
0.45 placement density (45% and 0.60 in the settings) left about as many
violations after the first pass (2,328 against 2,241 halfway through it)
and took 2,284 s of CPU in detailed routing on two threads, against 2,633 s
on three at the settings' values, so spreading the cells does not bring the
bench near its budget.

## 3. Fix

Repair stops after the worst 5% of failing endpoints
(`TNS_END_PERCENT = 5`) and skips its last-gasp pass (`SKIP_LAST_GASP = 1`),
which made the first logic's flow finish. Neither changes a constraint or a
limit. The rest is not fixed: detailed routing of the logic on one thread
stays near 42 minutes, so the flow bench is run outside CI, and the flow
rows stay on the list of open items with the figures of that run. The
bench stops the flow after 2 hours, about twice the 57 minutes measured.

## 4. Smaller logic

The logic was then reduced from 15,497 to 8,727 cells after synthesis (note
"Logic: cell count at synthesis"). The flow bench, run on one core outside
signoff (`taskset -c 4 python3 -m cedrin.flow_bench`), took 1,939 s of CPU on
the logic of commit 3bf6266 (9,586 cells) and 1,666 s on the logic of commit
5ac9ae5, both with the latch borrow constraints of commit 13ab448. Every flow
row was met in both. Detailed routing of the 9,586-cell logic took 1,236 s,
with 2,051 violations after its first pass, so it is still the larger part.
The bench now runs in CI. It is still above the 25 minutes planned for it,
and the logic above the 7,000 cells planned, which stays on the list of open
items.

## 5. Settings tried on the logic of 6,987 cells

Six copies of commit d94b744 ran the flow bench at once outside signoff, one
thread each (`OMP_NUM_THREADS=1 taskset -c N python3 -m cedrin.flow_bench`),
each with one change to `flow/config.mk`. Every run met the six flow rows.
The table gives the violations after each pass of detailed routing and the
bench's CPU.

| Settings | Violations after each pass | Hold slack slow, fast (ns) | Power (mW) | CPU (s) |
|---|---|---|---|---|
| as committed | 1,475, 143, 131, 1, 0 | 0.040, 0.018 | 0.786 | 1,674 |
| cell padding of 1 site, global and detailed placement | 1,357, 143, 101, 0 | 0.042, 0.020 | 0.770 | 1,333 |
| cell padding of 2 sites | 1,398, 180, 68, 0 | 0.045, 0.021 | 0.793 | 1,286 |
| 60% utilization, 0.75 placement density | 1,545, 178, 102, 1, 0 | 0.041, 0.020 | 0.690 | 1,691 |
| 35% utilization, 0.50 placement density | 1,341, 156, 116, 1, 0 | 0.039, 0.019 | 0.787 | 1,589 |
| `ROUTING_LAYER_ADJUSTMENT = 0.7` | 1,475, 143, 131, 1, 0 | 0.040, 0.018 | 0.786 | 1,665 |

The run as committed took 1,674 s against 1,657 s in the two-core CI run of
the same commit, so six runs at once cost about 1% more. Padding each cell
by one or two sites cut the router's pin access from 131 s to 16 s of CPU
and saved one pass, and two sites brought the bench to 1,286 s, under the
25 minutes planned. The layer adjustment changed nothing, to the last
violation. The padding is not yet in `flow/config.mk`, because no CI run has
been made with it.

## 6. The layer adjustment was never applied

The `ROUTING_LAYER_ADJUSTMENT = 0.7` run of section 5 changed nothing
because the setting is not read on this platform. The flow's floorplan step
sources the platform's `FASTROUTE_TCL` when one is set, and the ASAP7
platform sets it to its own script, which fixes the adjustment of layers M2
to M7 at 0.25. The variable is only used where no such script exists.

The logic of commit 89eeb1a was run through the flow bench three times at
once outside signoff, one thread each (`OMP_NUM_THREADS=1 taskset -c N
python3 -m cedrin.flow_bench`), with `FASTROUTE_TCL` pointing to a copy of
the platform's script at adjustments of 0.25, 0.40 and 0.55. The table gives
the detailed router's passes.

| Adjustment | Violations after each pass | Detailed route CPU (s) | Bench CPU (s) |
|---|---|---|---|
| 0.25 (platform) | 1,835, 152, 98, ... | over 1,348 (stopped in its fourth pass) | not finished |
| 0.40 | 1,606, 150, 59, 0 | 1,271 | 1,705 |
| 0.55 | 1,368, 115, 55, 1, 1, 0 | 1,364 | not finished |

A larger adjustment leaves fewer violations after the first pass, but the
later passes cost about as much, and at 0.55 the router needed two more
passes. The whole bench at 0.40 took 1,705 s, more than the 1,550 s of the
platform's setting in the two-core CI run of commit 4514209, while the
machine ran up to eight such jobs at once. The difference lies inside the
spread of the same bench from run to run on this machine (note "CI time on
two cores", section 11), so the setting was not changed. The run at 0.25
and the one at 0.55 were stopped before their reports, and a run at 0.70
was stopped before routing, so none of them has timing or power figures.
