# Logic: reset left the product in tracking

## 1. Symptom

Released from reset with nothing written, the logic tracked at coarse 16 and
fine 64 and never ran the band search, so the loop locked only when those
codes happened to lie near the target.

## 2. Cause

`RESET_STATE` defaulted to tracking, with coarse 16 and fine 64, for the
transistor loop runs that start from preset codes. Those runs had taken their
starting state from the product's reset values instead of from their own
build.

## 3. Fix

The product resets into the start-up sequence (`STATE` 1) at coarse 0 and
fine 114, the codes the band search starts from, in `cedrin_ctrl`,
`cedrin_loop` and the co-simulation wrapper. Runs that start in tracking
pass `RESET_STATE` = 6 with their codes: the corner loop bench, the
co-simulation smoke test (its own build in `build/cosim_smoke`), the main
instance of `ctrl_tb` and two of the three reset-test instances. The logic
bench builds the product's reset values unchanged and gained the case
`reset_start`, which releases reset, writes nothing and checks the order of
the sequencer states, the lock time and the final frequency.

## 4. Run

`python3 -m cedrin.logic_bench` (model, typical test fit): `reset_start`
passed its 12 checks, entering states 10, 1, 2, 3, 4, 5, 7 and 6 in turn
and locking at N = 20 in 7.09 us, with every other case unchanged.
`make tb` passed 88 checks and `make cosim-smoke` gave no failure.
