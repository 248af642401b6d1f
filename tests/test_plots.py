# ============================================================================
# test_plots.py  PNG plots and their CSV input
# ============================================================================

import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cedrin import plots

ROOT      = Path(__file__).resolve().parent.parent
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
MAX_BYTES = 100_000


def _check_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_MAGIC)
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (600, 400)
    assert len(data) < MAX_BYTES
    assert b"cedrin.plots" in data


def _bands():
    return [(code, 6.6 - 0.09 * code, 6.44 - 0.09 * code) for code in range(32)]


def _lock_run():
    time_ns = np.arange(40) * 4.0
    delay_ps = 190 + 100 * np.exp(-time_ns / 30) * np.cos(time_ns / 10)
    fine_code = np.round(64 + 10 * np.exp(-time_ns / 30))
    lock = (time_ns > 110).astype(int)
    return time_ns, delay_ps, fine_code, lock


def _write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def test_tuning_curve_png(tmp_path):
    png = tmp_path / "tuning.png"
    plots.tuning_curve(_bands(), png)
    _check_png(png)


def test_lock_transient_png(tmp_path):
    png = tmp_path / "lock.png"
    plots.lock_transient(*_lock_run(), png, set_point_ps=190)
    _check_png(png)


def test_lock_spans_follow_the_flag():
    time = np.array([0.0, 4.0, 8.0, 12.0, 16.0])
    spans = plots._lock_spans(time, np.array([0, 1, 1, 0, 1], dtype=bool))
    assert spans == [(4.0, 12.0), (16.0, 20.0)]


@pytest.mark.parametrize("bands, message", [
    ([], "missing or empty"),
    ([(0, 6.0)], "three numbers"),
    ([(0, 6.0, "x")], "three numbers"),
    ([(0, 6.0, 5.9), (0, 5.9, 5.8)], "repeated"),
    ([(0.5, 6.0, 5.9)], "whole numbers"),
    ([(0, np.nan, 5.9)], "NaN"),
])
def test_tuning_curve_refusals(tmp_path, bands, message):
    with pytest.raises(ValueError, match=message):
        plots.tuning_curve(bands, tmp_path / "tuning.png")
    assert not (tmp_path / "tuning.png").exists()


def test_lock_transient_refusals(tmp_path):
    time_ns, delay_ps, fine_code, lock = _lock_run()
    png = tmp_path / "lock.png"
    with pytest.raises(ValueError, match="0 or 1 only"):
        plots.lock_transient(time_ns, delay_ps, fine_code, lock * 0.7, png)
    with pytest.raises(ValueError, match="where 40 are expected"):
        plots.lock_transient(time_ns, delay_ps[:-1], fine_code, lock, png)
    with pytest.raises(ValueError, match="not strictly increasing"):
        plots.lock_transient(time_ns[::-1], delay_ps, fine_code, lock, png)
    assert not png.exists()


# ----------------------------------------------------------------------------
# CSV input and command line
# ----------------------------------------------------------------------------

def test_command_line_tuning(tmp_path):
    csv_path = _write_csv(tmp_path / "bands.csv", plots.TUNING_COLUMNS, _bands())
    png = tmp_path / "bands.png"
    assert plots.main(["tuning", str(csv_path), str(png)]) == 0
    _check_png(png)


def test_command_line_lock_module(tmp_path):
    csv_path = _write_csv(tmp_path / "lock.csv", plots.LOCK_COLUMNS, zip(*_lock_run()))
    png = tmp_path / "lock.png"
    result = subprocess.run(
        [sys.executable, "-m", "cedrin.plots", "lock", str(csv_path), str(png), "--set-point-ps", "190"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    _check_png(png)


GARBLED = {
    "empty": ("", "empty file"),
    "no header": ("0,6.6,6.44\n1,6.5,6.35\n", "lacks column"),
    "header only": ("coarse,f_fine0_ghz,f_fine127_ghz\n", "header but no data"),
    "text cell": ("coarse,f_fine0_ghz,f_fine127_ghz\n0,6.6,fast\n", "line 2: f_fine127_ghz is not a number"),
    "short row": ("coarse,f_fine0_ghz,f_fine127_ghz\n0,6.6,6.44\n1,6.5\n", "line 3: 2 fields where 3"),
    "nan": ("coarse,f_fine0_ghz,f_fine127_ghz\n0,nan,6.44\n", "line 2: f_fine0_ghz is NaN"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_csv(tmp_path, case):
    text, message = GARBLED[case]
    csv_path = tmp_path / "bands.csv"
    csv_path.write_text(text, encoding="utf-8")
    with pytest.raises(ValueError, match=message):
        plots.read_csv(csv_path, plots.TUNING_COLUMNS)
    with pytest.raises(SystemExit) as stop:
        plots.main(["tuning", str(csv_path), str(tmp_path / "bands.png")])
    assert stop.value.code == 2
    assert not (tmp_path / "bands.png").exists()


def test_missing_csv(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        plots.read_csv(tmp_path / "absent.csv", plots.LOCK_COLUMNS)
