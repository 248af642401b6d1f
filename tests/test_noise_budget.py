# ============================================================================
# test_noise_budget.py  Jitter budget arithmetic against known answers
# ============================================================================

import math
import re

import numpy as np
import pytest

from cedrin import loopgain, noise_budget as nb

FREF = 250e6
F0   = 5.0e9
LOOP = {"alpha": 0.125, "ki_over_kp": 1 / 32, "latency_cycles": 1, "tdc_tap_s": 6.92e-12,
        "fine_step_hz": 3.6e6, "f0_hz": F0, "ratio": 20, "fref_hz": FREF}


def first_order(alpha):
    """Proportional loop with no latency: H = alpha / (z - 1 + alpha)."""
    return nb.loop_figures(dict(LOOP, alpha=alpha, ki_over_kp=0, latency_cycles=0))


# ----------------------------------------------------------------------------
# Integration and units
# ----------------------------------------------------------------------------

def test_white_floor_integrates_to_its_area():
    freq = nb.offsets()
    floor = 1e-34
    expected = math.sqrt(floor * (nb.BAND_HZ[1] - nb.BAND_HZ[0]))
    assert nb.jitter_rms(freq, np.full(freq.size, floor)) == pytest.approx(expected, rel=1e-9, abs=0)


def test_integral_counts_only_the_band():
    freq = np.geomspace(1e3, 1e9, 4001)
    psd = np.where(freq < 1e6, 4e-34, 1e-34)
    expected = math.sqrt(4e-34 * (1e6 - 1e4) + 1e-34 * (1e8 - 1e6))
    assert nb.jitter_rms(freq, psd) == pytest.approx(expected, rel=2e-3, abs=0)


def test_reference_floor_round_trip():
    freq = nb.offsets()
    timing = nb.reference_psd(freq, -150.0, FREF)
    assert nb.phase_noise_dbc(timing, FREF) == pytest.approx(np.full(freq.size, -150.0), abs=0)
    # the same timing noise on a 20x carrier reads 26 dB higher
    assert nb.phase_noise_dbc(timing, F0)[0] == pytest.approx(-150.0 + 20 * math.log10(20), abs=0)


def test_fine_bank_matches_quantisation_formula():
    # a step held for each reference cycle: L(f) = (1/12) (step / f)^2 (1 / fref) sinc^2(f / fref)
    freq = np.array([1e5, 1e6, 3e7])
    step = 4e6
    expected = 10 * np.log10(step ** 2 / 12 / freq ** 2 / FREF * np.sinc(freq / FREF) ** 2)
    assert nb.phase_noise_dbc(nb.fine_bank_psd(freq, step, F0, FREF), F0) == pytest.approx(expected, abs=1e-9)


# ----------------------------------------------------------------------------
# Figure of merit and thermal floor
# ----------------------------------------------------------------------------

def test_bound_at_300_kelvin():
    # 10 log(1 mW / (7.33 x 1.380649e-23 x 300 J)) = 165.18 dB
    assert nb.ring_bound_fom(300 - 273.15) == pytest.approx(165.18, abs=0.005)
    # 25 C sits 0.027 dB higher, 125 C 1.256 dB lower than 25 C
    assert nb.ring_bound_fom(25.0) == pytest.approx(165.204, abs=0.005)
    assert nb.ring_bound_fom(125.0) == pytest.approx(163.948, abs=0.005)


@pytest.mark.parametrize("level, offset, fom", [(-88.8, 1e6, 165.04), (-109.7, 10e6, 165.94)])
def test_figure_of_merit_known_answers(level, offset, fom):
    # the ring at 5.0 GHz and 0.594 mW of the noise budget before the floor
    assert nb.figure_of_merit(level, 5.0e9, offset, 0.594e-3) == pytest.approx(fom, abs=0.005)


def test_floor_density_known_answer():
    # FoM 165.204 - 4 dB at 1 mW: L(1 MHz) from 5 GHz is -161.204 + 73.979 = -87.225 dBc/Hz,
    # and the same timing density reads 1.584 dB higher from 6 GHz
    floor = nb.thermal_floor_psd([1e6, 1e7], 1e-3, 25.0)
    assert nb.phase_noise_dbc(floor, 5.0e9) == pytest.approx([-87.225, -107.225], abs=0.005)
    assert nb.phase_noise_dbc(floor, 6.0e9)[0] == pytest.approx(-87.225 + 1.584, abs=0.005)
    # twice the power halves the floor
    assert nb.thermal_floor_psd([1e6], 2e-3, 25.0)[0] == pytest.approx(floor[0] / 2, rel=1e-12, abs=0)
    # with no excess it is the bound itself
    bound = nb.thermal_floor_psd([1e6], 1e-3, 25.0, excess_db=0.0)
    assert nb.figure_of_merit(nb.phase_noise_dbc(bound, 5e9)[0], 5e9, 1e6, 1e-3) == pytest.approx(165.204, abs=0.005)


