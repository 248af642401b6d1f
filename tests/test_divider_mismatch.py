# ============================================================================
# test_divider_mismatch.py  Divider mismatch bench: decks, seed logs, totals
# ============================================================================

import re
from pathlib import Path

import pytest

from cedrin import divider_mismatch as bench
from cedrin import loop_bench

ROOT = Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests" / "cases" / "divider_mismatch_seed1.log").read_text()
CELLS = (ROOT / "spice" / "div23.sp").read_text() + (ROOT / "spice" / "retime.sp").read_text()
LEVEL = (ROOT / "spice" / "divider.sp").read_text()


def seed(number, margin, wrong=0, late=0):
    return {"seed": number, "retime_margin_ps": margin, "wrong_ratios": wrong, "ratios_tested": 9,
            "late_errors": late, "short_low_ratios": 0, "cpu": 40.0}


# ----------------------------------------------------------------------------
# One seed's log
# ----------------------------------------------------------------------------

def test_a_clean_seed():
    result = bench.analyse(CASE)
    assert result["wrong_ratios"] == 0 and result["miscounted"] == []
    assert result["ratios_tested"] == 9
    assert result["late_errors"] == 0 and result["short_low_ratios"] == 0
    assert result["retime_margin_ps"] == pytest.approx(78.7568)


def test_a_miscount_in_a_ratio_line_is_counted():
    text = CASE.replace("ratio 19 at 6.3 GHz: 19 -1 -1", "ratio 19 at 6.3 GHz: 20 -1 -1")
    result = bench.analyse(text)
    assert result["wrong_ratios"] == 1 and result["miscounted"] == [19]


def test_the_deck_count_stands_where_the_lines_look_right():
    # a period that is not a whole count of input periods shows only in the figure
    result = bench.analyse(CASE.replace("wrong_ratios = 0", "wrong_ratios = 2"))
    assert result["wrong_ratios"] == 2 and result["miscounted"] == []


def test_only_measured_periods_are_read():
    # with two periods measured, every ratio's second count of -1 is a miscount
    assert bench.analyse(CASE, measured=2)["wrong_ratios"] == 9


def test_the_retiming_margin_is_the_deck_figure():
    text = CASE.replace("retime_margin_ps = 78.7568", "retime_margin_ps = 12.5")
    assert bench.analyse(text)["retime_margin_ps"] == pytest.approx(12.5)


@pytest.mark.parametrize("old, new", [
    ("retime_margin_ps = 78.7568\n", ""),
    ("wrong_ratios = 0", "wrong_ratios = nan"),
    ("late_errors = 0\n", "late_errors = 0\nlate_errors = 0\n"),
    ("retime_margin_ps = 78.7568", "retime_margin_ps = 1e+12"),
    ("ratio 24 at 6.3 GHz: 24 -1 -1, high 8 low 16, P changed 2.2 input periods after DIV rose\n", ""),
    ("ratio 20 at 6.3 GHz: 20 -1 -1, high 8 low 12", "ratio 20 at 6.3 GHz: 20 -1, high 8 low 12"),
    ("ratio 21 at 6.3 GHz", "ratio 2l at 6.3 GHz"),
    ("ratio 18 at 6.3 GHz", "ratio 17 at 6.3 GHz"),
])
def test_a_missing_or_garbled_measurement_fails(old, new):
    assert old in CASE
    with pytest.raises(loop_bench.BenchError):
        bench.analyse(CASE.replace(old, new))


def test_an_empty_log_fails():
    with pytest.raises(loop_bench.BenchError):
        bench.analyse("")


# ----------------------------------------------------------------------------
# Totals over the seeds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_totals_take_the_least_margin_in_either_order(order):
    seeds = [seed(3, 70.25, wrong=1), seed(7, 60.5, late=2)]
    result = bench.totals([seeds[index] for index in order])
    assert result["retime_margin_ps"] == 60.5 and result["retime_margin_seed"] == 7
    assert result["wrong_ratios"] == 1 and result["late_errors"] == 2
    assert result["ratios_tested"] == 18 and result["seeds"] == 2


def test_totals_without_a_seed_fail():
    with pytest.raises(loop_bench.BenchError):
        bench.totals([])


def test_the_seed_line_names_its_figures():
    line = bench.seed_line(seed(4, 61.04, wrong=1))
    assert line.startswith("seed 4: 1 wrong ratios,") and "61.0 ps" in line and "40 s CPU" in line
    # a seed line must not read as a figure
    assert not re.match(r"\s*[A-Za-z_]\w*\s*=", line)


# ----------------------------------------------------------------------------
# Decks and cells
# ----------------------------------------------------------------------------

def test_the_seed_cells_cover_every_divider_finfet():
    cells, top, count = bench.seed_cells(CELLS, LEVEL, 3)
    assert count == loop_bench.device_count(CELLS + LEVEL, "divider") == 212
    assert top == "divider__mm3_0"
    copies = cells.split("mismatch copies")[1]
    assert len(re.findall(r"delvtrand=", copies)) == 212
    other, _, _ = bench.seed_cells(CELLS, LEVEL, 4)
    assert re.findall(r"delvtrand=\S+", other) != re.findall(r"delvtrand=\S+", cells)


def test_a_divider_with_no_finfets_fails():
    empty = ".subckt divider VDD VSS CK P0 P1 P2 P3 DIV DIV_LATE\nC1 DIV VSS 1f\n.ends divider\n"
    with pytest.raises(loop_bench.BenchError):
        bench.seed_cells("", empty, 1)


def test_the_seed_deck_takes_the_header_cells_and_copy():
    deck = bench.seed_deck(bench.DECK.read_text(), "/run/header.spice", "/run/cells.spice", "divider__mm5_0", 5)
    assert deck.startswith("Cedrin divider mismatch bench, seed 5,")
    assert ".include /run/header.spice\n" in deck and ".include /run/cells.spice\n" in deck
    assert "cwire=0.15f" not in deck and "../spice/divider.sp" not in deck
    assert ".param periods=1 settle=0\n" in deck
    assert re.search(r"(?m)^Xdut .* div div_late\s+divider__mm5_0$", deck)


@pytest.mark.parametrize("line", [r"(?m)^Xdut .*\n", r"(?m)^\.param periods=.*\n", r"(?m)^\.include \.\./spice/divider\.sp\n"])
def test_a_changed_divider_deck_fails(line):
    deck = re.sub(line, "", bench.DECK.read_text())
    with pytest.raises(loop_bench.BenchError):
        bench.seed_deck(deck, "h", "c", "divider__mm1_0", 1)
