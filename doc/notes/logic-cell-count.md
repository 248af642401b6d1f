# Logic: cell count at synthesis

## 1. Design

The logic was reduced in two series of steps, each step checked with `make
tb`, `make rtl-lint` and `python3 -m cedrin.logic_bench` before the next.
The changes of the first series, which carry most of the saving, are these:

- The band-step table holds five entries, one for each kind of coarse
  boundary. Boundary b to b + 1 toggles the trailing ones of b and the bit
  above, so in the binary bank its step depends only on their number (0 to
  4). A measured step replaces the entry of its kind.
- The integrator has 13 fraction bits (Q7.13) and the signed datapath 24
  bits. Kp at 2^-8 and Ki = Kp/32 at 2^-13 stay exact for the calibrated
  gains.
- Each product takes the code in base-4 digits (bits 1:0, 3:2 and 6:4), so 3X
  is the only multiple that needs a sum.
- The preset gains are formed one bit of the ratio's scale a cycle and held
  in registers. A round restarts whenever the ratio or a preset gain changes,
  so the loop has the new gains ten cycles after the last change.
- A coarse step in lock is decided from the samples before the current one,
  so the PI update has one integrator base.
- The coarse-step correction uses the previous sample's proportional sum,
  kept in a register, and runs through the proportional adder in the cycle
  that corrects, instead of a 25 x 7 product and an adder of its own.
- The control is the clamped integrator plus the proportional sum, which
  drops the (Ki + Kp) product and its multiples.
- Registers that the sequencer writes before it reads them take no reset.

The second series works on the storage and the adders that remain:

- The preset products are formed by shift and add with the multiplier low
  bit first. Each cycle shifts one product bit out, and only the bits that
  survive the rounding shift are stored, so the adders are 11 and 17 bits
  wide instead of 19 and 25. The rounding half enters as a carry in the
  cycle of its bit, and the scale bit is read from the ratio taken.
- A write of RATIO, KP or KI crosses to clk_fb as a fourth command toggle
  and starts a new round of the preset gains. The copies of KP and KI that
  the round kept to see a change are gone.
- The coarse step enters the PI base on the integrator's bits above 2^-4
  codes only (a 13-bit sum), since a band step has no bits below.
- The band-step refinement takes one difference, and the step down's
  rounding carry comes from the dropped bits. The Kp division takes the fit
  from the borrow of its subtraction and shifts ten quotient bits in.
- The band-step table is written only by a measured step and read once the
  trial is done. Before that every boundary takes BAND_STEP as it stood a
  cycle before, which is what the table held. The table, its per-kind
  measured flags and the follow path from BAND_STEP lose their reset and
  their multiplexers.
- The settings hold register and the clk_fb read-back copy take no reset.
  The read-back request leaves reset raised, so the clk_ref copy keeps its
  reset values until the first copy made after reset has come back.
- The top digit of the code (bits 6:4) is taken less 2. This brings the
  -32 X of e = code - 32 into each product, so the two prepared
  subtractions go. A negative top multiple is inverted, and the 1 that
  completes the negation goes in bit 0 of the middle digit's term.
- Sums with most of a cycle to settle are written as ripple-carry chains
  (`ripple_sum` in the package): the three-times gain multiples, the preset
  round, the step into the base, the correcting operand, the refinement,
  the lock run and the division. Yosys maps `+` to a lookahead carry tree
  of about twice the cells, and the two three-times multiples alone saved
  178 cells. The late sums after the TDC word keep the prefix adder.
- Each level of the ones count lists its sums ahead of its carries, so the
  next level's counters take operands of one weight.
- The late sums use a Brent-Kung carry tree in place of the Kogge-Stone
  tree. It has about half the merges and twice the depth.
- The digit multiples, the integrator clamp, the band-step table read and
  the register read port are written as AND-OR terms with one-hot selects.

## 2. Results

The counts below are the `cells` line of `synth_stat.txt` after
`CEDRIN_FLOW_WORK=$PWD/build/flow flow/run.sh synth`, run in the project root
with the stock flow and `flow/config.mk` unchanged. The tie cells and the
timing figures come from `flow/run.sh floorplan` on the same build
(`2_1_floorplan.log` and `2_floorplan_final.rpt`, wire-load estimates before
placement).