def test_floor_raises_only_the_thermal_part():
    free = np.array([5.0, 5.0, 5.0])
    thermal = np.array([4.0, 2.0, 1.0])
    floor = np.array([3.0, 3.0, 3.0])
    # flicker (free less thermal) is kept, thermal raised where below the floor
    assert nb.floored(free, thermal, floor) == pytest.approx([5.0, 6.0, 7.0], abs=0)
    with pytest.raises(ValueError, match="shape"):
        nb.floored(free, thermal[:2], floor)


def test_floored_figure_of_merit_is_the_floor():
    # a ring quieter than the floor reads the floor's FoM once floored
    freq = nb.offsets()
    power = 0.594e-3
    quiet = nb.thermal_floor_psd(freq, power, 25.0, excess_db=-1.0)
    result = nb.floored(quiet, quiet, nb.thermal_floor_psd(freq, power, 25.0))
    level = float(np.interp(np.log(1e6), np.log(freq), nb.phase_noise_dbc(result, 5e9)))
    assert nb.figure_of_merit(level, 5e9, 1e6, power) == pytest.approx(165.204 - 4.0, abs=0.005)


def test_mean_over_whole_cycles():
    # 1 + sin over three whole cycles averages to 1, on an uneven grid
    period = 200e-12
    times = np.sort(np.concatenate([np.linspace(0, 1e-9, 401), [3.31e-10, 7.13e-10]]))
    values = 1 + np.sin(2 * np.pi * times / period)
    assert nb.mean_between(times, values, 1e-10, 7e-10) == pytest.approx(1.0, abs=1e-4)
    with pytest.raises(ValueError, match="outside"):
        nb.mean_between(times, values, 1e-10, 2e-9)


def test_supply_deck_powers_the_dco_on_its_own_source():
    paths = {"header": "h.spice", "netlist": "n.spice", "probed": "p.spice"}
    deck = nb.supply_deck(paths, 21, 88, 0.7)
    assert re.search(r"(?m)^Xdco VDCO 0 ", deck)
    assert re.search(r"(?m)^Vdco VDCO 0 0\.7$", deck)
    assert [name for name, _ in nb.supply_runs(0.7, True)] == ["nominal", "low", "high"]
    assert deck.count("wrdata supply_") == 3
    assert nb.supply_deck(paths, 21, 88, 0.7, sensitivity=False).count("wrdata supply_") == 1


# ----------------------------------------------------------------------------
# Shaping by the loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("alpha", [0.125, 0.5])
def test_tdc_through_first_order_loop(alpha):
    # white samples of variance tap^2/12 through alpha z^-1 / (1 - (1 - alpha) z^-1)
    # keep a variance of tap^2/12 * alpha / (2 - alpha) over the whole Nyquist band
    figures = first_order(alpha)
    tap = 6e-12
    freq = np.geomspace(1e-3, FREF / 2, 40001)
    psd = nb.tdc_psd(freq, tap, FREF) * np.abs(nb.loop_transfer(freq, figures)) ** 2
    measured = nb.jitter_rms(freq, psd, band=(1e-3, FREF / 2))
    assert measured == pytest.approx(tap / math.sqrt(12) * math.sqrt(alpha / (2 - alpha)), rel=2e-3, abs=0)


def test_loop_transfer_is_the_sampled_loop():
    freq = np.array([1e5, 7.8e6, 5e7])
    expected = loopgain.closed_loop(freq, 0.125, 1 / 32, 1, FREF)
    assert nb.loop_transfer(freq, nb.loop_figures(LOOP)) == pytest.approx(expected, abs=0)


def test_sampled_white_noise_folds_every_image():
    # a flat density up to 10.5 fs has 21 images over 0 to fs/2, and the
    # folded density keeps the variance
    grid = np.geomspace(1.0, 10.5 * FREF, 3001)
    freq = np.linspace(1e6, FREF / 2 * 0.999, 50)
    folded = nb.sampled_psd(freq, grid, np.full(grid.size, 3e-30), FREF)
    assert folded == pytest.approx(np.full(freq.size, 21 * 3e-30), rel=1e-6, abs=0)


