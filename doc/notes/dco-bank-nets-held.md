# DCO bank nets floated behind open switches

Describes commit ecbf9e7; the DCO is unchanged since, but the loop bench's start levels changed at 7b98046 and its agreement at ss reads 16.10% in the two-core CI run of 3c135d0.

## 1. Symptom

Behind every open coarse switch and every open fine switch the inner net had no path to a rail but the switch's own leakage. At ss and 125 C an open coarse cell under an ideal 5 GHz node settled from a swing floor of 0 V to -44.6 mV with a time constant near 25 ns, and the ring alone at coarse 28 and fine 54 rose from 4.99976 to 5.00426 GHz over 72 ns, still rising (note "Loop at ss: DCO inner nets still settling in the locked run"). The loop bench only moved its start states to the leakage-balanced floor, and the model agreement read 36.7% at ss.

## 2. Cause

An open switch leaves its net floating. Its DC level is set where the switch's subthreshold current over the positive part of the swing balances its conduction at the negative peaks, and that current is so small that the net takes tens of nanoseconds to get there. Any start state other than the settled one creeps, and the settled state moves with corner and temperature.

## 3. Fix

Every net of both banks is now held by the circuit.

Coarse cell. A one-fin p-device from the inner net to the cell's own ring node, gated by the cell's bit, is on while the cell is open and the node is high, so the capacitor's charge is reset every cycle. The net then follows its node instead of a leakage balance. Scratch runs of one open cell (4.75 fF, six-fin switch, 0.15 fF wire) under an ideal 5 GHz node from 0 V, 100 ns each, gave the figures below. The mean of the net was the same to 0.1 mV from 2 ns to 100 ns at ss 125 C, tt 25 C and ff -40 C.

| Hold of an open coarse cell | Open load at ss 125 C (fF) | Mean of the net, 2 ns and 98 ns (V) |
|---|---|---|
| none | 0.206 | 0.330, 0.291 |
| one-fin p-device to the node, on the bit | 0.249 | 0.363, 0.363 |
| one-fin p-device to VDD, gate low, l = 20 nm | 2.60 | cell effectively closed |
| one-fin p-device to VDD, gate low, l = 1 um | 0.66 | 0.678, 0.608 |
| one-fin slvt p-device to VDD, off | 0.217 | 0.472, 0.394 |

The p-device to the node adds 0.04 fF to an open cell and takes 0.03 fF off the band step (4.54 to 4.51 fF), and it draws 10 nA on average at ss and 125 C.

Fine unit. The same hold reverses a fine unit's step, because the unit's designed 0.8 fF inner capacitor is then driven by the node (open load 0.68 fF against 0.57 fF closed). A p-device to VDD grounds the net and removes the step (0.003 to 0.010 fF a unit left with one device, 0.033 to 0.057 fF with two in series), and an off slvt device settles in over 100 ns at tt. No single device holds the net without changing the unit, so the fine unit became a p-type varactor with its gate on the ring node and its source and drain on the code line, which has no inner net at all. Scratch runs of the varactor under an ideal node gave the step below.

| Varactor | ss 125 C (fF) | ff -40 C (fF) |
|---|---|---|
| one fin, 20 nm | 0.022 | 0.030 |
| two fins, 20 nm | 0.045 | 0.061 |
| two fins, 40 nm | 0.085 | 0.123 |

The unit is four fins at 40 nm. A fixed 11.2 fF on each node replaces the open load that the old units gave, so the bottom of the range stays under 4.0 GHz at ff.

The first varactor bank read a DNL of 0.844 LSB at ss in the DCO bench, all at the carry from fine 63 to 64. A 10 ns run at coarse 28 and fine 63 showed the cause. The 64 varactors on F6 pulled the line from 0.665 V to a mean of 0.541 V over the first DCO period and the kit INVx1 took about two periods to restore it, so the bench, which reads the second period, read 197.22 ps against 197.53 ps settled. The fine drivers were then sized with their bit, one INVx1 of drive for every eight varactors (INVx2, INVx4 and INVx8 on F4, F5 and F6), in the analog top and in every bench that drives the codes. The DNL at ss fell to 0.242 LSB.

## 4. Result

The DCO bench's figures before (commit 6975d10, from the datasheet) and after the change are given below.

| Corner | Lowest (GHz) | Highest (GHz) | Overlap (%) | Fine DNL (LSB) | Fine step at 5 GHz (MHz) | Band step (codes) | Spread (codes) |
|---|---|---|---|---|---|---|---|
| tt, before | 2.234 | 11.42 | 50.0 | 0.121 | 4.197 | 62.6 | 1.89 |
| tt, after | 2.213 | 11.01 | 56.5 | 0.172 | 4.595 | 53.2 | 4.84 |
| ss, before | 1.318 | 7.570 | 52.3 | 0.200 | 7.149 | 59.4 | 1.85 |
| ss, after | 1.334 | 7.456 | 44.5 | 0.242 | 6.310 | 66.1 | 8.31 |
| ff, before | 3.856 | 16.75 | 48.3 | 0.117 | 2.284 | 65.2 | 0.95 |
| ff, after | 3.707 | 15.80 | 71.5 | 0.165 | 3.977 | 35.1 | 2.89 |
| ss_w2, before | 1.317 | 6.605 | 48.4 | 0.160 | 6.281 | 64.8 | 0.82 |
| ss_w2, after | 1.333 | 6.656 | 45.5 | 0.211 | 6.233 | 64.2 | 6.76 |
| ff_w2, before | 3.853 | 14.74 | 44.0 | 0.130 | 2.105 | 70.8 | 1.77 |
| ff_w2, after | 3.703 | 14.26 | 72.5 | 0.142 | 4.128 | 33.7 | 2.53 |

Every DCO row stays met. The varactor's step follows the gate capacitance of the corner, so the band step in fine codes now runs from 34 codes at ff to 66 at ss, where the switched capacitors held 59 to 71. The fine range still covers at least 1.9 band steps at every corner. The band step also varies more from band to band (up to 8.3 codes at ss), because the varactor's capacitance depends on the swing and edge rate of the band. The logic stores a band step for each boundary as it measures one and corrects a stored step that is off (datasheet, section 7.6 "Coarse steps"), so neither change needs a change in the logic. The reset value of BAND_STEP (64 codes) now lies up to 30 codes from the band step at ff until the first step is measured.

The review's case was run again on the final DCO: the ring alone at ss and 125 C, coarse 28 and fine 54, 152 ns from the state that the DCO bench starts from, with a 1 ps step limit. The frequency of each 8 ns window, from a straight-line fit to its rising edges at n1, was 5.008400 GHz in the first window and 5.008592 to 5.008593 GHz in the other eighteen, a spread of 0.00001% against the 0.005% asked for. The first window lies 0.0038% low while the ring and the code lines leave their start state. The same ring before the change rose by 0.09% from 4.99976 to 5.00426 GHz over 72 ns.

With this DCO the loop bench at ss, with its analysis unchanged, read a model agreement of 6.83% of the 60 ps reference step against 36.7% before (`signoff sim signoff/cedrin.toml loop --corner ss`, schematic, 1,595 FinFETs, 1,014 s of CPU).

## 5. Runs

`signoff sim signoff/cedrin.toml dco --corner C` at tt, ss, ff, ss_w2 and ff_w2 (schematic). The cell-level runs and the DCO runs at fixed codes were scratch decks built from the DCO bench's own deck at ss, with the corner's supply, capacitor scale and temperature.
