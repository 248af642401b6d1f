# ============================================================================
# test_tdc_mismatch.py  TDC transitions, span, DNL and set points
# ============================================================================

import numpy as np
import pytest

from cedrin import mismatch, tdc_mismatch as tdc

TAP = 5e-12


def approx(value):
    """Times to a hundredth of a femtosecond; pytest's default absolute
    tolerance of 1e-12 would pass any picosecond figure."""
    return pytest.approx(value, rel=1e-9, abs=1e-17)


def uniform():
    taps = TAP * np.arange(64)
    return taps, np.zeros(64), np.zeros(64)


# ----------------------------------------------------------------------------
# Transitions, span and DNL
# ----------------------------------------------------------------------------

def test_uniform_line_has_no_dnl():
    result = tdc.linearity(tdc.transitions(*uniform()))
    assert result["span"] == approx(64 * TAP)
    assert result["lsb"] == approx(TAP)
    assert result["dnl_max"] == pytest.approx(0, abs=1e-9)


def test_known_dnl_from_one_late_sampler():
    taps, clocks, set_points = uniform()
    # bit 20 turns over 2 ps late: code 20 widens and code 21 narrows by 0.4 LSB
    set_points[20] = 2e-12
    result = tdc.linearity(tdc.transitions(taps, clocks, set_points))
    assert result["span"] == approx(64 * TAP)
    assert result["dnl"][19] == pytest.approx(0.4)
    assert result["dnl"][20] == pytest.approx(-0.4)
    assert result["dnl_max"] == pytest.approx(0.4)


def test_late_clock_moves_a_transition_early():
    taps, clocks, set_points = uniform()
    clocks[20] = 2e-12
    points = tdc.transitions(taps, clocks, set_points)
    assert points[20] == approx(20 * TAP - 2e-12)
    result = tdc.linearity(points)
    assert result["dnl"][19] == pytest.approx(-0.4)
    assert result["dnl"][20] == pytest.approx(0.4)


def test_worst_dnl_in_either_order():
    taps, clocks, set_points = uniform()
    set_points[10], set_points[40] = 1e-12, -3e-12
    first = tdc.linearity(tdc.transitions(taps, clocks, set_points))["dnl_max"]
    set_points[10], set_points[40] = -3e-12, 1e-12
    second = tdc.linearity(tdc.transitions(taps, clocks, set_points))["dnl_max"]
    assert first == pytest.approx(0.6)
    assert second == pytest.approx(0.6)


def test_crossed_transitions_count_as_a_missing_code():
    taps, clocks, set_points = uniform()
    # bit 30 turns over 1 ps after bit 31: the popcount takes them in time
    # order, so the three codes from 30 are 2, 0.2 and 0.8 LSB wide
    set_points[30] = 6e-12
    result = tdc.linearity(tdc.transitions(taps, clocks, set_points))
    assert result["dnl"][28] == pytest.approx(0.0)
    assert result["dnl"][29] == pytest.approx(1.0)
    assert result["dnl"][30] == pytest.approx(-0.8)
    assert result["dnl"][31] == pytest.approx(-0.2)
    assert result["dnl_max"] == pytest.approx(1.0)


def test_span_grows_with_the_stop_skew():
    taps, clocks, set_points = uniform()
    # STOP reaches tap 0 16 ps after tap 63, so the span grows by 16 ps * 64/63,
    # and shrinks by as much when it runs the other way
    clocks = np.linspace(16e-12, 0, 64)
    result = tdc.linearity(tdc.transitions(taps, clocks, set_points))
    assert result["span"] == approx(64 * TAP + 64 / 63 * 16e-12)
    clocks = np.linspace(0, 16e-12, 64)
    result = tdc.linearity(tdc.transitions(taps, clocks, set_points))
    assert result["span"] == approx(64 * TAP - 64 / 63 * 16e-12)


def test_code_at_a_delay():
    points = tdc.transitions(*uniform())
    assert tdc.code_at(points, 32.5 * TAP) == 33
    assert tdc.code_at(points, -1e-12) == 0
    assert tdc.code_at(points, 1e-9) == 64


def test_missing_or_garbled_transitions_fail():
    taps, clocks, set_points = uniform()
    with pytest.raises(tdc.Failure, match="64 taps"):
        tdc.transitions(taps[:63], clocks, set_points)
    set_points[5] = np.nan
    with pytest.raises(tdc.Failure, match="not measured"):
        tdc.transitions(taps, clocks, set_points)
    with pytest.raises(tdc.Failure, match="64 finite"):
        tdc.linearity(np.zeros(10))
    with pytest.raises(tdc.Failure, match="spread"):
        tdc.linearity(np.zeros(64))


# ----------------------------------------------------------------------------
# Sampler set points
# ----------------------------------------------------------------------------

def test_set_point_inside_the_sweep():
    offsets = np.arange(9) * 1e-12
    passed = offsets > 3.2e-12
    # the decision turns between 3 and 4 ps
    assert tdc.set_point(offsets, passed) == approx(3.5e-12)


def test_set_point_counts_a_bubble():
    offsets = np.arange(9) * 1e-12
    # not passed at 2 ps and 4 ps, passed at 3 ps: half of each gap counts
    passed = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1], dtype=bool)
    assert tdc.set_point(offsets, passed) == approx(3.5e-12)


