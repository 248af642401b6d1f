# TDC mismatch bench: a seed read the line's settling as START

## 1. Symptom

With START 0.3 ns into the whole-TDC run, seed 2 at ff gave a mean tap of 0.46 ps. The crossings of taps 61 to 63 were read at 375 to 386 ps, before START had reached them, so the coarse sweep stepped by 0.4 ps and stage 2's set point fell outside it, which stopped the bench. Seed 1 had read a tap of 5.43 ps.

## 2. Cause

The run starts from zero with the supply ramped over 100 ps. The line then settles to its idle state stage by stage, and that wave takes about 0.35 ns to reach the far taps, where it crosses mid-supply after the START edge.

## 3. Fix

START rises 0.8 ns into the run, after the line has settled, and the bench stops when the tap crossings do not follow the line in order.

## 4. Run

`signoff sim signoff/cedrin.toml tdc_mismatch --corner ff` (schematic), seeds 1 and 2, and the tap crossings of both seeds' whole-TDC runs read again from their waveforms.
