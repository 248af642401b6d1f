# ============================================================================
# test_logic_bench.py  Log parsing and tool checks of the logic bench
# ============================================================================

import pytest

from cedrin import logic_bench
from cedrin.logic_bench import BenchError

CASE_LOG = """\
cold_lock_us = 7.09
check cold_20: pass locks within 20 us at N = 20 (7.09 us)
check cold_20: FAIL calibrated alpha 0.2000 within 0.10 to 0.15
check cold_20: pass no model assertion (0)
case cold_20 checks = 3 failed = 1
- logic_bench.sv:400: Verilog $finish
"""


# ----------------------------------------------------------------------------
# Case logs
# ----------------------------------------------------------------------------

def test_case_counts_and_misses():
    checks, misses = logic_bench.parse_case("cold_20", CASE_LOG)
    assert checks == 3
    assert misses == ["calibrated alpha 0.2000 within 0.10 to 0.15"]


def test_case_all_pass():
    text = CASE_LOG.replace("FAIL", "pass").replace("failed = 1", "failed = 0")
    assert logic_bench.parse_case("cold_20", text) == (3, [])


def test_case_without_summary_fails():
    text = "\n".join(line for line in CASE_LOG.splitlines() if not line.startswith("case "))
    with pytest.raises(BenchError, match="no summary"):
        logic_bench.parse_case("cold_20", text)


def test_case_summary_disagreeing_fails():
    # a check line lost from the log, as from a crash between checks
    text = CASE_LOG.replace("check cold_20: pass no model assertion (0)\n", "")
    with pytest.raises(BenchError, match="disagrees"):
        logic_bench.parse_case("cold_20", text)


def test_case_of_another_name_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_case("cold_16", CASE_LOG)


def test_case_with_no_check_fails():
    with pytest.raises(BenchError, match="no check"):
        logic_bench.parse_case("crossing", "case crossing checks = 0 failed = 0\n")


def test_garbled_check_line_fails():
    text = CASE_LOG.replace("check cold_20: FAIL", "check cold_20: FIAL")
    with pytest.raises(BenchError):
        logic_bench.parse_case("cold_20", text)


# ----------------------------------------------------------------------------
# Reset test log
# ----------------------------------------------------------------------------

def test_reset_count():
    text = "unknown output: instance 1 bit 3 at 6000 ps, reg_addr 1\nunknown_outputs = 3\n"
    assert logic_bench.parse_reset(text) == 3


def test_reset_missing_or_garbled_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_reset("reset_test.sv:90: $finish called\n")
    with pytest.raises(BenchError):
        logic_bench.parse_reset("unknown_outputs = x\n")
    with pytest.raises(BenchError):
        logic_bench.parse_reset("unknown_outputs = 0\nunknown_outputs = 0\n")


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def test_missing_tool_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    with pytest.raises(BenchError, match="iverilog"):
        logic_bench.main()
