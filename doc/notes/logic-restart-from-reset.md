# Logic: sequencer started by reset searched from the preset codes

## 1. Symptom

In the first logic bench run, `cal_fail_low` (DCO doubled, N = 16) reported
3,010 model assertions of the DCO at 7.61 GHz, above the divider's 7 GHz,
and the cold starts began their band search at coarse 16 rather than 0.

## 2. Cause

The codes of the search start (coarse 0, fine 114) were set only on the edge
that entered the restart state. A logic reset with `RESET_STATE` of 1 enters
that state directly, so the search began from the reset codes. The bench
instance also kept the default reset codes (coarse 16, fine 64), which run a
doubled DCO at 7.6 GHz while reset is held.

## 3. Fix

The restart state itself sets coarse 0 and fine 114 before div_p takes the
new ratio. The bench instance, which starts in sequencer mode, has reset
codes of coarse 0 and fine 114, the codes the search starts from.

## 4. Run

`python3 -m cedrin.logic_bench` (model, typical test fit). After the fix,
`cal_fail_low` ends in cal_fail with no model assertion, and the cold starts
lock 6.92 to 7.37 us after reset.
