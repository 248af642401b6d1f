# ============================================================================
# test_flow_bench.py  Report parsing of the flow bench
# ============================================================================

from pathlib import Path

import pytest

from cedrin import flow_bench
from cedrin.flow_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Routing log
# ----------------------------------------------------------------------------

def test_route_takes_last_count():
    assert flow_bench.parse_route_violations(case("flow_route.log")) == 0


def test_route_left_violations():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow_bench.parse_route_violations(text) == 3


def test_route_without_count_fails():
    # the progress lines alone never count as a result
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(BenchError, match="no violation count"):
        flow_bench.parse_route_violations(text)


def test_route_empty_log_fails():
    with pytest.raises(BenchError):
        flow_bench.parse_route_violations("")


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slacks_in_ns():
    setup, hold = flow_bench.parse_slacks(case("flow_sta_slow.log"))
    assert setup == pytest.approx(-0.812406)
    assert hold == pytest.approx(0.021375)


def test_slacks_in_ns_units():
    text = case("flow_sta_slow.log").replace(" time 1ps", " time 1ns")
    text = text.replace("-812.406", "-0.812406").replace("21.375", "0.021375")
    assert flow_bench.parse_slacks(text) == pytest.approx((-0.812406, 0.021375))


def test_slacks_without_unit_fail():
    text = case("flow_sta_slow.log").replace(" time 1ps\n", "")
    with pytest.raises(BenchError, match="time units"):
        flow_bench.parse_slacks(text)


def test_slacks_without_hold_fail():
    text = case("flow_sta_slow.log").replace("worst slack min 21.375\n", "")
    with pytest.raises(BenchError, match="no worst hold"):
        flow_bench.parse_slacks(text)


def test_slacks_unconstrained_fail():
    # OpenSTA prints INF where no path is constrained
    text = case("flow_sta_slow.log").replace("worst slack max -812.406", "worst slack max INF")
    with pytest.raises(BenchError, match="not a number"):
        flow_bench.parse_slacks(text)


def test_slacks_printed_twice_fail():
    text = case("flow_sta_slow.log") + "worst slack min 3.000\n"
    with pytest.raises(BenchError, match="twice"):
        flow_bench.parse_slacks(text)


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_derate_both_ways():
    assert flow_bench.parse_derate(case("flow_sta.sdc")) == pytest.approx(5.0)


def test_derate_takes_smaller_margin():
    text = case("flow_sta.sdc").replace("-late 1.0500", "-late 1.0300")
    assert flow_bench.parse_derate(text) == pytest.approx(3.0)


def test_derate_split_by_delay_kind():
    text = case("flow_sta.sdc").replace("set_timing_derate -early 0.9500",
                                        "set_timing_derate -cell_delay -early 0.9500\n"
                                        "set_timing_derate -net_delay -early 0.9600")
    assert flow_bench.parse_derate(text) == pytest.approx(4.0)


def test_derate_late_only_fails():
    text = case("flow_sta.sdc").replace("set_timing_derate -early 0.9500\n", "")
    with pytest.raises(BenchError, match="no early or no late"):
        flow_bench.parse_derate(text)


def test_derate_garbled_fails():
    text = case("flow_sta.sdc").replace("-late 1.0500", "-late")
    with pytest.raises(BenchError):
        flow_bench.parse_derate(text)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_total_in_mw():
    assert flow_bench.parse_power(case("flow_sta_power.log")) == pytest.approx(0.602)


def test_power_without_total_fails():
    text = "\n".join(line for line in case("flow_sta_power.log").splitlines() if not line.startswith("Total"))
    with pytest.raises(BenchError, match="0 total lines"):
        flow_bench.parse_power(text)
