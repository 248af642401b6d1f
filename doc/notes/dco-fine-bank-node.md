# DCO band step drifted across bands with the fine bank on n3 alone

Describes commit 5d44048; the series-capacitor fine unit became a varactor, with a fixed 11.2 fF a node, at ecbf9e7.

## 1. Symptom

With the coarse bank as 93 unit cells and the fine bank of wire-robust units (0.47 fF in series with an inner net carrying 0.38 fF) on n3 alone, the band step in fine codes grew with the band. At ss_w2 it went from 74.5 codes at band 15 to 96 at band 30, where ss holds 5.0 GHz, against the 79 that a fine range of 1.6 band steps allows. f_max fell to 9.04 GHz at tt and 5.22 GHz at ss_w2, because the robust units' open load (about 0.27 fF each) came on top of the fixed capacitors.

## 2. Cause

The fine bank sees the sensitivity of one node and the coarse bank the mean of the three (see the note "DCO coarse cells shared out over the ring nodes gave uneven carries"). At the top bands, where the fixed loads dominate, n3 was about a fifth less sensitive than the mean, so a fine code moved the frequency less there.

## 3. Fix

The table lists the tries, each at tt, ss_w2 and ff_w2. Splitting the fine units between n1 and n3 followed the mean only when n2 carried a fixed capacitor of about the fine bank's open load, which cost f_max. Taking the units in turn from all three nodes, with no fixed capacitor, gave flat band steps and kept f_max. The unit grew to 0.56 fF with 0.8 fF on its inner net and a two-fin switch, for a step near 4 MHz at 5 GHz.

| Try | Fine units on | Load capacitors (fF on n1, n2, n3) | Band step, codes (tt; ss_w2; ff_w2) | f_max tt, ss_w2 (GHz) | f_min ff_w2 (GHz) |
|---|---|---|---|---|---|
| 1 | n3 | 19.5, 19.5, 2.5 | 64.6 to 73.1; 74.5 to 96.0; no reading | 9.04, 5.22 | 3.79 |
| 2 | n1, n3 | 2, 19, 0 | 45 to 47; 48 to 51; 55 | 10.38, 5.94 | 3.87 |
| 3 | n1, n3 | 0, 9, 0 | 77 to 79; 82 to 88; 85 | 10.89, 6.32 | 3.94 |
| 4 | n1, n3 | 0, 0, 0 | 68 to 73; 73 to 89; 75 to 77 | 11.83, 6.87 | 3.87 |
| 5 | n1, n2, n3 | 0, 0, 0 | 62 to 64; 65 to 67; 69 to 71 | 11.42, 6.61 | 3.85 |

Tries 1 and 2 used 0.47 fF and 0.53 fF units, try 3 a 0.505 fF unit with 0.8 fF on its inner net, and tries 4 and 5 the final unit. The coarse cell was 4.52 fF in tries 1 and 2, 4.6 fF in try 3 and 4.75 fF in tries 4 and 5. At ff_w2 try 1 gave no reading because its transients were too short for the scratch deck's guessed frequencies.

The DCO bench then gave the figures below for the final banks (schematic). CPU is the bench's analysis time, against 345, 300, 398, 320 and 436 s for the previous banks at tt, ss, ff, ss_w2 and ff_w2.

| Corner | f_min (GHz) | f_max (GHz) | Overlap (%) | Band step, 5 GHz band (codes) | Step spread (codes) | Fine DNL (LSB) | Fine step (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.234 | 11.42 | 50.0 | 62.6 | 1.89 | 0.121 | 4.197 | 424 |
| ss | 1.318 | 7.570 | 52.3 | 59.4 | 1.85 | 0.200 | 7.149 | 349 |
| ff | 3.856 | 16.75 | 48.3 | 65.2 | 0.95 | 0.117 | 2.284 | 474 |
| tt_w2 | 2.232 | 9.983 | 46.1 | 67.8 | 1.07 | 0.118 | 3.827 | 394 |
| ss_w2 | 1.317 | 6.605 | 48.4 | 64.8 | 0.82 | 0.160 | 6.281 | 354 |
| ff_w2 | 3.853 | 14.74 | 44.0 | 70.8 | 1.77 | 0.130 | 2.105 | 463 |

## 4. Run

Scratch decks of the DCO bench circuit (the bench's kit code drivers and next stages, its start state with the inner nets under n2 set to their settled levels, one transient a code, the period between the second and third rising edges of n1), schematic, at tt, ss_w2 and ff_w2, with codes (0, 0), (31, 127) and the ends of bands 7, 8, 15, 16 and 21 to 24 (tt), 15, 16, 23, 24 and 27 to 30 (ss_w2), and 7 to 11, 15 and 16 (ff_w2). Then `signoff sim signoff/cedrin.toml dco --corner C` for the final banks at tt on this tree and at ss, ff, tt_w2, ss_w2 and ff_w2 in copies of it, schematic.
