# Loop at ss: DCO inner nets still settling in the locked run

## 1. Symptom

With the wire-robust DCO banks, the loop bench at ss gave a model agreement of 42.98% of the reference step against the specification's 20%, where the banks before gave 13.9%. Before the step the transistor run drifted away from its placed zero: the REF-to-DIV delay fell by 1.9 ps in the first cycle and by 2.5 ps in the eighth, with the fine code held at 54, so the DCO ran about 0.05% fast and faster still as the run went on. After the step the transistor error trailed the model's by 7 to 22 ps over the ten compared cycles. At tt (5.94%) and ff (9.35%) the agreement held.

## 2. Cause

The DCO alone at the settled codes (coarse 28, fine 54, ss, 125 C), started from the state that the benches use, ran at 4.99976 GHz over its first 8 ns, 5.00232 GHz over the next 8 ns, and then rose by 0.2 to 0.3 MHz every 8 ns to 5.00426 GHz at 72 ns, still rising. Over the same run the inner nets of every open cell moved down: the swing floor of the coarse cells under n2 went from +0.017 V to -0.061 V, and that of the open fine units by 0.04 to 0.06 V. The open switches leak at 125 C, and the nets, each carrying a few femtofarads (4.75 fF coarse cells, 0.56 fF in series with 0.8 fF for a fine unit), settle over about 100 ns. The benches start those nets with the floor of their swing at 0 V, which is the settled state only where leakage is small. The loop bench takes its settled readings 3 ns after the ring starts, inside the first 8 ns, so the settling run's fitted DCO sits about 0.05% below the running transistor DCO, and the settled fine code is off by that much. The same run at slow and cold (-40 C), where leakage is small, drifted at a steady -1.8 ps a cycle and read 30.9% (note "Crossings of the analog top: loop, DCO and TDC at slow-cold and fast-hot-low"), so the early reading is the larger part and the creep at 125 C comes on top.

## 3. Fix

Not fixed in this release; the row model_agreement stays open at ss with this figure (attempt 1). Two fixes are open: take the loop bench's settled readings after the inner nets have settled (about 10 ns at ss), or start the transistor run from inner-net levels taken from a long DCO-only run at the settled codes. Either changes the start state or the fit of every run.

## 4. Run

`signoff sim signoff/cedrin.toml loop --corner ss` (schematic), and a DCO-only deck of the loop bench's DCO reading at coarse 28 and fine 54 over 80 ns at ss, with every bank inner net saved.
