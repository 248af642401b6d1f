# TDC testbench stopped at ff_w2 once the samplers regenerate

## 1. Symptom

With the regenerating samplers and the STOP wire, the TDC testbench at ff_w2 stopped at 2.39 ns with "Timestep too small", reported at the inner output node of the kit inverter that holds CAL low (xcal.n_m0_d). The same testbench ran clean at tt and ff.

## 2. Cause

The testbench let the step grow to 50 ps between edges. At the charge tolerance of 1e-17 C the kit cells' inner nodes ring numerically after long steps, as the note "DCO bench runs stopped by "timestep too small" at the fast corner" describes, and the added nodes moved the step sequence onto a failing one.

## 3. Fix

The step limit is 20 ps. The run at ff_w2 then completed with 3,864 accepted time points, against 3,433 with the former samplers and a 50 ps limit, and the same codes.

## 4. Run

`signoff sim signoff/cedrin.toml tdc --corner ff_w2` on the schematic, with the 50 ps and the 20 ps limit, in a copy of the tree.

## 5. Slow and cold crossing

At the slow and cold crossing (ss models, 0.665 V, -40 C) the run at the 20 ps limit stopped at 17.97 ns with "Timestep too small" on the START input behind its 100 ohm source (start_in). At a 10 ps limit it completed, with a span of 521.9 ps, no code error and no undecided bit, in 177 s of analysis against 151 s for the 20 ps run at ss and 125 C. The testbench keeps the 10 ps limit at every corner.

Runs: `python3 -m cedrin.sweep crossings --only tdc` (the 20 ps run, recorded in `doc/sweeps/crossings_tdc_step20p.csv`) and `signoff sim signoff/cedrin.toml tdc --corner ss --at temp=-40` in a copy of the tree with the 10 ps limit, both on the schematic.