def test_sampling_keeps_low_frequency_shape():
    grid = np.geomspace(1e3, 1e7, 401)
    freq = np.array([1e4, 1e5, 1e6])
    folded = nb.sampled_psd(freq, grid, 1e-30 * (1e5 / grid), FREF)
    assert folded == pytest.approx(1e-30 * 1e5 / freq, rel=1e-6, abs=0)


def test_ripple_tone_known_answer():
    # 11 MHz a mV, 1 mV at 50 MHz: 7.0 ps peak in open loop, 4.95 ps rms, and
    # |1 - H| is 1.113 there
    kv = 11e9
    expected = kv * 1e-3 / (2 * math.pi * 50e6 * F0) / math.sqrt(2)
    expected *= abs(1 - loopgain.closed_loop(50e6, 0.125, 1 / 32, 1, FREF))
    rms, tone = nb.ripple_jitter(kv, F0, nb.loop_figures(LOOP), tones=[50e6])
    assert (rms, tone) == pytest.approx((expected, 50e6), abs=0)
    assert rms == pytest.approx(5.51e-12, rel=0.01, abs=0)


@pytest.mark.parametrize("tones", [[8e6, 100e6], [100e6, 8e6]])
def test_ripple_picks_the_worse_tone(tones):
    figures = nb.loop_figures(LOOP)
    rms, tone = nb.ripple_jitter(11e9, F0, figures, tones=tones)
    near, _ = nb.ripple_jitter(11e9, F0, figures, tones=[8e6])
    far, _ = nb.ripple_jitter(11e9, F0, figures, tones=[100e6])
    assert near > 2 * far
    assert (rms, tone) == (near, 8e6)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def synthetic_crossings(steps, kick_cycles, period=200e-12, count=120):
    """Rising crossings of a ring whose period drifts, with a step after each kick
    and a half-settled first crossing."""
    n = np.arange(count, dtype=float)
    times = n * period + 0.4e-12 * (1 - np.exp(-n / 25)) * n
    kicks = []
    for step, cycle in zip(steps, kick_cycles):
        kick = cycle * period + 0.3 * period
        kicks.append(kick)
        after = n > cycle + 0.3
        times = times + step * after
        first = int(np.flatnonzero(after)[0])
        times[first] -= 0.4 * step
    return times, np.array(kicks)


def test_excess_delays_recover_steps():
    steps = np.array([1.0e-12, -0.8e-12, 0.25e-12, -1.1e-12, 0.6e-12, 0.0, 0.9e-12])
    times, kicks = synthetic_crossings(steps, [10, 13, 16, 19, 23, 26, 29])
    found, residual = nb.excess_delays(times, kicks)
    assert found == pytest.approx(steps, abs=2e-15)
    assert residual < 1e-15


def test_excess_delays_sign_is_lateness():
    times, kicks = synthetic_crossings([0.5e-12], [20])
    assert nb.excess_delays(times, kicks)[0][0] > 0
    times, kicks = synthetic_crossings([-0.5e-12], [20])
    assert nb.excess_delays(times, kicks)[0][0] < 0


def test_kicks_without_a_clean_crossing_fail():
    times, _ = synthetic_crossings([], [])
    with pytest.raises(ValueError, match="no clean crossing"):
        nb.excess_delays(times, np.array([10.3, 10.6]) * 200e-12)


def test_kick_outside_the_run_fails():
    times, _ = synthetic_crossings([], [])
    with pytest.raises(ValueError, match="between the first and last"):
        nb.excess_delays(times, [times[-1] + 1e-12])


def test_cycle_phases():
    rises = np.array([0.0, 200e-12, 400e-12, 600e-12])
    assert nb.cycle_phases(rises, [50e-12, 390e-12]) == pytest.approx([0.25, 0.95], abs=0)


def test_kick_deck_charge():
    paths = {"header": "h.spice", "netlist": "n.spice", "probed": "p.spice"}
    schedule = nb.kick_schedule(200e-12)
    deck = nb.kick_deck(paths, 22, 71, 0.7, schedule, 30e-9)
    text = re.search(r"(?s)Ikickn2 0 RN2 pwl\((.*?)\)", deck)[1].replace("+", " ")
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(nb.KICK_CHARGE * nb.KICKS_PER_NODE, rel=1e-6, abs=0)
    assert sum(len(times) for times in schedule.values()) == 3 * nb.KICKS_PER_NODE


# ----------------------------------------------------------------------------
# Ring noise from the ISF
# ----------------------------------------------------------------------------

GRID = (np.arange(nb.PHASE_GRID) + 0.5) / nb.PHASE_GRID
NOISE_FREQ = np.geomspace(1e3, 1e10, 36)   # holds every offset below
OFFSET = np.array([1e5, 1e6, 1e7])


