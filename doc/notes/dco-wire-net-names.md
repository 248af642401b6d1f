# DCO wire capacitors merged into their node names

## 1. Symptom

The first DCO bench runs of the 93-cell coarse bank at tt, ss_w2 and ff_w2 printed "no such device or model name c.xdco.cwcb2_10" and the like for every inner-net wire capacitor from cell 10 on. Those runs were stopped.

## 2. Cause

The lines of the wire section had been laid out in fixed columns. A six-character net name such as cb2_10 filled its column, so the capacitor's name ran into its first node (Cwcb2_10cb2_10), and the line no longer described a capacitor on that net.

## 3. Fix

The name column was widened so that every name is followed by a space, and the netlist was checked for capacitor lines with fewer than four fields.

## 4. Run

`signoff sim signoff/cedrin.toml dco --corner tt` on this tree, and the same at ss_w2 and ff_w2 in copies of it, schematic, stopped after the first bands.
