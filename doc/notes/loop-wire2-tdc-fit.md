# Loop bench at ss_w2: TDC fitting run read a settling line

## 1. Symptom

`python3 -m cedrin.sweep wire2` ran the loop bench at ss_w2, which stopped before its settling run with "model case step failed": the model refused its fit, whose TDC offset was -316 ps. The bench's TDC fitting run had read code 19 at 118.6 ps from REFB to STOP and code 26 at 278.7 ps, a 22.9 ps tap, where the TDC bench gives about 9.6 ps at ss and a third more with twice the wire load. The codes read the same 0.3 ns and 1 ns after STOP, so the read time was not the cause.

## 2. Cause

The fitting run starts its first REF edge 0.5 ns after the supplies start from zero. At the slow corner with twice the wire load the line has not settled by then, so the first word counts part of the line's power-up transient as START, as one seed of the TDC mismatch bench did (note "TDC mismatch bench: a seed read the line's settling as START"). At ss, ff and tt with the estimated wire load the two codes give taps within 1% of the TDC bench.

## 3. Fix

The fitting run's first REF edge now comes 1.5 ns after the supplies start, and the second 3 ns after it, so both samples read a settled line at every corner and wire load. The run is 1 ns longer. The loop at ss_w2 has not been run again since the change.

## 4. Run

`python3 -m cedrin.sweep wire2` (job loop_ss_w2, `signoff sim signoff/cedrin.toml loop --corner ss_w2`), schematic, and the codes of its tdc.dat read again at 0.3, 0.5, 0.8, 0.95 and 1.0 ns after STOP.
