# Logic: band-pair window missed its end at the count's wrap

Describes commit 98f2cb4, fixed in 755064e.

## 1. Symptom

The model bench's 27 cold starts, run with the model binary on the bench's
own fits, ended in cal_fail four times (ff at N = 23 and -40 C and at N = 21
and 25 C, tt at N = 19 and -40 C, ss at N = 19 and 125 C), each at the end
of the band search. A fifth (ss, N = 18, 125 C) locked, then lost lock at
its first coarse step with an estimated band step of 31 codes against about
73 and relocked at 35.3 us. The logic bench passed every case.

## 2. Cause

The band pair's windows ran 1,023 reference cycles, and a window ends when
the elapsed reference count, 10 bits wide and read in clk_fb through a
synchroniser, reaches its length. In the neighbour band below the found one
DIV runs slower than the reference, so the count read on clk_fb can move by
two at once, from 1,022 to 0, and the window then ran a second 1,024 cycles.
The count difference came out negative (cal_fail) or far too small (the
short estimate). The logic bench's test fit puts DIV close enough to the
reference that the count never skipped there.

## 3. Fix

The band pair's windows run 1,020 cycles, three short of the wrap. The
estimate keeps W = 1,024 in its shift, a 0.4% error.

## 4. Run

The model binary of 755064e, cold starts at every ratio 16 to 24 at -40,
25 and 125 C on the tt, ss and ff fits, each held for 50 us: no cal_fail, no
loss of lock, worst lock 15.95 us at tt, 17.42 us at ss and 16.42 us at ff.
