# Reference spur at the slow corner

Describes commit 8e2fc91; the spur comes from the unstepped twin's DIV edges 2 to 10, with half-weight ends, since 502c1fc.

## 1. Method

The reference spur is taken from the DCO's rising edges (ring tap OUT_DIV) in the locked run at ss, over the eight reference cycles from the first DIV edge after the start-up to the ninth, ahead of the reference step, so that no step response is in the window. The edge times less their least-squares line are the DCO's phase in seconds. Their Fourier component at 250 MHz, over a window of exactly eight reference periods, gives the peak phase deviation beta = 2 pi f0 A, and the spur is 20 log10(beta / 2) below the carrier. The window sets a frequency resolution of 31.25 MHz, so the 250 MHz line is its eighth bin. A line at another multiple of 31.25 MHz, such as 125 MHz, falls in its own bin.

## 2. Figures

`signoff sim signoff/cedrin.toml loop --corner ss`, schematic, every block on transistors: `ref_spur_dbc = -67.19` over 161 DCO edges from 4.28 ns to 36.29 ns. The limit is -35 dBc. Within the window the fine code moved once (70 to 71 at the fourth cycle) while the error rose from 2.8 ps to 14.6 ps, so the window holds the loop's own correction of a preset a fraction of a code off, and no step response. The spur tests in `tests/test_loop_corners.py` hold a known modulation to within 1 dB and a doubled amplitude to 6 dB more.
