# Noise: supply ripple inside the loop bandwidth

Describes commit 943ee77; the DCO was rebuilt since, and the two-core CI run of 3c135d0 reads 11.17 MHz a mV and 50.35 ps at 2.33 MHz.

**Symptom.** A supply tone of 1 mV amplitude adds 53.4 ps rms of jitter at the worst frequency, 2.8 MHz, over ten times the specification's jitter limit. The figure of about 5 ps in the Release 1 review (RV7) is the case of a 50 MHz tone, outside the loop bandwidth (5.7 ps here).

**Cause.** Two DCO runs 5 mV apart at coarse 22 and fine 71 give 11.37 MHz a mV. In open loop a tone at fm moves the edges by Kv A / (2 pi fm f0), which grows as the tone falls, while the loop's |1 - H| falls only in proportion to fm below its 7.8 MHz bandwidth. The worst tone therefore lies a little below the bandwidth. The table lists the jitter of a 1 mV tone at several frequencies.

| Tone (MHz) | 0.1 | 1 | 2.8 | 8 | 20 | 50 | 100 |
|---|---|---|---|---|---|---|---|
| Jitter (ps rms) | 4.1 | 35.5 | 53.4 | 34.7 | 15.4 | 5.7 | 2.5 |

**Fix.** None in this design. The ring needs a regulated supply, which is work beyond the specification. The sensitivity and the worst-tone figure are datasheet figures. To hold this term to 1 ps rms, the ring's supply must carry under about 19 uV of ripple near 3 MHz.

**Run.** `cedrin.noise_budget.budget` at tt, schematic, with the loop figures and run named in the note on the jitter terms above the architecture's budget; the supply runs are at 0.6975 V and 0.7025 V, read between 1.0 and 2.5 ns.
