# Power: a deck that searched its own codes ran out of time

Describes commit 23b1b35; on the held DCO banks the bench finds coarse 25 fine 37 and reads 1.031 mW (two-core CI run of 3c135d0).

**Symptom.** The power deck, which searched the band and fine code for 6.0 GHz in its own control script before measuring, had not finished after the bench's 15 minutes at tt.

**Cause.** A deck holds one circuit, so every search run simulated the whole analog top, TDC included, for 2.6 ns. Five band runs and two fine runs took about 12 minutes under load before the power run began.

**Fix.** The power bench is a command that shares the loop bench's DCO search, which runs the DCO with its code drivers, divider and output driver alone, and then runs the analog top once for 10.5 ns at the codes found (coarse 25, fine 78 at tt, 6.0025 GHz). It read the supply current over two reference periods after 2.5 ns (one period since, see below).

**Run.** `signoff sim signoff/cedrin.toml power --corner tt`: 1.034 mW.

**Window.** The supply current is now averaged over one reference period after the 2.5 ns settling time, where it was two. One period holds a whole cycle of everything the reference and DIV clock, and at ratio 24 DIV's period differs from it by the DCO's 0.5% tolerance alone, so the second period adds CPU and no information. Both forms were run on commit 89eeb1a side by side (`signoff sim signoff/cedrin.toml power --corner tt`, schematic): one period read 1.0310 mW at 5.9970 GHz in 97 s of analysis time (194 s of bench CPU), and two periods 1.0309 mW at 5.9975 GHz in 156 s (247 s).
