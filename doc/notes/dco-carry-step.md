# DCO coarse carries widened by inner-net wire load

Describes commit 268976f; binary bit capacitors gave way to identical unit cells at 5d44048.

## 1. Symptom

In the DCO bench at tt, the coarse band steps grew with the number of bits that toggle at a carry. In 1/f, a step that clears bit 0 alone was 0.01064 ns, and the step from port code 8 to 7 (four bits toggle) was 0.01177 ns, 10.6% or about 5 fine codes larger. The carry from bit 4 to bits 0 to 3 would have been about 8 codes larger, close to the 10-code limit on band-step uniformity.

## 2. Cause

Each coarse bit is one capacitor of 2^k units behind a switch scaled by 2^k, so its switch parasitics scale with the bit. The 0.15 fF wire load on the inner net does not scale. An open switch leaves the bit capacitor in series with that wire load, so every bit switches one wire load less than its binary share, and a carry that toggles n bits is wider than a plain step by about n wire loads.

## 3. Fix

Every bit capacitor holds 0.15 fF more than its binary share (4.67, 9.19, 18.23, 36.31 and 72.47 fF for a 4.52 fF unit). Because the extra scales with cscale and the wire does not, the residual is 15% of one wire load per toggled bit at the slow and fast corners, under one fine code.

## 4. Run

DCO bench at tt from the schematic, before and after the change (4.43 fF unit). After it, the band steps near 5 GHz lay between 0.01074 and 0.01090 ns, and band_step_spread_codes fell to 3.1 codes. With the final sizes the spread is 2.0 codes at tt, 1.2 at ss and 3.6 at ff (signoff sim, dco bench, schematic).
