# CI time on two cores

## 1. Symptom

CI's run of `.ci/run` on commit 5d44048, on a machine of two cores, took 118 minutes of its 120 and ended SIGNOFF FAIL, with the spec check failed and the fine-unit fault open. The part of its log that CI kept does not show which spec item failed. The summed CPU of the benches, from the design runs, was estimated near 190 minutes, against the 180 minutes that two cores can give in 100.

A clean-clone run of `signoff run` on all eight cores of this machine, with four scratch runs of the loop deck and a model bench beside it, stopped the TDC bench at tt, ss and ff at its 10-minute limit. Under that load the bench took more than ten times its CPU in elapsed time, so a bench limit near its CPU is a failure that load alone can cause.

## 2. Cause

Three things add up.

- The benches' CPU. The whole loop at tt takes about 2,000 s of ngspice CPU, and the benches at ss and ff 1,000 to 1,500 s. The model bench's fit takes about 520 s a corner, and the fine-unit fault runs it again at all three corners. The DCO bench takes about 350 s at each of its five corners.
- The order of the runs. signoff starts the benches in the order of the configuration, so on two cores the loop bench at tt, the longest single run, started after most of the block benches. The faults run after every spec item.
- The time limits of short benches. A limit a few times a bench's CPU is not enough when it shares the cores with other runs.

## 3. Fix

- The loop and model benches are listed first in signoff/cedrin.toml, in the hope that the longest runs would start first. They do not: in the two-core run below, signoff ran the deck benches (DCO, divider, TDC) before any command bench, and the loop bench at tt started about 25 minutes in.
- The code search of the loop and power benches (and the noise budget) reads the bands with a secant on the ring's period, which is nearly linear in the coarse code, instead of halving the code range. It reads four bands where it read five or six, and a band read after the first two, which lies near the target, runs for 2.6 ns instead of 4.5 ns. A short reading whose edges fall after its end is read again at the full length. At ss and ff the search found the same codes as before (coarse 28 fine 54, and coarse 8 fine 95), and at 6.0 GHz for the power bench coarse 24 fine 69.
- The model fit runs the top of every second band under band 24 and of every band from 24 up, and takes the rest from the period interpolated between them. On the full tables of the tt, ss and ff fits, the largest error of this interpolation is 0.45, 0.40 and 0.54 fine codes, at band 23, against 0.87 codes for the interpolated band bottoms. It runs 20 band tops instead of 32.
- The whole-loop deck saves only the vectors it writes out. It held all of the analog top's vectors, 2.1 GB at tt, which costs memory bandwidth beside other runs but little CPU (the same time points and 1,188 s against 1,192 s of CPU for a 14 ns deck).
- The TDC bench's limit is 20 minutes.

A 4 ps step limit on the loop deck was tried on a 14 ns deck at tt, which took 18% fewer Newton iterations. It moved the ring's 70th edge by 7.5 ps (0.05% in frequency), as large as the errors the model agreement row judges, and was not kept. Looser abstol and vntol cut the iterations by 3% only. Four settled cycles ahead of the reference step at ss in place of eight (a 62.5 MHz spur window) would save about 250 s, but the step then comes while the transistor DCO is still speeding up, and the model agreement at ss read 59.9% in place of 43.0%; it was not kept.

## 4. Runs

The 14 ns decks were the tt loop deck of the loop bench, run side by side outside signoff. The interpolation errors come from the band runs of the model bench at tt, ss and ff (`signoff sim signoff/cedrin.toml model --corner C`). The code searches are from `signoff sim signoff/cedrin.toml loop --corner ss` and `--corner ff` and `power --corner tt`, in a scratch copy of the tree. All are schematic runs.

## 5. Two-core run of this change

A clean-clone `.ci/run` of commit 8344077, held to cores 0 and 1 with an empty HOME, was started with nothing else on the machine. It did not end within the working session. The host ran slower than in the earlier runs: the same DCO reading deck of the loop bench at tt (1,932 time points) took 24.9 s of CPU in the morning and 56.6 s on an idle core during this run. The benches that ended took, in seconds of CPU: DCO 311 (tt), 278 (ss) and 502 (ff); divider 255 (ss); TDC 396 (tt), 299 (ss) and 446 (ff); power 603 (tt); the loop bench at ss 3,724 and at tt 5,749. The run was stopped after the loop bench at tt, about two hours in, with the loop bench at ff, the model, mismatch and logic benches, the doubled-wire corners and the faults still to run. From 45 minutes into the run, a sweep outside CI ran on the other six cores. The run's time is therefore no measure of the budget, which stays open.

