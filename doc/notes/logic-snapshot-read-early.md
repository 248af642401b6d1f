# Logic testbench: STATUS read before the snapshot caught the fail state

## 1. Symptom

After the decoder check in the logic testbench was changed to read the
registered TDC code port one rising edge later, the sequence case failed its
check "STATUS shows cal_fail and the fail state". STATUS bit 2 (cal_fail)
read 1, but the state field still read 4 (TDC period calibration) instead
of 9 (fail). The sequencer and the snapshot were the same in the passing
and the failing run; the testbench's timeline had moved, by one clk_fb cycle for
each of the 266 decoder words.

## 2. Cause

cal_fail reaches STATUS through a two-flop synchroniser, but the state field
comes from the read-back snapshot, which clk_fb refreshes through a request
and acknowledge pair of toggles, each crossing a synchroniser. The check
read STATUS four clk_fb cycles after the fail state was entered. Whether a
refresh had completed by then depended on the phase of the handshake against
the testbench's timeline, so the check passed by chance before.

## 3. Fix

The case now waits eight clk_fb cycles more (the testbench's settle task,
which already covers a register write's crossing) before it reads STATUS.
The check itself is unchanged. The testbench passes all 85 checks.