def density(shape_by_phase, flicker_corner=0.0, level=1e-23):
    """devices x phases x frequencies of level * (1 + fc / f) scaled by phase."""
    shape = np.atleast_2d(shape_by_phase)
    spectrum = level * (1 + flicker_corner / NOISE_FREQ)
    return shape[:, :, None] * spectrum[None, None, :]


def test_constant_isf_and_white_noise():
    h = 500.0
    psd = density(np.ones(GRID.size))
    total, white = nb.node_timing_psd(OFFSET, (GRID, np.full(GRID.size, h)), GRID, NOISE_FREQ, psd, F0)
    expected = h ** 2 * 1e-23 / (2 * np.pi * OFFSET) ** 2
    assert total == pytest.approx(expected, rel=1e-6, abs=0)
    assert white == pytest.approx(expected, rel=1e-6, abs=0)


def test_zero_mean_isf_rejects_flicker():
    # h = h0 cos: white noise enters with h0^2 / 2, flicker not at all
    h = 500.0 * np.cos(2 * np.pi * GRID)
    psd = density(np.ones(GRID.size), flicker_corner=1e6)
    total, _ = nb.node_timing_psd(OFFSET, (GRID, h), GRID, NOISE_FREQ, psd, F0)
    assert total == pytest.approx(500.0 ** 2 / 2 * 1e-23 / (2 * np.pi * OFFSET) ** 2, rel=2e-3, abs=0)


def test_isf_mean_carries_flicker():
    # h = h0 (cos + 0.2): the mean carries (0.2 h0)^2 S(f)
    h0, corner = 500.0, 1e6
    h = h0 * (np.cos(2 * np.pi * GRID) + 0.2)
    psd = density(np.ones(GRID.size), flicker_corner=corner)
    total, white = nb.node_timing_psd(OFFSET, (GRID, h), GRID, NOISE_FREQ, psd, F0)
    # the white part is read at f0, where the flicker has fallen to fc / f0
    flicker = (0.2 * h0) ** 2 * 1e-23 * corner * (1 / OFFSET - 1 / F0) / (2 * np.pi * OFFSET) ** 2
    assert total - white == pytest.approx(flicker, rel=2e-3, abs=0)


def test_independent_devices_do_not_cancel():
    # device A noisy in the first half cycle, where h = +h0, device B in the
    # second, where h = -h0: their DC terms add in power, never cancel
    h0 = 400.0
    first = (GRID < 0.5).astype(float)
    h = h0 * (2 * first - 1)
    psd = density(np.stack([first, 1 - first]), flicker_corner=1e6)
    total, white = nb.node_timing_psd(OFFSET, (GRID, h), GRID, NOISE_FREQ, psd, F0)
    flicker = 2 * (h0 / 2) ** 2 * 1e-23 * 1e6 * (1 / OFFSET - 1 / F0) / (2 * np.pi * OFFSET) ** 2
    assert total - white == pytest.approx(flicker, rel=1e-3, abs=0)
    assert white == pytest.approx(h0 ** 2 * 1e-23 / (2 * np.pi * OFFSET) ** 2, rel=1e-3, abs=0)


def test_noise_grid_must_match():
    with pytest.raises(ValueError, match="bias points"):
        nb.node_timing_psd(OFFSET, (GRID, np.ones(GRID.size)), GRID[:10], NOISE_FREQ, density(np.ones(GRID.size)), F0)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

RING = """.subckt dco VDD VSS C0 OUT_DIV OUT_CLK
Np1 n1 n3 VDD VDD pmos_lvt nfin=64 l=40n
Nn1 n1 n3 VSS VSS nmos_lvt nfin=64 l=40n
Np2 n2 n1 VDD VDD pmos_lvt nfin=64 l=40n
Nn2 n2 n1 VSS VSS nmos_lvt nfin=64 l=40n
Np3 n3 n2 VDD VDD pmos_lvt nfin=64 l=40n
Nn3 n3 n2 VSS VSS nmos_lvt nfin=64 l=40n
C1 n1 VSS 1f
.ends dco
"""


def test_probed_dco_adds_ring_ports():
    text, devices = nb.probed_dco(RING)
    assert text.splitlines()[0] == ".subckt dco_probed VDD VSS C0 OUT_DIV OUT_CLK n1 n2 n3"
    assert devices == ["np1", "nn1", "np2", "nn2", "np3", "nn3"]


