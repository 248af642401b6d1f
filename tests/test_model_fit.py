# ============================================================================
# test_model_fit.py  Fit file, tables and TDC line fit
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from cedrin import model_fit
from cedrin.model_fit import FitError

CASES = Path(__file__).parent / "cases"


def sample_fit():
    """A fit with unequal bands and a bowed fine profile."""
    bands = []
    for factor in (1.03, 1.0, 0.955):
        table = []
        for coarse in range(32):
            low = factor / (440e-12 - 10.5e-12 * coarse)
            table.append((low, low * 1.09))
        bands.append(table)
    codes = np.arange(128)
    fine = list(codes / 127 + 0.02 * np.sin(np.pi * codes / 127))
    fine[0], fine[-1] = 0.0, 1.0
    return model_fit.Fit("tt", 25.0, 0.7, (-40.0, 25.0, 125.0), bands, fine,
                         6.92e-12, -16.7e-12, -18.1e-12, 16.0e-12, 18.0e-12)


# ----------------------------------------------------------------------------
# Fit file
# ----------------------------------------------------------------------------

def test_round_trip(tmp_path):
    fit = sample_fit()
    path = tmp_path / "tt.fit"
    model_fit.write_fit(fit, path, ["written by the test"])
    back = model_fit.read_fit(path)
    assert back.corner == "tt" and back.dco_temps == (-40.0, 25.0, 125.0)
    assert np.allclose(np.array(back.bands), np.array(fit.bands), rtol=1e-9)
    assert np.allclose(back.fine, fit.fine, atol=1e-9)
    assert back.tdc_offset_s == pytest.approx(-16.7e-12, rel=1e-6)
    assert back.tdc_cal_offset_s == pytest.approx(-18.1e-12, rel=1e-6)
    assert back.frequency(22, 127, 2) == pytest.approx(fit.bands[2][22][1], rel=1e-9)


def test_corner_at_an_end_repeats_its_table(tmp_path):
    fit = sample_fit()
    fit.temp_c, fit.dco_temps = 125.0, (-40.0, 125.0, 125.0)
    fit.bands[1] = fit.bands[2]
    model_fit.write_fit(fit, tmp_path / "ss.fit")
    text = (tmp_path / "ss.fit").read_text()
    assert text.count("\nband 125 0 ") == 1 and text.count("\nband ") == 64
    assert model_fit.read_fit(tmp_path / "ss.fit").bands[1][0] == pytest.approx(fit.bands[2][0])


def edited(tmp_path, change):
    path = tmp_path / "tt.fit"
    model_fit.write_fit(sample_fit(), path)
    lines = change(path.read_text().splitlines())
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines + ["tdc_gain 1"], "unknown record"),
    (lambda lines: [line for line in lines if not line.startswith("div_delay_s")], "no div_delay_s"),
    (lambda lines: [line.replace("tdc_tap_s 6", "tdc_tap_s x6") for line in lines], "not a number"),
    (lambda lines: [line for line in lines if not line.startswith("band 25 7 ")], "at 25 C for coarse 7"),
    (lambda lines: [line.replace("band 25 3 ", "band 25 4 ") for line in lines], "band 25 4 is repeated"),
    (lambda lines: [line.replace("band 125 3 ", "band 120 3 ") for line in lines], "matches no dco_temps"),
    (lambda lines: [line.replace("fine 90 ", "fine 90 0.1 #") for line in lines], "does not rise"),
    (lambda lines: lines + ["vdd 0.7"], "repeated"),
])
def test_reader_refuses_a_bad_file(tmp_path, change, message):
    with pytest.raises(FitError, match=message):
        model_fit.read_fit(edited(tmp_path, change))


def test_reader_refuses_the_garbled_case():
    with pytest.raises(FitError, match="not a number"):
        model_fit.read_fit(CASES / "fit_garbled.txt")


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        model_fit.read_fit(tmp_path / "nowhere.fit")


def test_writer_keeps_a_top_band_above_20_ghz(tmp_path):
    # The fine unit fault's top band at -40 C: a real ring, kept as read
    fit = sample_fit()
    fit.bands[0][31] = (20.1063e9, 20.2043e9)
    model_fit.write_fit(fit, tmp_path / "fast.fit")
    assert model_fit.read_fit(tmp_path / "fast.fit").bands[0][31][1] == pytest.approx(20.2043e9)


