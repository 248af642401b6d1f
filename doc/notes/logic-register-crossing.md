# Logic: register writes lost on their way to clk_fb

## 1. Symptom

The Release 1 review found that a KP write followed at once by a KI write
left the old KI in the loop with clk_fb at 4.4 ns, and that a write held for
two clk_ref cycles was lost with clk_fb at 4.7 ns. The logic testbench ran
every case with clk_fb and clk_ref at the same period, and passed.

## 2. Cause

The settings crossed on a toggle that flipped on every clk_ref edge with
`reg_we` high. Two writes in a row, or one write held for two cycles, give
two toggles 4 ns apart, and a slower clk_fb can sample before the first and
after the second, so it sees no change and loads nothing.

## 3. Fix

A write now marks the settings pending. When no transfer is in flight, the
clk_ref side copies every setting into a hold register and toggles a request
once. clk_fb loads the hold register when the request arrives and returns
the toggle as an acknowledge. The hold register changes only after the
acknowledge is back, and a write that arrives during a transfer starts
another. STATUS bit 3 reads 1 while a write is pending or crossing.

The testbench gained two instances clocked at 4.4 ns and 3.6 ns (10% either
side of clk_ref, at phases unrelated to it) and 24 trials of back-to-back KP
and KI writes, a write held two cycles, one held three cycles, and one
register written twice in a row.

## 4. Run

`make tb` (Icarus 13.0): 78 checks pass with the new crossing. A scratch
copy of the same logic with the old toggle crossing spliced back in failed
four of them: back-to-back writes (2 of 24 lost), a write held two cycles
(3 of 24 lost), two writes to one register (1 of 24 lost) and the busy bit.
Removing a synchroniser changes only the latency in a zero-delay simulation,
so no testbench case can show its absence.
