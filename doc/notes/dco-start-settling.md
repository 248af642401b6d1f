# DCO band ends read before the ring had settled

Describes commit 18eca26; open bank cells are held to their node since ecbf9e7, so no inner net is left to settle.

## 1. Symptom

The DCO bench read each period between the second and third rising edges of ring node n1 after the operating point. At the band ends the period was still growing there. At tt, coarse 31 and fine 127, the second period was 99.725 ps, the tenth 99.994 ps and the fiftieth 100.127 ps, still rising by about 1 fs a cycle. The bench therefore read f_max and the band ends up to 0.4% high.

## 2. Cause

The operating point started the ring with n1 at 0 V, so n2 started high and n3 low. An open switch leaves its inner net floating behind its capacitor, and at the operating point every inner net sits near 0 V. Under n2, which started high, the inner nets swung down to -0.33 V on the first falling edge. The open switches then conducted on every low swing, which added capacitance, and the nets pumped back up only slowly (still at -0.16 V after 3.8 ns). Under n1 and n3, which started low, the inner nets swung between 0 and the top of their swing from the first cycle, which is their settled state.

## 3. Fix

Every transient now starts with each node at 0 V (uic) and the supply up, so that no inner net starts below its settled swing. No operating point is solved. The period is read from the first rising edge of n1 after 160 ps to the next, when the start-up has died out. The table lists the periods of scratch runs at tt, schematic, from the old start and from the new one.

| Codes (coarse, fine) | Old start, 2nd period (ps) | Old start, 50th period (ps) | New start, period after 160 ps (ps) | New start, last period before 3 ns (ps) |
|---|---|---|---|---|
| 31, 127 | 99.725 | 100.127 | 100.149 | 100.148 |
| 22, 71 | | | 199.929 | 199.930 |
| 0, 0 | | | 454.037 | 454.044 |

The first two columns come from the bench's old loads, the last two from the next stages that the bench now drives (at 31, 127 these move the settled period by 2 fs). Both starts settle to the same period, within the creep left in the old start after 6 ns.

## 4. Run

Scratch decks of the DCO bench circuit at tt with a 2 ps step limit, reltol=1e-4 and chgtol=1e-16: the old start for 6 ns with the inner nets saved, and the new start for 3 ns at each code in the table, each period read at mid-supply on n1.
