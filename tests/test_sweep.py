# ============================================================================
# test_sweep.py  Job plans and records of the runs outside CI
# ============================================================================

import csv

import pytest

from cedrin import sweep


def test_slices_cover_every_seed_once():
    parts = sweep.slices(100, 3)
    assert parts == ["1-34", "35-67", "68-100"]
    assert sweep.slices(2, 4) == ["1-1", "2-2"]


def test_plans():
    wire2 = {(entry["bench"], entry["corner"]) for entry in sweep.plan("wire2")}
    assert ("loop", "ss_w2") in wire2 and ("model", "ff_w2") in wire2 and ("tdc_mismatch", "ff_w2") in wire2
    long = sweep.plan("mismatch100", seeds=100, parts=2)
    assert [entry["seeds"] for entry in long if entry["bench"] == "divider_mismatch"] == ["1-50", "51-100"]
    hot = next(entry for entry in sweep.plan("crossings") if entry["name"] == "loop_fast_hot_low")
    assert hot["corner"] == "ff" and hot["at"] == ("vdd=0.665", "temp=125")
    words = sweep.command(hot, "out")
    assert words[words.index("--corner") + 1] == "ff" and words.count("--at") == 2
    with pytest.raises(sweep.SweepError):
        sweep.plan("nokit")


def test_figures_and_seed_lines():
    text = "span_min_ps = 301.5\n# comment = 3\nseed 4: span 310.2 ps\nspan_min_ps = 288\nnot = a number\n"
    assert sweep.figures(text) == {"span_min_ps": 288.0}
    assert sweep.seed_lines(text) == [(4, "span 310.2 ps")]


def test_record_keeps_failures(tmp_path):
    good, bad = tmp_path / "good.log", tmp_path / "bad.log"
    good.write_text("divider_mismatch ss: seeds=10\n")
    (tmp_path / "good" / "spec" / "tdc_mismatch" / "ff").mkdir(parents=True)
    (tmp_path / "good" / "spec" / "tdc_mismatch" / "ff" / "command.log").write_text("seeds = 10\nseed 1: wrong 0\n")
    bad.write_text("divider_mismatch bench stopped: ngspice failed\n")
    results = [{**sweep.job("a", "tdc_mismatch", "ff"), "status": 0, "log": good},
               {**sweep.job("b", "divider_mismatch", "ss", seeds="1-5"), "status": 1, "log": bad},
               {**sweep.job("c", "loop", "ss", ("temp=-40",)), "status": 2, "log": tmp_path / "missing.log"}]
    path = tmp_path / "out.csv"
    sweep.record("mismatch100", results, path)
    rows = list(csv.reader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    status = {row[0]: row[5] for row in rows[1:] if row[4] == "status"}
    assert status == {"a": "0", "b": "1", "c": "2"}
    assert ["a", "tdc_mismatch", "ff", "", "seeds", "10", ""] in rows
    assert ["a", "tdc_mismatch", "ff", "", "seed 1", "", "wrong 0"] in rows
    assert any(row[0] == "c" and row[2] == "ss temp=-40" for row in rows)
