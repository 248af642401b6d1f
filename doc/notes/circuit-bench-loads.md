# Block benches loaded with stand-ins instead of the next stage

## 1. Symptom

The divider bench loaded DIV and DIV_LATE with ideal 2 fF capacitors, while a TDC select input is about 0.45 fF and DIV also drives START_CAL and a clock buffer. The DCO bench loaded OUT_DIV with a kit INVx4 (24 fins against about 30 on the real clock inputs) and OUT_CLK with a kit INVx2 (12 fins against 14). The Q nets carried one wire load in the TDC stage and another in the analog top.

## 2. Cause

The stand-ins dated from before the analog top was written, and nothing compared them with it.

## 3. Fix

Each bench now drives the devices that follow its block in the analog top. The table lists the loads.

| Bench | Net | Load |
|---|---|---|
| divider | DIV | the TDC's STOP and START_CAL select inputs, the kit BUFx2 clock buffer, one leg of the calibration STOP select |
| divider | DIV_LATE | the other leg, a copy of each load on DIV and a copy of the DIV_LATE flop's input switch, as the analog top has them |
| DCO | OUT_DIV | the divider's first 2/3 cell (size 2) and both retiming flops, data held low |
| DCO | OUT_CLK | the output driver into its 100 fF load |
| TDC | Q0 to Q63 | a kit INVx1 and one wire load, placed in the bench because the Q nets belong to the level above the TDC |

The divider bench copies the select devices from the analog top's netlist and holds them as in tracking (CAL and LLATE low). The wire load inside the TDC stage on Q was removed, and the analog top keeps its own. The TDC bench circuit is unchanged by the move, and at tt it read a tap of 7.0882 ps before and 7.0888 ps after, an offset of -16.690 and -16.668 ps, the same five codes, and one undecided bit before against none after.

The table gives the divider bench's figures at ss before and after the change. The retiming flops drive less than the 2 fF capacitors did, so the divider power fell by 1.8%.

| Figure | 2 fF stand-ins | Next stage |
|---|---|---|
| wrong_ratios | 0 | 0 |
| ratios_tested | 9 | 9 |
| short_low_ratios | 0 | 0 |
| late_errors | 0 | 0 |
| retime_margin_ps | 78.551 | 78.550 |
| power_uw | 17.851 | 17.525 |

The 1 Gohm rshunt of the divider bench stays, for the reason that the note "Divider bench operating point at slow and cold" gives. With the new loads the operating point again failed at ss and -40 C without it and solved with it, and at ss and 125 C it solved without it.

## 4. Run

`signoff sim signoff/cedrin.toml divider --corner ss` and `signoff sim signoff/cedrin.toml tdc --corner tt` before and after the change, on the schematic. The new divider bench took 285 s of CPU at ss and 222 s at ss_w2. Operating points of the new divider bench on SS models at 0.665 V, at -40 C and 125 C, with and without rshunt. The DCO bench's figures are in the note "DCO bench CPU at five corners".
