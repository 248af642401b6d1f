# ============================================================================
# test_loopgain.py  Sampled-loop bandwidth and peaking against known answers
# ============================================================================

import numpy as np
import pytest

from cedrin import loopgain

MHZ = 1e6


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("latency, expected_mhz", [(0, 11.2), (1, 15.1), (2, 19.55)])
def test_bandwidth_alpha_0p2(latency, expected_mhz):
    measured = loopgain.bandwidth(0.2, 1 / 20, latency) / MHZ
    assert measured == pytest.approx(expected_mhz, abs=0.05)


def test_design_point_alpha_0p125():
    assert loopgain.bandwidth(0.125, 1 / 32, 1) / MHZ == pytest.approx(7.8, abs=0.05)
    assert loopgain.peaking(0.125, 1 / 32, 1) == pytest.approx(1.43, abs=0.05)


def test_peaking_grows_with_latency():
    peaks = [loopgain.peaking(0.2, 1 / 20, latency) for latency in (0, 1, 2)]
    assert peaks == sorted(peaks)
    assert peaks[0] == pytest.approx(1.30, abs=0.05)
    assert peaks[2] == pytest.approx(2.22, abs=0.05)


def test_proportional_loop_has_no_peaking():
    assert loopgain.peaking(0.125, 0, 1) == 0.0


def test_bandwidth_scales_with_reference():
    ratio = loopgain.bandwidth(0.125, 1 / 32, 1, fref_hz=125e6) / loopgain.bandwidth(0.125, 1 / 32, 1)
    assert ratio == pytest.approx(0.5, rel=1e-6)


def test_closed_loop_is_one_at_dc_and_three_db_down_at_bandwidth():
    edge = loopgain.bandwidth(0.125, 1 / 32, 1)
    response = loopgain.closed_loop(np.array([0.0, edge]), 0.125, 1 / 32, 1)
    assert abs(response[0]) == pytest.approx(1.0)
    assert 20 * np.log10(abs(response[1])) == pytest.approx(-3.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def test_stability():
    assert loopgain.is_stable(0.125, 1 / 32, 1)
    assert not loopgain.is_stable(1.5, 1 / 20, 1)
    # proportional only, no latency: pole at 1 - alpha
    assert loopgain.is_stable(1.9, 0, 0)
    assert not loopgain.is_stable(2.1, 0, 0)


def test_unstable_loop_is_refused():
    with pytest.raises(ValueError, match="unstable"):
        loopgain.bandwidth(1.5, 1 / 20, 1)
    with pytest.raises(ValueError, match="unstable"):
        loopgain.peaking(1.5, 1 / 20, 1)


# ----------------------------------------------------------------------------
# Gain from block figures
# ----------------------------------------------------------------------------

def test_alpha_from_block_figures():
    # Kp 1/4, 4 MHz fine step at 5 GHz, 6 ps tap, 250 MHz reference
    assert loopgain.alpha(0.25, 4e6, 5e9, 6e-12, 250e6) == pytest.approx(2 / 15)
    assert loopgain.alpha(0.25, 4e6, 5e9, 6e-12) == pytest.approx(2 / 15)


def test_kp_for_alpha_inverts_alpha():
    kp = loopgain.kp_for_alpha(0.125, 4e6, 5e9, 6e-12, 250e6)
    assert kp == pytest.approx(0.234375)
    assert loopgain.alpha(kp, 4e6, 5e9, 6e-12, 250e6) == pytest.approx(0.125)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("alpha", [0, -0.2, np.nan, np.inf, None, "0.2"])
def test_bad_alpha(alpha):
    with pytest.raises(ValueError, match="alpha"):
        loopgain.bandwidth(alpha, 1 / 20, 1)


@pytest.mark.parametrize("latency", [-1, 1.5, None, True])
def test_bad_latency(latency):
    with pytest.raises(ValueError, match="latency"):
        loopgain.peaking(0.2, 1 / 20, latency)


@pytest.mark.parametrize("ratio", [-0.05, np.nan, None, "1/20"])
def test_bad_ratio(ratio):
    with pytest.raises(ValueError, match="Ki/Kp"):
        loopgain.bandwidth(0.2, ratio, 1)


@pytest.mark.parametrize("arguments", [
    (0, 4e6, 5e9, 6e-12), (0.25, -4e6, 5e9, 6e-12), (0.25, 4e6, 0, 6e-12), (0.25, 4e6, 5e9, np.nan),
])
def test_bad_block_figures(arguments):
    with pytest.raises(ValueError, match="must be finite and above 0"):
        loopgain.alpha(*arguments)


@pytest.mark.parametrize("arguments", [
    (0, 4e6, 5e9, 6e-12), (0.125, 4e6, 5e9, 0), (0.125, 4e6, -5e9, 6e-12),
])
def test_bad_kp_request(arguments):
    with pytest.raises(ValueError, match="must be finite and above 0"):
        loopgain.kp_for_alpha(*arguments)


def test_bad_reference():
    with pytest.raises(ValueError, match="fref_hz"):
        loopgain.bandwidth(0.2, 1 / 20, 1, fref_hz=0)