## 6. Two-core run of commit 4ad094c

A clean-clone `.ci/run` of commit 4ad094c, held to cores 0 and 1 with an empty HOME and nothing else on the machine, took 81 minutes and ended SIGNOFF OPEN, with the three planted faults caught. The host ran at the morning's speed (the DCO bench at tt took 229 s of analysis time, against 311 s in the run above). The table gives each bench's CPU in seconds: the bench's own figure for the command benches and ngspice's analysis time for the deck benches.

| Bench | tt | ss | ff | tt_w2 | ss_w2 | ff_w2 |
|---|---|---|---|---|---|---|
| dco | 229 | 201 | 278 | | 205 | 275 |
| divider | | 135 | | | 140 | |
| tdc | 98 | 88 | 98 | | | 129 |
| power | 189 | | | 184 | | |
| loop | 1,452 | 910 | 685 | | | |
| model | 415 | 340 | 315 | | | |
| tdc_mismatch | | | 780 | | | |
| divider_mismatch | | 371 | | | | |
| logic | 29 | | | | | |

The spec rows took 7,546 s and the faults' reruns 1,147 s (divider fault 222 s, fine-unit fault 287, 322 and 289 s at tt, ss and ff, integrator fault 27 s), 145 minutes in all, under the 180 minutes that two cores give in 100. signoff's spec check took 4,027 s of wall time and its fault check 775 s. The flow bench is not in CI: under signoff it runs on one thread and took 52 minutes of CPU (note "Flow bench over its CPU budget"), which would take the sum to about 197 minutes.

## 7. Two-core run of commit db5b94c

A clean-clone `.ci/run` of commit db5b94c, held to cores 0 and 1 with an
empty HOME, took 94 minutes and ended SIGNOFF OPEN, with the three planted
faults caught. The other six cores were busy through the whole run: the flow
bench on one core and a release run of `signoff run` on five. The table
gives each bench's CPU in seconds, taken as in section 6.

| Bench | tt | ss | ff | tt_w2 | ss_w2 | ff_w2 |
|---|---|---|---|---|---|---|
| dco | 224 | 200 | 266 | | 234 | 318 |
| divider | | 132 | | | 157 | |
| tdc | 105 | 86 | 106 | | | 158 |
| power | 193 | | | 227 | | |
| loop | 1,659 | 1,047 | 814 | | | |
| model | 498 | 440 | 431 | | | |
| tdc_mismatch | | | 864 | | | |
| divider_mismatch | | 365 | | | | |
| logic | 49 | | | | | |

The spec rows took 8,573 s and the faults' reruns 1,368 s (divider fault
247 s, fine-unit fault 371, 347 and 351 s at tt, ss and ff, integrator
fault 53 s), 166 minutes in all, under the 180 minutes that two cores give
in 100. The DCO and divider benches ran as fast as in section 6, but the
loop, model and TDC mismatch benches took 11% to 37% more CPU beside the
runs on the other cores, on the same decks, and the model bench also runs
the latched logic now. signoff's spec check took 4,623 s of wall time and
its fault check 948 s.

A clean-clone `.ci/run` of commit 7b55b68, which holds the same design with
later records, on all eight cores with nothing else on the machine, took
41 minutes and ended SIGNOFF OPEN with the same figure in every row and the
three planted faults caught. Its spec check took 1,876 s of wall time and
its fault check 486 s.

## 8. All-core run of commit f63802f

A clean-clone `.ci/run` of commit f63802f (DCO with held bank nets, loop
bench with stepped and unstepped runs) on all eight cores, with an empty
HOME and nothing else on the machine, took 43 minutes and ended SIGNOFF
OPEN with the three planted faults caught. The table gives each bench's CPU
in seconds, taken as in section 6.

