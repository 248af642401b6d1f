# Settling run: digital and analog nets of one name

**Symptom.** The first settling deck ran 240 reference cycles in about a second, but the fine code never left its preset. The logic's clk_fb input went from 0 to unknown (U) on every DIV edge, and the TDC word never changed.

**Cause.** ngspice folds net names to lower case. The event-driven blocks drove digital nets named `refb` and `div`, and the bridges that record them for the waveform file drove analog nets named `REFB` and `DIV`, which are the same nets. Each then had a digital driver and a bridge output on it.

**Fix.** Every digital net of the settling deck carries a `d` prefix (`drefb`, `ddiv`, `ddco`, `dq0` to `dq63`), and only the recording bridges drive `REFB` and `DIV`. The stand-in test of the TDC uses `dq` names for the same reason.

**Run.** Settling deck of `cedrin.loop_corners` at tt from the recorded tt fit (coarse 22, fine 71, 3.578 MHz a code, 6.92 ps a tap), in a scratch folder, outside CI.