def test_set_point_on_uneven_offsets():
    offsets = np.array([0.0, 1.0, 1.25, 1.5, 3.0]) * 1e-12
    passed = np.array([0, 0, 0, 1, 1], dtype=bool)
    assert tdc.set_point(offsets, passed) == approx(1.375e-12)


def test_set_point_outside_the_sweep_fails():
    offsets = np.arange(5) * 1e-12
    with pytest.raises(tdc.Failure, match="does not hold"):
        tdc.set_point(offsets, np.ones(5, dtype=bool))
    with pytest.raises(tdc.Failure, match="does not hold"):
        tdc.set_point(offsets, np.zeros(5, dtype=bool))
    with pytest.raises(tdc.Failure, match="increasing"):
        tdc.set_point(offsets[::-1], np.array([0, 0, 1, 1, 1], dtype=bool))


def test_turn_spans_every_bubble():
    assert tdc.turn(np.array([0, 0, 1, 1], dtype=bool)) == (1, 2)
    assert tdc.turn(np.array([0, 1, 0, 0, 1, 1], dtype=bool)) == (0, 4)
    assert tdc.turn(np.ones(6, dtype=bool)) is None
    assert tdc.turn(np.array([0, 1, 1, 0], dtype=bool)) is None


def test_passed_bits_and_undecided_levels():
    vdd = 0.7
    levels = np.zeros(64)
    levels[0], levels[1], levels[2], levels[3] = vdd, 0.0, 0.0, vdd
    passed = tdc.passed_bits(levels, vdd)
    assert passed[:4].tolist() == [True, True, False, False]
    levels[5], levels[6], levels[7] = 0.3, 0.13, 0.57
    assert tdc.undecided(levels, vdd) == 1


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def line(stages=64):
    """A line of two-device stages under a top named tdc."""
    lines = [".subckt tdc_stage VDD VSS IN TAP CLK Q",
             "Np TAP IN VDD VDD pmos_lvt nfin=1 l=20n",
             "Nn TAP IN VSS VSS nmos_lvt nfin=1 l=20n",
             ".ends tdc_stage",
             ".subckt tdc VDD VSS START STOP"]
    lines += [f"Xstage{k} VDD VSS {'START' if k == 0 else f'tap{k - 1}'} tap{k} STOP q{k} tdc_stage"
              for k in range(stages)]
    return "\n".join(lines + [".ends tdc"]) + "\n"


def test_stage_copies_follow_the_tap_order():
    netlist = line()
    text, top, count = mismatch.apply(netlist, "tdc", 4)
    stages = tdc.stage_copies(text, top)
    assert len(stages) == 64 and len(set(stages)) == 64
    assert count == 2 * 64
    # each stage's copy carries its own draws
    body = text.split(f".subckt {stages[5]} ")[1].split(".ends")[0]
    assert "delvtrand=" in body


def test_stage_copies_refuse_a_short_line():
    text, top, _ = mismatch.apply(line(63), "tdc", 4)
    with pytest.raises(tdc.Failure, match="63 of the 64"):
        tdc.stage_copies(text, top)


# ----------------------------------------------------------------------------
# Sweep windows
# ----------------------------------------------------------------------------

def narrow_sweep(passed):
    """A narrow coarse sweep of four cycles, half a tap apart, whose samplers
    turn between the second and third cycle unless passed says otherwise."""
    offsets = np.tile(np.arange(4) * TAP / 2, (64, 1))
    # clock source times after each cycle's data edge
    groups = [3 * TAP + offsets[0], 4 * TAP + offsets[0]]
    return {"offsets": offsets, "passed": passed, "groups": groups}


def test_fine_groups_split_each_turn():
    passed = np.tile(np.array([0, 0, 1, 1], dtype=bool), (64, 1))
    groups, members = tdc.fine_groups(narrow_sweep(passed), 1)
    # one group a polarity, stepping across the turn in thirds of it
    assert len(groups) == 2
    assert members[:4] == [0, 1, 0, 1]
    steps = groups[1] - np.arange(tdc.FINE_STEPS) * tdc.LONG_PERIOD - tdc.DATA_EDGE
    assert steps == approx(4.5 * TAP + np.array([1, 2]) / 3 * TAP / 2)


@pytest.mark.parametrize("state", [True, False])
def test_transition_outside_the_window_fails(state):
    passed = np.tile(np.array([0, 0, 1, 1], dtype=bool), (64, 1))
    passed[37] = state
    with pytest.raises(tdc.Failure, match="stage 37: the set point lies outside the coarse sweep"):
        tdc.fine_groups(narrow_sweep(passed), 3)


def test_set_points_fail_outside_every_sweep():
    sweep = {"offsets": np.tile(np.arange(4) * 1e-12, (64, 1)),
             "passed": np.tile(np.array([0, 1, 1, 1], dtype=bool), (64, 1)),
             "lags": np.full((64, 4), 2e-12), "arrivals": np.full((64, 4), 30e-12)}
    points, turns = tdc.set_points_of([sweep], 2)
    assert points == approx(np.full(64, 0.5e-12))
    # the turn in source time adds the tap's arrival and takes off the clock's lag
    assert turns == approx(np.full(64, 28.5e-12))
    sweep["passed"][12] = False
    with pytest.raises(tdc.Failure, match="seed 2, stage 12: .* does not hold"):
        tdc.set_points_of([sweep], 2)
