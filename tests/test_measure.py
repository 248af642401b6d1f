# ============================================================================
# test_measure.py  Waveform measurements on known signals
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from cedrin import measure

CASES   = Path(__file__).parent / "cases"
WRDATA  = CASES / "wrdata_edges.txt"
PS      = 1e-12
NS      = 1e-9


def _write(path, text):
    path.write_text(text, encoding="ascii")
    return path


# ----------------------------------------------------------------------------
# wrdata reader on a file written by ngspice
# ----------------------------------------------------------------------------

def test_wrdata_pairs_with_header():
    time, vectors = measure.read_wrdata(WRDATA)
    assert list(vectors) == ["v(ref)", "v(div)", "v(clk)"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(8.6 * NS)
    assert all(values.size == time.size for values in vectors.values())
    assert vectors["v(ref)"].max() == pytest.approx(0.7)


def test_wrdata_edges_known_answer():
    time, vectors = measure.read_wrdata(WRDATA)
    ref = measure.crossings(time, vectors["v(ref)"], 0.35, "rise")
    div = measure.crossings(time, vectors["v(div)"], 0.35, "rise")
    clk = measure.crossings(time, vectors["v(clk)"], 0.35, "rise")
    np.testing.assert_allclose(ref, [10 * PS, 4010 * PS, 8010 * PS], atol=1e-15)
    np.testing.assert_allclose(div, [225 * PS, 4225 * PS, 8225 * PS], atol=1e-15)
    np.testing.assert_allclose(measure.ref_to_div_delays(ref, div), 215 * PS, atol=1e-15)
    assert list(measure.cycles_between(clk, div)) == [8, 8]
    assert measure.mean_frequency(clk) == pytest.approx(2e9, rel=1e-9)


def test_wrdata_without_header(tmp_path):
    lines = WRDATA.read_text().splitlines()[1:]
    path = _write(tmp_path / "plain.txt", "\n".join(lines) + "\n")
    time, vectors = measure.read_wrdata(path, names=["ref", "div", "clk"])
    reference_time, reference = measure.read_wrdata(WRDATA)
    np.testing.assert_array_equal(time, reference_time)
    np.testing.assert_array_equal(vectors["clk"], reference["v(clk)"])
    assert list(measure.read_wrdata(path)[1]) == ["v1", "v2", "v3"]


def test_wrdata_single_scale(tmp_path):
    time, vectors = measure.read_wrdata(WRDATA)
    rows = ["  ".join(f"{value:.8e}" for value in row)
            for row in zip(time, vectors["v(ref)"], vectors["v(div)"])]
    named = _write(tmp_path / "named.txt", "time v(ref) v(div)\n" + "\n".join(rows) + "\n")
    bare = _write(tmp_path / "bare.txt", "\n".join(rows) + "\n")

    _, named_vectors = measure.read_wrdata(named)
    assert list(named_vectors) == ["v(ref)", "v(div)"]
    np.testing.assert_array_equal(named_vectors["v(div)"], vectors["v(div)"])

    _, bare_vectors = measure.read_wrdata(bare, single_scale=True)
    np.testing.assert_array_equal(bare_vectors["v2"], vectors["v(div)"])
    with pytest.raises(ValueError, match="single_scale"):
        measure.read_wrdata(bare)


GARBLED = {
    "empty": ("", "no data"),
    "header only": ("time v(a) time v(b)\n", "header line but no data"),
    "text in data": ("0 0 0 0\n1e-12 x 1e-12 0.1\n", "line 2: not a number"),
    "short row": ("0 0 0 0\n1e-12 0.1 1e-12\n", "line 2: 3 columns where 4"),
    "nan": ("0 0 0 0\n1e-12 nan 1e-12 0\n", "line 2: NaN"),
    "time backwards": ("0 0 0 0\n2e-12 0 2e-12 0\n1e-12 0 1e-12 0\n", "line 3: time is not strictly"),
    "repeated time": ("0 0 0 0\n0 1 0 1\n", "line 2: time is not strictly"),
    "scales differ": ("0 0 0 0\n1e-12 0 2e-12 0\n", "line 2: scale column 3 differs"),
    "one column": ("0\n1e-12\n", "needs a scale and at least one vector"),
    "bad header": ("time v(a) time\n0 0 0\n", r"no \(scale, value\) pair layout"),
    "scale out of place": ("time v(a) v(b) time\n0 0 0 0\n", "repeated out of pair order"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_wrdata_garbled(tmp_path, case):
    text, message = GARBLED[case]
    path = _write(tmp_path / "garbled.txt", text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_wrdata_wrong_name_count():
    with pytest.raises(ValueError, match="2 names given for 3 vectors"):
        measure.read_wrdata(WRDATA, names=["ref", "div"])


# ----------------------------------------------------------------------------
# Crossings, periods and frequency
# ----------------------------------------------------------------------------

def test_crossings_of_a_triangle():
    # 0 V at 0 ps, 1 V at 100 ps, 0 V at 200 ps, 1 V at 300 ps
    time = np.array([0, 100, 200, 300]) * PS
    voltage = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(measure.crossings(time, voltage, 0.25, "rise"), [25 * PS, 225 * PS])
    np.testing.assert_allclose(measure.crossings(time, voltage, 0.25, "fall"), [175 * PS])


def test_crossing_on_a_sample_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.5, 1.0, 1.0])
    np.testing.assert_allclose(measure.crossings(time, voltage, 0.5), [1.0])


def test_crossings_of_a_sine():
    time = np.linspace(0, 1 * NS, 2001)
    voltage = 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * time)
    rise = measure.crossings(time, voltage, 0.35, "rise")
    fall = measure.crossings(time, voltage, 0.35, "fall")
    np.testing.assert_allclose(rise, np.arange(1, 5) * 200 * PS, atol=1e-16)
    np.testing.assert_allclose(fall, 100 * PS + np.arange(5) * 200 * PS, atol=1e-16)
    assert measure.mean_frequency(rise) == pytest.approx(5e9, rel=1e-6)


def test_periods_and_frequency():
    edges = np.array([0, 200, 410, 600]) * PS
    np.testing.assert_allclose(measure.periods(edges), np.array([200, 210, 190]) * PS)
    assert measure.mean_frequency(edges) == pytest.approx(5e9)


@pytest.mark.parametrize("time, voltage, message", [
    (None, [0, 1], "time is missing"),
    ([0, 1], None, "voltage is missing"),
    ([], [], "at least 2"),
    ([0, 1, 2], [0, 1], "differ in length"),
    ([0, 2, 1], [0, 1, 0], "not strictly increasing"),
    ([0, 1, 2], [0, np.nan, 1], "NaN"),
    ([0, 1, 2], ["0", "1", "0"], "numeric"),
    ([[0, 1], [2, 3]], [0, 1], "one-dimensional"),
])
def test_crossings_refusals(time, voltage, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(time, voltage, 0.5)


def test_crossings_bad_edge_and_level():
    with pytest.raises(ValueError, match="edge must be one of"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError, match="level must be finite"):
        measure.crossings([0, 1], [0, 1], np.nan)


@pytest.mark.parametrize("edges", [None, [], [1e-9], [2e-9, 1e-9], [0, np.nan]])
def test_periods_refusals(edges):
    with pytest.raises(ValueError):
        measure.periods(edges)
    with pytest.raises(ValueError):
        measure.mean_frequency(edges)


# ----------------------------------------------------------------------------
# REF to DIV delays and cycle counts
# ----------------------------------------------------------------------------

def test_delays_follow_latest_ref_edge():
    ref = np.array([0, 4000, 8000, 12000]) * PS
    div = np.array([190, 4250, 8120]) * PS
    np.testing.assert_allclose(measure.ref_to_div_delays(ref, div), np.array([190, 250, 120]) * PS)


def test_delays_drop_leading_div_edges():
    ref = np.array([1000, 5000, 9000]) * PS
    div = np.array([300, 1200, 5300]) * PS
    np.testing.assert_allclose(measure.ref_to_div_delays(ref, div), np.array([200, 300]) * PS)


def test_div_edge_on_a_ref_edge_has_zero_delay():
    ref = np.array([0, 4000, 8000]) * PS
    div = np.array([100, 4000, 8300]) * PS
    np.testing.assert_allclose(measure.ref_to_div_delays(ref, div), np.array([100, 0, 300]) * PS)


def test_two_div_edges_in_one_ref_period_is_a_slip():
    ref = np.array([0, 4000, 8000]) * PS
    div = np.array([200, 4100, 7900]) * PS
    with pytest.raises(ValueError, match="cycle slip or wrong ratio"):
        measure.ref_to_div_delays(ref, div)


def test_ref_period_without_div_edge_is_a_slip():
    ref = np.array([0, 4000, 8000, 12000]) * PS
    div = np.array([200, 8200]) * PS
    with pytest.raises(ValueError, match="no DIV edge in the REF period"):
        measure.ref_to_div_delays(ref, div)


def test_delays_refusals():
    with pytest.raises(ValueError, match="no DIV edge follows"):
        measure.ref_to_div_delays([5e-9], [1e-9, 2e-9])
    with pytest.raises(ValueError, match="REF edges is missing"):
        measure.ref_to_div_delays(None, [1e-9])
    with pytest.raises(ValueError, match="DIV edges needs at least 1"):
        measure.ref_to_div_delays([1e-9], [])
    with pytest.raises(ValueError, match="DIV edges is not strictly increasing"):
        measure.ref_to_div_delays([0.0], [2e-9, 1e-9])


def test_cycles_between_div_edges():
    clock = np.arange(0, 100) * 0.2 * NS + 10 * PS
    div = clock[[0, 20, 41, 60]] + 15 * PS
    assert list(measure.cycles_between(clock, div)) == [20, 21, 19]


def test_clock_edge_on_a_div_edge_ends_its_period():
    clock = np.arange(0, 30) * 1.0
    assert list(measure.cycles_between(clock, [0.5, 10.0, 20.0])) == [10, 10]
    assert list(measure.cycles_between(clock, [0.5, 10.5, 20.0])) == [10, 10]
    assert list(measure.cycles_between(clock, [0.5, 9.5, 20.0])) == [9, 11]


def test_cycles_between_needs_clock_on_both_sides():
    clock = np.arange(10, 100) * 0.2 * NS
    with pytest.raises(ValueError, match="do not span"):
        measure.cycles_between(clock, [1 * NS, 5 * NS])
    with pytest.raises(ValueError, match="do not span"):
        measure.cycles_between(clock, [5 * NS, 25 * NS])
    with pytest.raises(ValueError, match="at least 2"):
        measure.cycles_between(clock, [5 * NS])


# ----------------------------------------------------------------------------
# Held cycles
# ----------------------------------------------------------------------------

def test_held_cycles_counts_from_the_end():
    delays = np.array([300, 250, 192, 188, 240, 191, 189, 190]) * PS
    flags = [0, 0, 1, 1, 1, 1, 1, 1]
    assert measure.held_cycles(delays, 190 * PS, 24 * PS, flags) == 3


def test_held_cycles_needs_the_lock_flag():
    delays = np.full(6, 190 * PS)
    assert measure.held_cycles(delays, 190 * PS, 24 * PS, [1, 1, 1, 0, 1, 1]) == 2
    assert measure.held_cycles(delays, 190 * PS, 24 * PS, [1, 1, 1, 1, 1, 0]) == 0
    assert measure.held_cycles(delays, 190 * PS, 24 * PS, np.ones(6, dtype=bool)) == 6


def test_held_cycles_tolerance_is_two_sided_and_inclusive():
    # delays in ps, so the band edges are exact
    flags = [1, 1, 1]
    assert measure.held_cycles([166.0, 214.0, 190.0], 190.0, 24.0, flags) == 3
    assert measure.held_cycles([165.9, 214.0, 190.0], 190.0, 24.0, flags) == 2
    assert measure.held_cycles([190.0, 214.1, 190.0], 190.0, 24.0, flags) == 1
    assert measure.held_cycles([-190.0, -190.0, -190.0], 190.0, 24.0, flags) == 0


@pytest.mark.parametrize("delays, flags, tolerance, message", [
    ([1e-10, 2e-10], [1], 1e-11, "differ in length"),
    ([1e-10, 2e-10], [1, 0.7], 1e-11, "0 or 1 only"),
    ([1e-10, np.nan], [1, 1], 1e-11, "NaN"),
    ([], [], 1e-11, "at least 1"),
    ([1e-10], [1], -1e-11, "must not be negative"),
    ([1e-10], None, 1e-11, "lock flags is missing"),
])
def test_held_cycles_refusals(delays, flags, tolerance, message):
    with pytest.raises(ValueError, match=message):
        measure.held_cycles(delays, 1e-10, tolerance, flags)


# ----------------------------------------------------------------------------
# Sign of the correction
# ----------------------------------------------------------------------------

def test_period_sign_errors_of_a_right_dco():
    codes   = [71, 72, 72, 70, 71]
    periods = np.array([200.0, 199.9, 199.9, 200.2, 200.1]) * PS
    moved, wrong = measure.period_sign_errors(codes, periods)
    assert list(moved) == [1, 3, 4]
    assert list(wrong) == []


def test_period_sign_errors_of_a_wrong_dco():
    codes   = [71, 72, 72, 70, 71]
    periods = np.array([200.0, 200.1, 200.1, 199.8, 199.9]) * PS
    moved, wrong = measure.period_sign_errors(codes, periods)
    assert list(wrong) == [1, 3, 4]


def test_period_sign_errors_of_a_single_wrong_move_in_both_directions():
    up   = measure.period_sign_errors([64, 65, 65], np.array([200.0, 200.1, 200.1]) * PS)
    down = measure.period_sign_errors([65, 64, 64], np.array([200.0, 199.9, 199.9]) * PS)
    assert list(up[1]) == [1] and list(down[1]) == [1]


def test_period_that_does_not_move_counts_as_wrong():
    moved, wrong = measure.period_sign_errors([64, 66], [4e-9, 4e-9])
    assert list(moved) == [1] and list(wrong) == [1]


def test_period_sign_errors_without_moves():
    moved, wrong = measure.period_sign_errors([64, 64, 64], [4e-9, 3.9e-9, 4.1e-9])
    assert moved.size == 0 and wrong.size == 0


@pytest.mark.parametrize("codes, periods, message", [
    ([64, 65, 66], [4e-9, 4e-9], "differ in length"),
    ([64], [4e-9], "at least 2"),
    ([64, 65], [4e-9, -4e-9], "above 0"),
    ([64, np.nan], [4e-9, 4e-9], "NaN"),
    (None, [4e-9, 4e-9], "codes is missing"),
])
def test_period_sign_errors_refusals(codes, periods, message):
    with pytest.raises(ValueError, match=message):
        measure.period_sign_errors(codes, periods)


def _pi_codes(errors, kp, ki, sign, start=64.0):
    """Codes of a PI filter whose integrator has the given sign."""
    integrator, codes = start, [int(start)]
    for error in errors[:-1]:
        integrator += sign * ki * error
        codes.append(int(np.floor(integrator + kp * error + 0.5)))
    return codes


@pytest.mark.parametrize("lag", [1, -1])
def test_integrator_sign_of_a_right_and_a_wrong_pi(lag):
    errors = lag * np.array([18, 16, 14, 12, 10, 9, 8, 7, 6, 5, 5, 4, 3, 3, 2, 2, 1, 1, 0, 0])
    kp, ki = 0.3, 0.3 / 4
    assert measure.integrator_sign_error(_pi_codes(errors, kp, ki, 1), errors, kp, ki) is False
    assert measure.integrator_sign_error(_pi_codes(errors, kp, ki, -1), errors, kp, ki) is True


def test_integrator_check_fires_from_one_code():
    # ki times the errors summed between the first and last updates: 0.9, then
    # 1.0; the first error sets the first update and the last sets none
    kp, ki = 0.3, 0.1
    short = [6, 3, 3, 3, 6]
    assert measure.integrator_sign_error(_pi_codes(short, kp, ki, 1), short, kp, ki) is None
    reached = [6, 4, 3, 3, 6]
    assert measure.integrator_sign_error(_pi_codes(reached, kp, ki, 1), reached, kp, ki) is False


def test_integrator_that_does_not_move_counts_as_wrong():
    errors = [0, 5, 5, 5, 0]
    assert measure.integrator_sign_error([64, 64, 64, 64, 64], errors, 0.0, 0.1) is True


@pytest.mark.parametrize("codes, errors, kp, ki, message", [
    ([64, 65, 66, 67], [1, 1, 1], 0.3, 0.01, "differ in length"),
    ([64, 65], [1, 1], 0.3, 0.01, "at least 3"),
    ([64, 65, 66], [1, 1, 1], 0.3, 0.0, "ki > 0"),
    ([64, 65, 66], [1, 1, 1], -0.3, 0.01, "kp >= 0"),
    ([64, 65, 66], [1, np.inf, 1], 0.3, 0.01, "infinity"),
])
def test_integrator_sign_refusals(codes, errors, kp, ki, message):
    with pytest.raises(ValueError, match=message):
        measure.integrator_sign_error(codes, errors, kp, ki)


def _pi_loop(kp, ki, integrator_sign=1, proportional_sign=1, start=12.4, cycles=16, gain=0.8, lock=64.3):
    """Codes and decoded errors (in taps) of a PI loop around a DCO of the
    right sign. codes[n] holds over period n and is set by errors[n - 1]; a
    code above lock shortens the period, so the next DIV edge comes earlier."""
    phase, integrator, codes, errors = start, 64.0, [64], []
    for n in range(cycles):
        error = int(np.floor(phase))
        errors.append(error)
        integrator += integrator_sign * ki * error
        codes.append(int(np.floor(integrator + proportional_sign * kp * error + 0.5)))
        phase -= gain * (codes[n] - lock)
    return np.array(codes[:cycles]), np.array(errors)


@pytest.mark.parametrize("start", [12.4, -12.4])
def test_pi_sign_errors_of_a_right_pi(start):
    codes, errors = _pi_loop(0.3, 0.3 / 32, start=start)
    moved, wrong = measure.pi_sign_errors(codes, errors, 0.3, 0.3 / 32)
    assert moved.size >= 4
    assert wrong.size == 0


def test_pi_sign_errors_of_an_integrator_of_the_wrong_sign():
    # an integrator as strong as the proportional path, turned round
    codes, errors = _pi_loop(0.1, 0.1, integrator_sign=-1, cycles=10)
    moved, wrong = measure.pi_sign_errors(codes, errors, 0.1, 0.1)
    assert wrong.size > 0 and set(wrong) <= set(moved)


@pytest.mark.parametrize("start", [12.4, -12.4])
def test_pi_sign_errors_of_a_proportional_path_of_the_wrong_sign(start):
    kp, ki = 0.3, 0.3 / 32
    codes, errors = _pi_loop(kp, ki, proportional_sign=-1, start=start, cycles=8)
    # the DCO is right, so its own check passes every move
    periods = 200e-12 - 0.1e-12 * (codes - 64)
    moved, wrong = measure.period_sign_errors(codes, periods)
    assert moved.size >= 2 and wrong.size == 0
    moved, wrong = measure.pi_sign_errors(codes, errors, kp, ki)
    assert wrong.size > 0


def test_pi_sign_errors_follow_the_word_that_set_the_move():
    # errors[1] = +3 and errors[2] = +1 set codes[3]: the update is
    # 0.01 * 1 + 0.3 * (1 - 3) = -0.59, so a fall is right and a rise wrong
    # though both errors are late; the move into codes[1] is not checked
    errors = [3, 3, 1, 0]
    for step, expected in ((-1, []), (1, [3])):
        moved, wrong = measure.pi_sign_errors([60, 70, 70, 70 + step], errors, 0.3, 0.01)
        assert list(moved) == [3] and list(wrong) == expected


def test_pi_move_without_an_update_counts_as_wrong():
    moved, wrong = measure.pi_sign_errors([64, 64, 64, 65], [0, 0, 0, 0], 0.3, 0.01)
    assert list(moved) == [3] and list(wrong) == [3]


@pytest.mark.parametrize("codes, errors, kp, ki, message", [
    ([64, 65, 66, 67], [1, 1, 1], 0.3, 0.01, "differ in length"),
    ([64, 65], [1, 1], 0.3, 0.01, "at least 3"),
    ([64, 65, 66], [1, 1, 1], 0.0, 0.0, "not both zero"),
    ([64, 65, 66], [1, 1, 1], -0.3, 0.01, "kp >= 0"),
    ([64, 65, 66], [1, np.nan, 1], 0.3, 0.01, "NaN"),
])
def test_pi_sign_refusals(codes, errors, kp, ki, message):
    with pytest.raises(ValueError, match=message):
        measure.pi_sign_errors(codes, errors, kp, ki)


# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 3.0, -2.0], [-2.0, 3.0, 1.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == -2.0
    assert measure.worst(values, "abs") == 3.0


@pytest.mark.parametrize("values", [[-4.0, 3.0], [3.0, -4.0]])
def test_worst_magnitude_keeps_its_sign(values):
    assert measure.worst(values, "abs") == -4.0


@pytest.mark.parametrize("values", [[10.0, 14.0], [14.0, 10.0]])
def test_margin_in_both_orders(values):
    assert measure.margin(values, 16.0, "max") == 2.0
    assert measure.margin(values, 12.0, "max") == -2.0
    assert measure.margin(values, 4.0, "min") == 6.0
    assert measure.margin(values, 11.0, "min") == -1.0


def test_worst_refusals():
    with pytest.raises(ValueError, match="values is missing"):
        measure.worst(None, "max")
    with pytest.raises(ValueError, match="at least 1"):
        measure.worst([], "max")
    with pytest.raises(ValueError, match="NaN"):
        measure.worst([1.0, np.nan], "max")
    with pytest.raises(ValueError, match="kind must be one of"):
        measure.worst([1.0], "largest")
    with pytest.raises(ValueError, match="kind must be one of"):
        measure.margin([1.0], 2.0, "abs")
    with pytest.raises(ValueError, match="bound must be finite"):
        measure.margin([1.0], np.inf, "max")


def test_clean_rises_skip_a_kick_on_a_falling_edge():
    time = np.linspace(0, 1e-9, 10001)
    voltage = 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * time)
    # a kick lifts the node back over the level just after a falling crossing
    kick = (time > 0.102e-9) & (time < 0.106e-9)
    voltage = np.where(kick, 0.40, voltage)
    plain = measure.crossings(time, voltage, 0.35, "rise")
    clean = measure.clean_rises(time, voltage, 0.35, 0.175)
    assert plain.size == clean.size + 1
    assert np.allclose(np.diff(clean), 200e-12, rtol=1e-3)
    with pytest.raises(ValueError):
        measure.clean_rises(time, voltage, 0.35, 0.4)