@pytest.mark.parametrize("band", [(0.9e9, 1.2e9), (48e9, 52e9), (5.2e9, 5.1e9)])
def test_writer_refuses_a_misread_band(tmp_path, band):
    fit = sample_fit()
    fit.bands[1][31] = band
    with pytest.raises(FitError, match="band 31 at 25.0 C"):
        model_fit.write_fit(fit, tmp_path / "bad.fit")


def test_writer_refuses_a_profile_that_misses_its_ends(tmp_path):
    fit = sample_fit()
    fit.fine[-1] = 0.98
    with pytest.raises(FitError, match="exactly 0"):
        model_fit.write_fit(fit, tmp_path / "bad.fit")
    assert not (tmp_path / "bad.fit").exists()


# ----------------------------------------------------------------------------
# Timing at the temperature ends and the divider limit
# ----------------------------------------------------------------------------

END_TIMING = {-40.0: (7.31e-12, -17.9e-12, -19.0e-12, 15.2e-12, 16.9e-12),
              125.0: (6.55e-12, -15.1e-12, -16.8e-12, 17.4e-12, 19.6e-12)}


def timed_fit():
    fit = sample_fit()
    fit.timing, fit.divider_max_hz = dict(END_TIMING), 6.3e9
    return fit


def test_round_trip_keeps_the_timing_and_the_divider_limit(tmp_path):
    path = tmp_path / "tt.fit"
    model_fit.write_fit(timed_fit(), path)
    text = path.read_text()
    assert "\ntiming -40 7.310000e-12 " in text and "\ndivider_max_hz 6.300000e+09\n" in text
    back = model_fit.read_fit(path)
    assert back.divider_max_hz == pytest.approx(6.3e9)
    assert back.timing_at(-40.0)["tdc_tap_s"] == pytest.approx(7.31e-12)
    assert back.timing_at(125.0)["div_delay_s"] == pytest.approx(19.6e-12)
    assert back.timing_at(25.0)["tdc_offset_s"] == pytest.approx(-16.7e-12)


def test_a_file_without_timing_or_limit_still_reads(tmp_path):
    model_fit.write_fit(sample_fit(), tmp_path / "tt.fit")
    back = model_fit.read_fit(tmp_path / "tt.fit")
    assert back.timing == {} and back.divider_max_hz is None


def test_a_corner_at_an_end_takes_timing_at_the_other_end_only(tmp_path):
    fit = timed_fit()
    fit.temp_c, fit.dco_temps = 125.0, (-40.0, 125.0, 125.0)
    fit.timing = {-40.0: END_TIMING[-40.0]}
    model_fit.write_fit(fit, tmp_path / "ss.fit")
    assert model_fit.read_fit(tmp_path / "ss.fit").timing_at(-40.0)["tdc_tap_s"] == pytest.approx(7.31e-12)
    fit.timing = dict(END_TIMING)
    with pytest.raises(FitError, match="needed at every end, -40 C, or at none"):
        model_fit.write_fit(fit, tmp_path / "bad.fit")


def timed_edit(tmp_path, change):
    path = tmp_path / "tt.fit"
    model_fit.write_fit(timed_fit(), path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("timing 125 ")], "needed at every end"),
    (lambda lines: lines + [next(line for line in lines if line.startswith("timing -40 "))], "timing at -40 C is repeated"),
    (lambda lines: [line.replace("timing 125 ", "timing 25 ") for line in lines], "needed at every end"),
    (lambda lines: [line + " 1e-12" if line.startswith("timing -40 ") else line for line in lines], "takes 6 fields"),
    (lambda lines: [line.replace("timing -40 7.310000e-12", "timing -40 7.3x") for line in lines], "not a number"),
    (lambda lines: [line.replace("timing -40 7.310000e-12", "timing -40 60e-12") for line in lines], "at -40 C is outside"),
    (lambda lines: [line.replace("divider_max_hz 6.3", "divider_max_hz 0.3") for line in lines], "divider limit"),
])
def test_reader_refuses_bad_timing_or_limit(tmp_path, change, message):
    with pytest.raises(FitError, match=message):
        model_fit.read_fit(timed_edit(tmp_path, change))


def divider_setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include kit.pm\n.temp 25\n.param vdd=0.7\n.param cscale=1.0\n")
    return {"header": header, "cells": tmp_path / "loop_cells.spice", "corner": "tt", "folder": tmp_path}


