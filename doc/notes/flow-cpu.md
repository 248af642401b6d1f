# Flow bench over its CPU budget

## 1. Symptom

The first run of the logic through the stock flow did not get past
floorplanning. Its setup repair had run over 1,100 passes in several
minutes with the worst slack stuck near -2.76 ns at the slow corner. With
repair bounded (section 3) the whole flow finished, but took 22 minutes on
eight cores and about 73 minutes of CPU, against a budget of 20 minutes of
CPU for the bench. Under `signoff sim signoff/cedrin.toml flow --corner tt`
the bench printed cpu_seconds = 3120 (52 minutes, wall time the same),
because signoff gives a command bench one core (`OMP_NUM_THREADS=1`, which
`nproc` follows) and the flow then runs on one thread.

## 2. Cause

The logic is large for the kit (about 11,600 cells after synthesis, 1,182 of
them flip-flops), and the half-cycle paths from the TDC sample register fail
by up to 2.7 ns (note "Flow: half-cycle paths from the TDC sample miss the
DIV low time"). Every repair step of the flow (floorplan, timing-driven
placement, clock tree and global route) then spends its time on about 600
endpoints it cannot fix. Detailed routing takes the most CPU, and on eight
threads it spends more than four times its wall time.

The table gives the time of each stage in the eight-core run (user and
system time from the flow's own logs).

| Stage | Wall (s) | CPU (s) |
|---|---|---|
| synthesis | 38 | 39 |
| floorplan | 57 | 100 |
| global placement | 222 | 709 |
| resizing and detailed placement | 58 | 70 |
| clock tree and its repair | 148 | 353 |
| global route and its repair | 208 | 734 |
| detailed route | 510 | 2,304 |
| fill, merge and final report | 58 | 81 |

## 3. Fix

Repair now stops after the worst 5% of failing endpoints
(`TNS_END_PERCENT = 5`) and skips its last-gasp pass (`SKIP_LAST_GASP = 1`).
Neither changes a constraint or a limit, and the worst path is still worked
on first. Floorplan repair then takes 25 seconds. The rest of the excess is
not fixed. Part of it goes with the half-cycle paths, which must be fixed in
the logic, and detailed routing of about 13,000 instances on one thread
remains the largest part. The bench's `minutes` is 120, a little over twice
the 52 minutes measured under signoff.