def test_probed_dco_rejects_a_wrong_ring():
    with pytest.raises(nb.BenchError, match="driving n2 from n1"):
        nb.probed_dco(RING.replace("n2 n1 VDD", "n2 n3 VDD").replace("n2 n1 VSS", "n2 n3 VSS"))
    with pytest.raises(nb.BenchError, match="0 dco subcircuits"):
        nb.probed_dco(RING.replace("dco", "dcx"))


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", nb.LOOP_KEYS)
def test_missing_loop_figure_fails(key):
    loop = dict(LOOP)
    del loop[key]
    with pytest.raises(ValueError, match=key):
        nb.loop_figures(loop)


@pytest.mark.parametrize("key, value", [("alpha", "0.125"), ("tdc_tap_s", float("nan")), ("fine_step_hz", -3.6e6),
                                        ("latency_cycles", 1.5), ("ratio", 40), ("f0_hz", 4.0e9), ("alpha", 3.0),
                                        ("coarse", 22)])
def test_garbled_loop_figure_fails(key, value):
    with pytest.raises(ValueError):
        nb.loop_figures(dict(LOOP, **{key: value}))


def test_budget_stops_before_running_on_a_bad_setup(tmp_path):
    setup = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "folder": tmp_path,
             "corner": "tt", "vdd": 0.7, "temp": 25.0}
    with pytest.raises(nb.BenchError, match="header file"):
        nb.budget(setup, LOOP, print)
    setup["header"].write_text("* header\n")
    setup["netlist"].write_text(RING)
    with pytest.raises(nb.BenchError, match="lacks div23"):
        nb.budget(setup, dict(LOOP, coarse=22, fine=71), print)
    with pytest.raises(ValueError, match="share a ratio"):
        nb.budget(setup, [LOOP, LOOP], print)
    del setup["vdd"]
    with pytest.raises(nb.BenchError, match="vdd"):
        nb.budget(setup, LOOP, print)
    setup["vdd"] = 0.7
    del setup["temp"]
    with pytest.raises(nb.BenchError, match="temp"):
        nb.budget(setup, LOOP, print)


def test_garbled_spectrum_fails():
    freq = nb.offsets()
    with pytest.raises(ValueError, match="NaN"):
        nb.jitter_rms(freq, np.full(freq.size, np.nan))
    with pytest.raises(ValueError, match="does not cover"):
        nb.jitter_rms(freq[10:], np.ones(freq.size - 10))


def test_plot_is_small(tmp_path):
    freq = nb.offsets()
    spectra = {name: np.full(freq.size, 1e-34) for name, _ in nb.SOURCES}
    png = tmp_path / "phase_noise.png"
    nb.draw(freq, spectra, sum(spectra.values()), F0, "tt", png)
    assert 0 < png.stat().st_size < 100_000


def test_phase_grid_wraps_the_cycle():
    grid, values = nb.on_grid([0.9, 0.1, 0.5], [3.0, 1.0, 2.0], points=8)
    assert grid == pytest.approx(np.arange(8) / 8 + 1 / 16, abs=0)
    # 0.0625 lies 0.8125 of the way from 0.9 - 1 to 0.1, and 0.4375 between 0.1 and 0.5
    assert values[0] == pytest.approx(3.0 + (1.0 - 3.0) * 0.8125, abs=0)
    assert values[3] == pytest.approx(1.0 + (2.0 - 1.0) * (0.4375 - 0.1) / 0.4, abs=0)
    with pytest.raises(ValueError, match="one phase"):
        nb.on_grid([0.2, 0.2], [1.0, 2.0])


def test_shaping_by_source():
    # far inside the loop's bandwidth the reference side passes and the DCO
    # side is suppressed; far outside, the other way round
    figures = nb.loop_figures(LOOP)
    freq = np.array([1e4, 1e8])
    buffer = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-36))
    flat = np.full(freq.size, 1e-30)
    spectra = nb.shaped(freq, figures, flat, buffer)
    tdc = nb.tdc_psd(freq, LOOP["tdc_tap_s"], FREF)
    assert spectra["tdc"][0] == pytest.approx(tdc[0], rel=1e-3, abs=0)
    assert spectra["tdc"][1] < 0.1 * tdc[1]
    assert spectra["dco"][0] < 1e-4 * flat[0]
    assert spectra["dco"][1] == pytest.approx(flat[1], rel=0.2, abs=0)
    assert spectra["reference"][0] == pytest.approx(nb.reference_psd(freq, -150, FREF)[0], rel=1e-3, abs=0)
    assert spectra["fine_bank"][0] < 1e-3 * nb.fine_bank_psd(freq, LOOP["fine_step_hz"], F0, FREF)[0]