def test_divider_deck_runs_the_two_highest_ratios_at_the_corner(tmp_path):
    deck = model_fit.divider_deck(divider_setup(tmp_path), 7.0e9)
    lines = deck.splitlines()
    assert ".param fin=7e+09 pbase=0 run_7g=0" in lines
    assert lines[0].startswith("* ") and lines[-1] == ".end"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".param periods=2 settle=1" in lines
    assert "compose pbase_list values 7 9" in lines and "compose steps_list values 2 7" in lines
    assert f".include {model_fit.bench.ROOT / 'spice' / 'divider.sp'}" in lines
    # the corner's parameters come after the deck's own
    assert lines[-3:-1] == [".param vdd=0.7", ".param cscale=1.0"]
    assert lines.index(".param vdd=0.7") > lines.index(".param cwire=0.15f cscale=1 vdd=0.7")


def test_divider_deck_stops_on_a_line_it_cannot_edit(tmp_path, monkeypatch):
    deck = tmp_path / "divider.sp"
    deck.write_text((model_fit.bench.ROOT / model_fit.DIVIDER_DECK).read_text().replace("compose steps_list", "compose step_list"))
    monkeypatch.setattr(model_fit, "DIVIDER_DECK", str(deck))
    with pytest.raises(FitError, match="0 lines for the edit 'compose steps_list"):
        model_fit.divider_deck(divider_setup(tmp_path), 7.0e9)


@pytest.mark.parametrize("old, new, message", [
    ("late_errors = 0", "late_errors = 0", None),
    ("ratios_tested = 2", "ratios_tested = 1", "at 7 GHz tested 1 ratios, not 2"),
    ("wrong_ratios = 0\n", "", "at 7 GHz printed no wrong_ratios"),
])
def test_divider_limit_reads_the_run(tmp_path, monkeypatch, old, new, message):
    text = (CASES / "divider_limit_tt.log").read_text()
    assert old in text
    text = text.replace(old, new)
    decks = []
    monkeypatch.setattr(model_fit, "run_ngspice", lambda setup, name, deck: decks.append(deck) or text)
    logged = []
    if message is None:
        assert model_fit.divider_limit(divider_setup(tmp_path), logged.append) == 7.0e9
        assert len(decks) == 1 and "divider limit is 7 GHz" in logged[0]
    else:
        with pytest.raises(FitError, match=message):
            model_fit.divider_limit(divider_setup(tmp_path), logged.append)


@pytest.mark.parametrize("old, new, logged_first", [
    ("wrong_ratios = 0", "wrong_ratios = 1", "miscounts at 7 GHz (1 wrong ratios, 0 late errors)"),
    ("late_errors = 0", "late_errors = 2", "miscounts at 7 GHz (0 wrong ratios, 2 late errors)"),
])
def test_divider_limit_falls_to_the_next_trial(tmp_path, monkeypatch, old, new, logged_first):
    good = (CASES / "divider_limit_tt.log").read_text()
    runs = iter([good.replace(old, new), good])
    monkeypatch.setattr(model_fit, "run_ngspice", lambda setup, name, deck: next(runs))
    logged = []
    assert model_fit.divider_limit(divider_setup(tmp_path), logged.append) == 6.3e9
    assert logged_first in logged[0] and "divider limit is 6.3 GHz" in logged[1]


def test_divider_that_miscounts_at_every_trial_gives_no_limit(tmp_path, monkeypatch):
    text = (CASES / "divider_limit_tt.log").read_text().replace("wrong_ratios = 0", "wrong_ratios = 1")
    monkeypatch.setattr(model_fit, "run_ngspice", lambda setup, name, deck: text)
    with pytest.raises(FitError, match="miscounts at every trial frequency \\(7, 6.3 GHz\\)"):
        model_fit.divider_limit(divider_setup(tmp_path), [].append)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_end_table_scales_by_the_interpolated_ratio():
    corner = [(4e9 + 1e8 * coarse, 4.2e9 + 1e8 * coarse) for coarse in range(32)]
    bands = (0, 8, 16, 24, 31)
    # ratio 1.04 at band 0 falling to 1.00 at band 16, then flat; 1% more at fine 127
    ratio = lambda coarse: 1.04 - 0.0025 * min(coarse, 16)
    measured = {}
    for band in bands:
        measured[(band, 0)] = corner[band][0] * ratio(band)
        measured[(band, 127)] = corner[band][1] * ratio(band) * 1.01
    table = model_fit.end_table(corner, measured, bands)
    assert table[4][0] == pytest.approx(corner[4][0] * 1.03, rel=1e-12)
    assert table[12][1] == pytest.approx(corner[12][1] * 1.01 * 1.01, rel=1e-12)
    assert table[28][0] == pytest.approx(corner[28][0] * 1.00, rel=1e-12)