| Logic | Cells | Tie-high cells | clk_fb period_min (ps) |
|---|---|---|---|
| Before (efcdffe) | 15,497 | 1,126 | 4,807 |
| Five-entry table, Q7.13, one base, step correction from the previous proportional sum, no reset on data registers | 10,638 | not run | not run |
| Base-4 code digits | 10,077 | not run | not run |
| Serial preset gains (3bf6266) | 9,586 | not run | not run |
| Frequency-step moves as shifts | 9,546 | 653 | 3,723 |
| Control as clamped integrator plus proportional sum (5ac9ae5) | 8,727 | 653 | 4,055 |
| Start of the second series (c59515d) | 8,634 | not run | not run |
| Preset gains by shift and add, gain writes as a crossing command (f1f251d) | 8,360 | not run | not run |
| Narrow step into the base, one-difference refinement, division on the borrow (adbd994) | 8,201 | not run | not run |
| Table written by measured steps only, no reset on the hold register and the clk_fb read-back copy (1a852a5) | 8,005 | not run | not run |
| Top code digit less 2, ones count by weight (7300b41) | 7,485 | not run | not run |
| Scale bit by index, ten quotient bits (5529e71) | 7,475 | not run | not run |
| Ripple-carry sums where a cycle allows (3b3bd02) | 7,293 | not run | not run |
| One table read, trial against BAND_STEP (a984210) | 7,282 | 460 | 3,165 |
| Brent-Kung late sums, AND-OR selections (428c474) | 6,987 | 460 | 3,308 |

Before placement the worst endpoint of 5ac9ae5 is the reset recovery of the
sample-valid flop (-2,233 ps before, -381 ps after). Before, 176 endpoints
failed setup at this stage, and after, only that one. In a984210 and
428c474 the worst endpoint is the release of reset into the sample latch
(-236 ps in both), the only failing endpoint with the latch's borrow. These
figures are wire-load estimates that placement and repair replace. The
routed flow bench figures of 5ac9ae5 are in the note "Flow bench over its
CPU budget", section 4, and those of 428c474 in section 3 below.

The 8,005 cells of 1a852a5 were counted on a commit whose testbench did not
compile in Icarus (note "Logic: band-step table block read names declared
after it"). The logic bench and the lint passed there, and the next commit
counts the fixed logic.

ABC's mapping moves the count by up to about 80 cells for changes that
should make little difference. The ref count's synchroniser without reset
read 25 cells more, and the fine clamp and the division's selection written
as AND-OR terms read 76 more, so neither was kept. The Sklansky form of the
carry tree, tried at c59515d, saved 37 cells. The Brent-Kung form saved 159
at a984210.

The Brent-Kung tree is deeper, so its timing was looked at before it was
kept. The flow bench was started on a984210 (Kogge-Stone) and stopped in
detailed routing once 428c474 replaced it. An OpenSTA run on its
global-route database, with global-route parasitics and the slow Liberty
corner, gave 796 ps of setup slack on the worst path from the sample latch
(to the lock run), with the latch borrowing 677 ps of its 1,170 ps. The
Brent-Kung tree adds four carry levels to each of the two late sums in
series, estimated at about 200 ps at that corner. The same run on the
global-route database of 428c474 gave 676 ps on the same path.

At 9,546 cells, a plain `+` in place of the Kogge-Stone tree gave 9,650, so
the prefix adder was kept.

The logic of 428c474 synthesises to 6,987 cells, under the 7,000 of the
review of Releases 2 and 3 (RV21) by 13. The margin is inside the spread
that ABC's mapping gives small changes, so a later change of the logic
should be counted again before it is committed. The storage is 459 flops
with reset, 395 without and 64 latches. The register crossing and the
read-back snapshot keep their two copies each, because the register port
is read without a strobe and written at any time.

## 3. Routed run

The flow bench (`OMP_NUM_THREADS=1 taskset -c 7 python3 -m
cedrin.flow_bench`, outside signoff, one thread) ran once on the logic of
428c474. Its six flow rows are met: no violations after detailed routing,
worst setup slack 0.000 ns at the slow and the fast corner (the borrowing
latch's own path), worst hold slack 0.040 ns slow and 0.018 ns fast, and a
5% derate. Power at the typical corner is 0.786 mW against 0.864 mW at
5ac9ae5.

The run took 1,995 s of CPU, more than the 1,666 s at 8,727 cells and over
the 25 minutes of RV21. The table gives the CPU of each stage, user and
system time from the flow's logs.

| Stage | CPU (s) |
|---|---|
| synthesis | 24 |
| floorplan, tap cells and power grid | 25 |
| placement | 68 |
| clock tree | 44 |
| global route | 224 |
| detailed route | 1,523 |
| fill, merge and final report | 54 |

Detailed routing took five passes, with 1,475, 143, 131, 1 and 0
violations after each. Fewer cells did not bring the routing time down. A
likely reason is that the core area shrinks with the cell count at the
fixed 45% utilization, so the routing density stays about the same, but
this was not checked. The earlier run's CPU by stage was not recorded, so
its passes cannot be compared.


In the two-core CI run of commit d94b744, with nothing else on the machine,
the flow bench took 1,657 s on the same logic and printed the same rows.
Its first pass of detailed routing took 411 s of CPU against 434 s on the
8,727-cell logic in the CI run of commit 3c135d0, with 1,475 violations
after it against 1,684.
