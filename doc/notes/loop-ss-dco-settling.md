# Loop at ss: DCO inner nets still settling in the locked run

Describes commit 8344077; the bank nets are held by the circuit since ecbf9e7, which met the row (note "DCO bank nets floated behind open switches").

## 1. Symptom

With the wire-robust DCO banks, the loop bench at ss gave a model agreement of 42.98% of the reference step against the specification's 20%, where the banks before gave 13.9%. Before the step the transistor run drifted away from its placed zero: the REF-to-DIV delay fell by 1.9 ps in the first cycle and by 2.5 ps in the eighth, with the fine code held at 54, so the DCO ran about 0.05% fast and faster still as the run went on. After the step the transistor error trailed the model's by 7 to 22 ps over the ten compared cycles. At tt (5.94%) and ff (9.35%) the agreement held.

## 2. Cause

The DCO alone at the settled codes (coarse 28, fine 54, ss, 125 C), started from the state that the benches use, ran at 4.99976 GHz over its first 8 ns, 5.00232 GHz over the next 8 ns, and then rose by 0.2 to 0.3 MHz every 8 ns to 5.00426 GHz at 72 ns, still rising. Over the same run the inner nets of every open cell moved down: the swing floor of the coarse cells under n2 went from +0.017 V to -0.061 V, and that of the open fine units by 0.04 to 0.06 V. The open switches leak at 125 C, and the nets, each carrying a few femtofarads (4.75 fF coarse cells, 0.56 fF in series with 0.8 fF for a fine unit), settle over about 100 ns. The benches start those nets with the floor of their swing at 0 V, which is the settled state only where leakage is small. The loop bench takes its settled readings 3 ns after the ring starts, inside the first 8 ns, so the settling run's fitted DCO sits about 0.05% below the running transistor DCO, and the settled fine code is off by that much. The same run at slow and cold (-40 C), where leakage is small, drifted at a steady -1.8 ps a cycle and read 30.9% (note "Crossings of the analog top: loop, DCO and TDC at slow-cold and fast-hot-low"), so the early reading is the larger part and the creep at 125 C comes on top.

## 3. Fix

Not fixed; the row model_agreement stays open at ss. Three attempts are recorded, each a `signoff sim signoff/cedrin.toml loop --corner ss` on a scratch copy of the tree, schematic, with other runs on the machine.

| Attempt | Change | step_error_pct at ss |
|---|---|---|
| 1 | none: settled readings 3 ns into the run, inner nets of open cells started with their swing floor at 0 V, eight settled cycles ahead of the step | 42.98 |
| 2 | settled readings 12 ns into the run | 36.68 |
| 3 | open cells started at their leakage-balanced swing floor (below), four settled cycles ahead of the step | 47.97, against 59.88 with four cycles and no other change |

Attempt 2 moved the reading at fine 53 from 4.9951 to 4.9954 GHz only, so the early settling is a small part. The rest is a creep through the run. A cell-level run shows its cause: an open coarse cell under an ideal node at 5 GHz, at ss and 125 C, started with its floor at 0 V, settles to a floor of -44.6 mV with a time constant of about 25 ns (-3.2 mV at 2 ns, -36.7 mV at 40 ns, -44.6 mV from 160 ns on), and an open fine unit to -37.0 mV. The open switches leak through the positive part of the swing until the negative peaks draw the charge back.

Attempt 3 starts every open cell at that floor. The bench finds it from a run of one cell of each kind under an ideal node at the loop's frequency, started at seven trial floors from 0 to -120 mV: the floor whose drift over ten periods changes sign (at ss -41.6 mV for a coarse cell and -33.7 mV for a fine unit, at tt -11.3 and -8.1 mV, at ff -1.2 and -0.4 mV, each run taking 2 to 7 s of CPU). The settled reading at fine 54 rose from 5.0022 to 5.0029 GHz. The creep became smaller but did not go: ahead of the step the transistor error fell by 2.45 to 2.78 ps a cycle, against the model's steady 2.29 ps, and after the step the transistor DCO ran 1.3 ps a cycle (0.03%) ahead of the model at fine 53. Its cause beyond the open cells is not found yet. The start at the balanced floor is kept, because it is where the cells run; the four-cycle window is not (note "CI time on two cores"). With the start at the floor, eight settled cycles and readings 3 ns into the run, the loop bench at ss read 36.73% (spur -66.14 dBc, 18 cycles checked, no count or sign error) in the two-core clean-clone run of commit 8344077, about attempt 2's 36.68%.

## 4. Run

`signoff sim signoff/cedrin.toml loop --corner ss` (schematic), and a DCO-only deck of the loop bench's DCO reading at coarse 28 and fine 54 over 80 ns at ss, with every bank inner net saved. The cell-level run was a scratch deck of one open coarse cell and one open fine unit under a 5 GHz pulse with 35 ps edges, ss models at 125 C, 400 ns.