def test_fine_profile_interpolates_between_runs():
    readings = {code: 5e9 + 3.6e6 * code + 2e3 * code**2 for code in model_fit.FINE_SAMPLES}
    profile = model_fit.fine_profile(readings)
    span = readings[127] - readings[0]
    assert profile[0] == 0.0 and profile[127] == 1.0
    assert profile[8] == pytest.approx((readings[8] - readings[0]) / span, abs=1e-12)
    # code 12 lies between runs 8 and 16, where the chord lies 32 kHz above the bow
    exact = (3.6e6 * 12 + 2e3 * 144) / span
    assert profile[12] == pytest.approx(exact + 32e3 / span, abs=1e-9)


def test_corner_table_fills_the_bottoms_from_the_ratio():
    readings = {(coarse, 127): 4e9 + 1e8 * coarse for coarse in range(32)}
    bands = (0, 4, 8, 12, 16, 20, 24, 28, 31)
    for band in bands:
        readings[(band, 0)] = readings[(band, 127)] * (0.90 + 0.001 * band)
    table = model_fit.corner_table(readings, bands)
    assert table[6] == pytest.approx((readings[(6, 127)] * 0.906, readings[(6, 127)]), rel=1e-12)
    assert table[8][0] == readings[(8, 0)]


def test_corner_table_fills_the_tops_from_the_period():
    # period linear in the code on even bands, so odd tops lie on the line
    readings = {(coarse, 127): 1 / (300e-12 - 5e-12 * coarse) for coarse in range(0, 32, 2)}
    readings[(31, 127)] = 1 / (300e-12 - 5e-12 * 31) * 1.01
    bands = (0, 8, 16, 24, 31)
    for band in bands:
        readings[(band, 0)] = readings[(band, 127)] * 0.9
    tops = tuple(range(0, 32, 2)) + (31,)
    table = model_fit.corner_table(readings, bands, tops)
    assert table[7][1] == pytest.approx(1 / 265e-12, rel=1e-12)
    assert table[7][1] != pytest.approx(0.5 * (readings[(6, 127)] + readings[(8, 127)]), rel=1e-6)
    assert table[30][1] == readings[(30, 127)]
    assert table[29][0] == pytest.approx(0.9 * table[29][1], rel=1e-12)


def test_corner_table_needs_every_listed_top():
    readings = {(coarse, 127): 5e9 for coarse in range(0, 32, 2)}
    readings.update({(band, 0): 4.5e9 for band in (0, 8, 16, 24, 30)})
    with pytest.raises(KeyError):
        model_fit.corner_table(readings, (0, 8, 16, 24, 30), tuple(range(0, 32, 2)) + (31,))


def test_band_for_takes_the_nearest_middle_or_the_nearest_band():
    table = [(4.6e9, 4.9e9), (4.8e9, 5.1e9), (4.95e9, 5.25e9)]
    assert model_fit.band_for(table, 5.0e9) == 1
    assert model_fit.band_for(table, 5.2e9) == 2
    gaps = [(4.0e9, 4.05e9), (4.3e9, 4.35e9), (4.6e9, 4.65e9)]
    assert model_fit.band_for(gaps, 4.4e9) == 1
    assert model_fit.band_for(gaps, 4.5e9) == 2


def test_runs_go_from_the_highest_frequency_down():
    assert model_fit.by_frequency([(3, 0), (5, 127), (5, 0), (3, 127)]) == [(5, 127), (5, 0), (3, 127), (3, 0)]


# ----------------------------------------------------------------------------
# Header and TDC line
# ----------------------------------------------------------------------------

def test_header_at_moves_only_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n")
    setup = {"header": header, "folder": tmp_path}
    text = model_fit.header_at(setup, -40).read_text()
    assert ".temp -40\n" in text and ".temp 25" not in text and ".param vdd=0.7" in text


@pytest.mark.parametrize("body", ["* tt\n.param vdd=0.7\n", ".temp 25\n.temp 125\n"])
def test_header_at_needs_one_temp_line(tmp_path, body):
    header = tmp_path / "header.spice"
    header.write_text(body)
    with pytest.raises(FitError, match=".temp lines"):
        model_fit.header_at({"header": header, "folder": tmp_path}, 125)