| Bench | tt | ss | ff | tt_w2 | ss_w2 | ff_w2 |
|---|---|---|---|---|---|---|
| dco | 475 | 391 | 572 | | 297 | 423 |
| divider | | 170 | | | 134 | |
| tdc | 137 | 115 | 146 | | | 126 |
| power | 236 | | | 195 | | |
| loop | 1,754 | 1,294 | 1,452 | | | |
| model | 709 | 493 | 424 | | | |
| tdc_mismatch | | | 764 | | | |
| divider_mismatch | | 392 | | | | |

The logic bench's own CPU line (cpu_seconds) was left out of this table
(49 s in section 7). The spec rows took about 10,700 s and the faults' reruns 1,225 s
(divider fault 147 s, fine-varactor fault 374, 406 and 298 s at tt, ss and
ff), 199 minutes in all, over the 190 minutes that two cores can give. Three
causes add up. The DCO has 333 FinFETs where it had 240, since every coarse
cell has its hold device. The loop bench runs each locked transistor run a
second time without the step. And eight benches at once slow each other: the
DCO bench at tt took 475 s here for 158,349 Newton iterations, and 307 s for
the same iterations in a run beside four others. No two-core run was made of
this design, so its time is not known; at 199 minutes of CPU it would lie
near 100 minutes.

## 9. Two-core run of commit 3c135d0

A clean-clone `.ci/run` of commit 3c135d0 (smaller logic, flow bench in CI,
fine-varactor fault at release only), held to cores 0 and 1 with an empty
HOME and nothing else on the machine, took 107 minutes and ended SIGNOFF FAIL, because the patch of the planted integrator fault no longer applied to the reduced logic (the patch was rebased after the run, and the logic bench on a patched copy then printed 32 failures). The table gives each
bench's CPU in seconds, taken as in section 6.

| Bench | tt | ss | ff | tt_w2 | ss_w2 | ff_w2 |
|---|---|---|---|---|---|---|
| dco | 323 | 271 | 367 | | 243 | 391 |
| divider | | 127 | | | 135 | |
| tdc | 90 | 74 | 89 | | | 124 |
| power | 159 | | | 184 | | |
| loop | 1,470 | 1,068 | 1,328 | | | |
| model | 551 | 372 | 360 | | | |
| tdc_mismatch | | | 746 | | | |
| divider_mismatch | | 367 | | | | |
| logic | 48 | | | | | |
| flow | 1,751 | | | | | |

The spec rows took 10,638 s and the faults' reruns about 140 s, 180 minutes in
all, under the 190 minutes that two cores can give. The same benches took
a quarter to a third less CPU than in the all-core run of section 8 (DCO
bench at tt 323 s against 475 s, loop bench at tt 1,470 s against 1,754 s),
because two benches at once slow each other far less than eight. The wall
time is longer than the CPU suggests because signoff started the flow bench
among the last, at about 65 minutes into its spec check, and its
one-thread run then went on alone for the last about 25 minutes while the other
core stood idle.

## 10. Two-core run of commit d94b744

A clean-clone `.ci/run` of commit d94b744 (logic of 6,987 cells, model bench
at nine ratios with calibration runs at the temperature ends and the noise
budget at three ratios), held to cores 0 and 1 with an empty HOME and
nothing else on the machine, took 108 minutes and ended `SIGNOFF PASS`, with
47 of 47 spec items and both CI faults caught. The table gives each bench's
CPU in seconds, taken as in section 6.

| Bench | tt | ss | ff | tt_w2 | ss_w2 | ff_w2 |
|---|---|---|---|---|---|---|
| dco | 308 | 261 | 371 | | 238 | 355 |
| divider | | 136 | | | 122 | |
| tdc | 87 | 77 | 89 | | | 106 |
| power | 159 | | | 177 | | |
| loop | 1,442 | 1,076 | 1,247 | | | |
| model | 907 | 479 | 446 | | | |
| tdc_mismatch | | | 741 | | | |
| divider_mismatch | | 342 | | | | |
| logic | 39 | | | | | |
| flow | 1,657 | | | | | |

The spec rows took 10,862 s and the faults' reruns 198 s (divider fault
150 s, integrator fault 48 s), 184 minutes in all, under 190. signoff's spec
check took 6,244 s of wall time and its fault check 156 s. The model bench
took 549 s more than in section 9, 356 s of it at tt, where the noise budget
now runs at three ratios and the fit calibrates the TDC at both temperature
ends. The flow bench took 1,657 s against 1,751 s on 8,727 cells.

