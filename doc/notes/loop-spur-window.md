# Loop: reference spur from an unsettled window

Describes commit 502c1fc on the DCO of 6975d10; the method is unchanged, and the two-core CI run of 3c135d0 reads -63.62 dBc on the held banks.

## 1. Symptom

At ss `ref_spur_dbc` came from DIV edges 0 to 8 of the locked run, the first eight cycles after the start from initial conditions, with the error moving by 22 ps across them. A single fine-code move of 7 MHz in such a window alone read -51.3 to -59.3 dBc, by where it fell, so the figure could not tell a spur from the run's own settling. The estimator also read a slow, steady creep of the period 7.2 dB high. Both figures are from the synthetic edges of the spur tests in `tests/test_loop_corners.py`.

## 2. Cause

The window was placed ahead of the reference step so that one run gave both the spur and the step. The estimator takes the 250 MHz component of the edge-time deviation over the DCO's rising edges from one DIV edge to another, a whole number of reference periods apart. It weighted the first and last edges in full, and these lie at the same phase of the offset, so the phase at the window's ends was counted twice. A deviation that is not periodic over the window (a creep, a code move) has unequal ends and leaked through that double count.

## 3. Fix

The spur is taken from the unstepped twin of the locked run (note "Loop: model agreement from stepped and unstepped twins"), which starts in lock from the settled codes and is never stepped. Its window runs from DIV edge 2 to DIV edge 10, eight whole reference periods (31.25 MHz resolution, so the 250 MHz line is bin 8), after the run's first two cycles. The estimator weights the end edges by one half, as the trapezoidal rule does.

A change of the mean period inside the window is not a line but is read with it, so the figure also holds any creep or code move left in the window. The tests in `tests/test_loop_corners.py` compare the estimator with closed forms for both, to within 0.2 and 0.5 dB. The table gives the closed forms for a window of whole offset periods, with the deviation less its least-squares line, P carrier periods to one offset period (20 at ratio 20) and beta the phase modulation index.

| Case in the window | beta |
|---|---|
| period creeping by g a period | g P^2 / pi |
| frequency stepped by s at time t_m | (2 pi / T) times the offset component of -s (t - t_m) for t after t_m, less its line |

A creep of 1e-6 a period reads -83.9 dBc. One fine-code move at ss (7 MHz, s = 1.4e-3) reads -51.9 dBc a quarter into the window and under -90 dBc at its middle, where the ramp is symmetric about the window and its line takes it.

## 4. Run

`signoff sim signoff/cedrin.toml loop --corner ss`, schematic, gives `ref_spur_dbc = -65.88` from DIV edges 2 to 10 of the unstepped run (12.25 to 44.22 ns, 161 DCO edges), against the -35 dBc limit. Over that window the twin's error fell from -2.99 to -27.31 ps with the fine code held at 54, and its fall grew from 2.66 to 3.41 ps a cycle, the transistor DCO's creep at ss. That creep is about 1.2e-6 a DCO period, which the closed form reads near -82 dBc, so the figure is a line and not the creep. The old window of the same bench on commit 6975d10 (edges 0 to 8 of the stepped run) read -66.74 dBc with the old estimator and -65.31 dBc with the new one.