def line_vectors(start, tap, vdd=0.7, edge=4e-12):
    """Tap waveforms of an inverter line started at start, alternate taps falling."""
    time_axis = np.arange(0, 1.2e-9, 0.5e-12)
    vectors = {}
    for k in range(64):
        crossing = start + 3e-12 + tap * k
        ramp = np.clip((time_axis - crossing) / edge + 0.5, 0, 1) * vdd
        vectors[f"v(xtop.xtdc.tap{k})"] = vdd - ramp if k % 2 == 0 else ramp
    return time_axis, vectors


def deck_setup(tmp_path, monkeypatch):
    monkeypatch.setattr(model_fit, "top_ports", lambda: ["VDD", "VSS", "REF_IN", "LCAL", "LLATE"])
    monkeypatch.setattr(model_fit.bench, "start", lambda setup, path, codes: [])
    return {"header": tmp_path / "header.spice", "cells": tmp_path / "cells.spice", "levels": [], "vdd": 0.7}


def transient_stop(deck):
    return float(re.search(r"(?m)^\.tran \S+ (\S+) ", deck)[1])


def late_rise(deck):
    return float(re.search(r"(?m)^VLLATE LLATE 0 pwl\(0 0 (\S+) ", deck)[1])


@pytest.mark.parametrize("count", [3, 2])
def test_calibration_deck_ends_after_its_last_sample(tmp_path, monkeypatch, count):
    setup = deck_setup(tmp_path, monkeypatch)
    deck, (ref_edge, cal_on, late_on) = model_fit.calibration_deck(setup, 21, 64, 3.5e-9, 3.2e-9, tmp_path / "header_-40c.spice",
                                                                   "calibration_-40c.dat", count)
    assert transient_stop(deck) == pytest.approx(3.5e-9 + (count - 1) * 3.2e-9 + model_fit.LINE_TIME)
    assert f".include {tmp_path / 'header_-40c.spice'}" in deck.splitlines()
    assert "wrdata calibration_-40c.dat " in deck
    assert cal_on == pytest.approx(3.5e-9 + 0.75 * 3.2e-9)
    # with two samples DIV_LATE is never selected inside the run
    assert (late_rise(deck) > transient_stop(deck)) == (count == 2)
    assert late_on == pytest.approx(late_rise(deck))


def test_calibration_deck_takes_two_or_three_samples(tmp_path, monkeypatch):
    with pytest.raises(FitError, match="2 or 3 samples, not 4"):
        model_fit.calibration_deck(deck_setup(tmp_path, monkeypatch), 21, 64, 3.5e-9, 3.2e-9, samples=4)


def test_line_sample_gives_tap_and_fractional_code():
    time_axis, vectors = line_vectors(0.1e-9, 7e-12)
    clock = 0.1e-9 + 3e-12 + 7e-12 * 20.25
    tap, fraction, spread = model_fit.line_sample(time_axis, vectors, 0.1e-9, clock, 0.7)
    assert tap == pytest.approx(7e-12, rel=1e-3)
    assert fraction == pytest.approx(20.25, abs=0.02)
    assert spread < 0.2e-12


def test_line_sample_refuses_a_dead_tap():
    time_axis, vectors = line_vectors(0.1e-9, 7e-12)
    vectors["v(xtop.xtdc.tap40)"] = np.zeros_like(time_axis)
    with pytest.raises(FitError, match="tap 40 never switched"):
        model_fit.line_sample(time_axis, vectors, 0.1e-9, 0.3e-9, 0.7)


def test_sampler_shift_reproduces_every_code():
    # samplers that decide 0.3 of a tap after the clock crosses the line
    fractions = (21.45, 4.62, 32.95)
    samples = [{"fraction": fraction, "code": int(np.floor(fraction + 0.3))} for fraction in fractions]
    shift = model_fit.sampler_shift(samples, print)
    assert all(np.floor(fraction + shift) == sample["code"] for fraction, sample in zip(fractions, samples))
    assert 0.05 <= shift < 0.38


def test_shorter_steps_rewrites_the_transient():
    deck = "* title\n.include header\n.tran 3p 1.0e-08 0 3p uic\n.end\n"
    shorter = model_fit.shorter_steps(deck)
    assert shorter.splitlines()[1] == ".options chgtol=1e-16"
    assert ".tran 2p 1.0e-08 0 2p uic" in shorter and "3p" not in shorter
    with pytest.raises(FitError, match="one .tran line"):
        model_fit.shorter_steps("* title\n.end\n")