signoff starts the benches corner by corner (tt, ss and ff, then the
doubled-wire corners, then the mismatch benches, the logic bench and the
flow bench), so the flow bench started 78 minutes into the run and went on
alone for its last 28 minutes while the second core stood idle. The wall
time is about the setup (2 minutes), half the CPU of every bench but the flow
(76 minutes), the flow bench (28 minutes) and the fault check (3 minutes).
Meeting 105 minutes needs about 3 minutes less of that sum, and the flow
bench, which stands alone at the end, is where a minute of CPU saved is a
minute of wall time.

## 11. Commit 4514209, beside a release run

A two-core clean-clone run of `.ci/run` on commit 4514209 (`taskset -c 0,1`,
empty HOME) passed with `SIGNOFF PASS` in 118 minutes. For its first 73
minutes `signoff run --release` ran on the other six cores of the machine.
The benches' own CPU, in seconds (analysis time for the deck benches):

| Bench | tt | ss | ff | tt_w2 | ss_w2 | ff_w2 |
|---|---|---|---|---|---|---|
| dco | 412 | 371 | 551 | | 386 | 527 |
| divider | | 139 | | | 166 | |
| tdc | 94 | 95 | 114 | | | 146 |
| power | 223 | | | 219 | | |
| loop | 1,628 | 1,220 | 1,449 | | | |
| model | 1,199 | 629 | 633 | | | |
| tdc_mismatch | | | 966 | | | |
| divider_mismatch | | 477 | | | | |
| logic | 55 | | | | | |
| flow | 1,550 | | | | | |

The spec rows took 13,250 s, 221 minutes, and the faults' reruns 179 s.
The DCO, divider, TDC and power benches run the same decks on the same
circuits as in section 10, yet read 2% to 59% more CPU (the DCO bench 34% to
49%). The model bench adds the 27 cold starts and the ramps at three
ratios. The flow bench, on 8,974 cells, took 1,550 s against 1,657 s on
6,987 cells without the cell padding.

A second two-core clean-clone run of the same commit was started after the
first, with nothing else on the machine. Before this record was written it
had read the flow bench at 1,665 s, the logic bench at 52 s and the loop
bench at tt at 1,788 s, each more than beside the release run, so the
release run's load does not explain the rise: the same bench reads
different CPU on this machine from run to run. That run had not ended when
this was written. The time is not met and stays an open item, and the CPU
to take out is in the benches themselves, the flow and the loop bench first.

## 12. Commit 4d9d61d

Four changes were made to take CPU and wall time out, and three were tried
and dropped.

- The power bench averages the supply current over one reference period in
  place of two (note "Power: a deck that searched its own codes ran out of
  time"). At tt it read 1.0310 mW against 1.0309 mW, in 194 s of bench CPU
  against 247 s.
- The loop and model benches and the model's tests take the model runner
  from its make target under a file lock, so it is built once by `make`
  and rebuilt only when a source is newer. Each of the six bench runs built
  its own copy before, about 38 s of CPU each, and the model's tests a
  seventh ahead of signoff.
- The build and the checks ahead of signoff (unit tests, logic testbench
  and co-simulation check) run two at a time. signoff started 1.8 minutes
  after `.ci/run` began.
- Steps of 4 ps and 5 ps in the loop decks, and global-route adjustments
  of 0.40 and 0.55 in the flow, were tried and dropped (notes "Loop: time
  step collapse with the DCO running" and "Flow bench over its CPU budget",
  section 6).

A clean-clone run of `.ci/run` on commit 4d9d61d, held to cores 0 and 1
with an empty HOME and nothing else on the machine, took 109 minutes and
ended `SIGNOFF PASS`, with 48 of 48 spec items and both CI faults caught.
signoff's spec check took 6,280 s of wall time and its fault check 172 s.
The table gives each bench's CPU in seconds, taken as in section 6.

| Bench | tt | ss | ff | tt_w2 | ss_w2 | ff_w2 |
|---|---|---|---|---|---|---|
| dco | 353 | 283 | 416 | | 271 | 427 |
| divider | | 148 | | | 149 | |
| tdc | 108 | 116 | 151 | | | 109 |
| power | 134 | | | 140 | | |
| loop | 1,780 | 1,211 | 1,367 | | | |
| model | 1,068 | 517 | 522 | | | |
| tdc_mismatch | | | 764 | | | |
| divider_mismatch | | 365 | | | | |
| logic | 63 | | | | | |
| flow | 1,892 | | | | | |

The spec rows took 12,355 s, 206 minutes, against 221 in the run of section
11. Every figure but the flow's hold slacks and power and the power bench's
frequencies read as in that run. The benches that did not change read
both more and less CPU than there: the DCO bench 14% to 30% less, the
TDC mismatch bench 21% less, and the loop bench at tt 9% more. The flow
bench took 1,892 s against 1,550 s, because its detailed routing needed
seven passes (1,835, 152, 98, 10, 3, 3 and 0 violations) where it needed
four (1,799, 182, 70 and 0), on the logic of commit 89eeb1a, whose
synthesis gave 8,913 cells against 8,974. The flow bench at the platform's
setting outside signoff, on the same logic, left the same 1,835, 152 and 98
violations after its first three passes (section 6 of the note on the
flow's CPU), so the extra passes come with the netlist and not with the
run.

The time is still over the 105 minutes planned, and a day on which the
machine runs a fifth slower would bring it near CI's limit of 120. The CPU
left to take out is mostly in the loop bench's transistor runs (73 minutes
over three corners, of which the unstepped twins at ss and ff take about
19) and in the flow's detailed routing. Removing the twin at ff needs the
model agreement started from the transistor run's state, which the model's
preset start cannot give yet: its first fine-code move comes five cycles
after its first recorded sample, where the transistor run's comes one cycle
after the step. The drift itself would not stand in the way. At fine 47
the model drifts by 1.57 ps a cycle and the transistor twin by 1.55 ps a
cycle (the loop bench's model runner on the fit and tables of the run of
section 11, started from the stepped run's error at its step).

## 13. Commit b5ba46a

The DCO bench now reads the band ends again at -40 C at ss and ss_w2, and
each transient of its fine sweep stops at 2.26 periods of the code before it
in place of 2.47 (note "DCO band overlap under 30% at slow and cold"). Over
its five corners the bench took 798,708 Newton iterations against 807,900
with the bench of commit 805fb19, counted by ngspice's `rusage all` in runs
outside CI (ss and ss_w2 up by 11,759 and 11,412, tt, ff and ff_w2 down by
9,990, 11,163 and 11,210).

A clean-clone run of `.ci/run` on commit b5ba46a, held to cores 0 and 1
with an empty HOME and nothing else on the machine, took 132 minutes and
ended `SIGNOFF OPEN`, with 47 of 48 spec items (dco_overlap at ss, listed
as open) and both CI faults caught. signoff's spec check took 7,676 s of
wall time and its fault check 161 s. The table gives each bench's CPU in
seconds, taken as in section 6.

| Bench | tt | ss | ff | tt_w2 | ss_w2 | ff_w2 |
|---|---|---|---|---|---|---|
| dco | 368 | 361 | 447 | | 361 | 462 |
| divider | | 184 | | | 169 | |
| tdc | 141 | 111 | 123 | | | 148 |
| power | 170 | | | 166 | | |
| loop | 2,227 | 1,523 | 1,726 | | | |
| model | 1,373 | 636 | 563 | | | |
| tdc_mismatch | | | 1,039 | | | |
| divider_mismatch | | 462 | | | | |
| logic | 93 | | | | | |
| flow | 2,291 | | | | | |

The spec rows took 15,143 s, 252 minutes, against 206 in the run of
section 12. Every figure but the two overlap rows read as there, the flow's
hold slacks included. Only the DCO bench changed, yet the loop bench read
25% to 26% more CPU at tt, ss and ff, the flow 21%, the model bench 29%, 23% and
8%, the mismatch benches 36% and 27% and the TDC bench from 19% less to 36%
more, so the machine ran slower than on the day of section 12. The DCO
bench read 14% more in all for 1.1% less work. The run is over CI's stop at
120 minutes, and the CPU left to take out is still in the loop bench's
transistor runs and the flow's detailed routing (section 12).
