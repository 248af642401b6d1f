# ============================================================================
# test_model.py  Real-number model runner and plant
# ============================================================================

import csv
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cedrin import model_build

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "tests" / "cases" / "model_fit_tt.txt"
FIGURE = re.compile(r"(?m)^([a-z_0-9]+) = (\S+)$")
TIMEOUT_S = 300

# Preset start of the recorded tt transistor run
PRESETS = ["+coarse=22", "+fine=71", "+kp=77", "+ki=77", "+lock_count=8", "+start_ps=125"]

TAP_PS       = 6.92
OFFSET_PS    = -16.7
SET_POINT_PS = OFFSET_PS + 32.5 * TAP_PS


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model():
    with model_build.held():
        result = subprocess.run(model_build.COMMAND, capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    return model_build.BINARY


def run(model, *arguments, fit=FIT):
    result = subprocess.run([str(model), f"+fit={fit}", *arguments],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def rows(path):
    with open(path, newline="") as stream:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]


# ----------------------------------------------------------------------------
# Fit file
# ----------------------------------------------------------------------------

def test_fit_file_matches_its_generator():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "tt_test_fit.py")],
                            capture_output=True, text=True, check=True)
    assert result.stdout == FIT.read_text()


# ----------------------------------------------------------------------------
# Step case at tt from presets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step_ps", [100.0, -60.0])
def test_step_locks_and_settles_with_the_right_sign(model, tmp_path, step_ps):
    table = tmp_path / "step.csv"
    result, figures = run(model, "+case=step", *PRESETS, f"+step_ps={step_ps}", "+after=300", f"+csv={table}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert 0 < figures["lock_cycle"] < 100
    assert figures["assertion_failures"] == 0
    assert figures["slips"] == 0
    assert "cpu_s" in figures

    # The reference moves later by the step, so DIV reads early by as much
    jump = figures["first_error_after_step_ps"] - figures["error_before_step_ps"]
    assert jump == pytest.approx(-step_ps, abs=2.0)

    # The first correction slows the DCO after a positive step
    cycles = rows(table)
    step_cycle = int(figures["step_cycle"])
    before = cycles[step_cycle - 1]["fine"]
    after = cycles[step_cycle + 2]["fine"]
    assert (after - before) * step_ps < 0

    assert 0 < figures["settle_cycles"] < 120
    assert abs(figures["final_error_ps"]) < TAP_PS
    assert figures["lock_at_end"] == 1


def test_first_tdc_code_of_a_preset_start(model, tmp_path):
    # 125 ps late on the middle of code 32: floor((125 + 208.2 + 16.7) / 6.92)
    table = tmp_path / "start.csv"
    result, _ = run(model, "+case=step", *PRESETS, "+settle=4", "+after=2", f"+csv={table}")
    assert result.returncode == 0, result.stdout + result.stderr
    first = rows(table)[0]
    assert first["tdc_code"] == 50
    assert first["phase_error_s"] * 1e12 == pytest.approx(125.0, abs=0.5)


def test_open_loop_frequency_step_ramps_the_phase(model, tmp_path):
    # With no gain the DIV period is 20 / f; 0.1% faster is 4 ps earlier a cycle
    table = tmp_path / "ramp.csv"
    result, figures = run(model, "+case=step", "+coarse=22", "+fine=71", "+kp=0", "+ki=0",
                          "+settle=20", "+step_ps=0", "+factor_step=0.001", "+after=20", f"+csv={table}")
    assert result.returncode == 0, result.stdout + result.stderr
    cycles = rows(table)
    step_cycle = int(figures["step_cycle"])
    late = [row["phase_error_s"] * 1e12 for row in cycles[step_cycle + 4:step_cycle + 14]]
    slopes = [b - a for a, b in zip(late, late[1:])]
    assert slopes == pytest.approx([-4000.0 * 0.001 / 1.001] * len(slopes), abs=0.01)


def test_jitter_follows_the_seed(model, tmp_path):
    tables = []
    for n, seed in enumerate((3, 3, 4)):
        table = tmp_path / f"jitter_{n}.csv"
        result, _ = run(model, "+case=step", *PRESETS, "+jitter_fs=300", f"+seed={seed}",
                        "+after=50", f"+csv={table}")
        assert result.returncode == 0, result.stdout + result.stderr
        tables.append([row["phase_error_s"] for row in rows(table)])
    assert tables[0] == tables[1]
    assert tables[0] != tables[2]


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------

def test_cold_start_locks_within_the_specification(model):
    result, figures = run(model, "+case=cold", "+ratio=20")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "cal_fail" not in figures
    assert 0 < figures["lock_us"] < 20
    assert figures["assertion_failures"] == 0


def test_cold_start_with_a_short_fine_range_fails_calibration(model, tmp_path):
    # A tenth of the fine range is about 13 codes, under one band step
    lines = []
    for line in FIT.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "band":
            low, high = float(fields[3]), float(fields[4])
            line = f"band {fields[1]} {fields[2]} {low:.7e} {low + (high - low) / 10:.7e}"
        lines.append(line)
    path = tmp_path / "short_fine.txt"
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(model, "+case=cold", "+ratio=20", fit=path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cal_fail"] == 1
    assert "lock_us" not in figures


# ----------------------------------------------------------------------------
# Temperature ramp
# ----------------------------------------------------------------------------

def test_fast_ramp_steps_the_coarse_bank_without_a_slip(model):
    # -40 to 125 C moves the DCO by 7.3%, about 1.4 band steps at 5 GHz
    result, figures = run(model, "+case=ramp", "+ramp_ms=0.2")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["slips"] == 0
    assert figures["coarse_steps"] >= 1
    assert figures["ramp_peak_error_ui"] < 0.2
    assert figures["cycles"] > 0.2e-3 / 4e-9


# ----------------------------------------------------------------------------
# Timing with temperature and the divider limit
# ----------------------------------------------------------------------------

# tap, offset, calibration offset, reference buffer and divider delays
TIMING_LINES = ["timing -40 7.60e-12 -18.0e-12 -19.0e-12 15.0e-12 17.0e-12",
                "timing 125 6.40e-12 -15.0e-12 -16.0e-12 17.5e-12 19.5e-12"]


def with_lines(tmp_path, lines, name="timed.txt"):
    path = tmp_path / name
    path.write_text(FIT.read_text() + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("temp_c, tap_ps", [(-40, 7.60), (25, TAP_PS), (125, 6.40), (-7.5, 0.5 * (7.60 + TAP_PS)),
                                            (75, 0.5 * (TAP_PS + 6.40))])
def test_tap_follows_the_temperature_between_the_fitted_points(model, tmp_path, temp_c, tap_ps):
    result, figures = run(model, "+case=cold", "+ratio=20", f"+temp_c={temp_c}", fit=with_lines(tmp_path, TIMING_LINES))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["tdc_tap_now_ps"] == pytest.approx(tap_ps, abs=1e-4)
    assert 0 < figures["lock_us"] < 20


def test_a_file_without_timing_holds_the_corner_tap(model):
    result, figures = run(model, "+case=cold", "+ratio=20", "+temp_c=-40")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["tdc_tap_now_ps"] == pytest.approx(TAP_PS, abs=1e-4)


def test_the_ramp_ends_on_the_hot_tap(model, tmp_path):
    result, figures = run(model, "+case=ramp", "+ramp_ms=0.2", fit=with_lines(tmp_path, TIMING_LINES))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["tdc_tap_now_ps"] == pytest.approx(6.40, abs=1e-4)
    assert figures["slips"] == 0 and figures["lock_losses"] == 0


def test_divider_limit_comes_from_the_fit(model, tmp_path):
    # the band search passes 5.2 GHz at ratio 20 in this fit
    result, figures = run(model, "+case=cold", "+ratio=20", fit=with_lines(tmp_path, ["divider_max_hz 4.5e9"]))
    assert result.returncode != 0
    assert "above the divider's 4.50 GHz" in result.stdout
    assert figures["assertion_failures"] > 0


@pytest.mark.parametrize("lines, message", [
    (TIMING_LINES[:1], "timing record at 125 C is missing"),
    (TIMING_LINES + TIMING_LINES[:1], "bad timing record"),
    (["timing 25 7.60e-12 -18.0e-12 -19.0e-12 15.0e-12 17.0e-12", TIMING_LINES[1]], "matches no end"),
    ([TIMING_LINES[0] + " 1", TIMING_LINES[1]], "bad timing record"),
    ([TIMING_LINES[0].replace("7.60e-12", "70e-12"), TIMING_LINES[1]], "tdc_tap_s 7e-11 at -40 C is out of range"),
    (["divider_max_hz 6.3e9", "divider_max_hz 6.3e9"], "repeated divider_max_hz"),
    (["divider_max_hz 63"], "divider_max_hz 63 is out of range"),
])
def test_bad_timing_or_limit_fails(model, tmp_path, lines, message):
    result, figures = run(model, "+case=cold", fit=with_lines(tmp_path, lines))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "cycles" not in figures


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def garbled(tmp_path, old, new):
    text = FIT.read_text()
    assert old in text
    path = tmp_path / "fit.txt"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("band    25  22  4.7582450e+09", "band    25  22  4.7582450e+09x", "bad band record"),
    ("fine   71", "fine   71  0.5  0.5 #", "bad fine record"),
    ("fine   64  ", "# fine   64  ", "fine record 64 is missing"),
    ("tdc_tap_s ", "tdc_tap ", "unknown record"),
    ("dco_temps  -40  25  125", "dco_temps  125  25  -40", "dco_temps must rise"),
])
def test_garbled_fit_file_fails(model, tmp_path, old, new, message):
    result, figures = run(model, "+case=cold", fit=garbled(tmp_path, old, new))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "cycles" not in figures


def test_missing_fit_file_fails(model, tmp_path):
    result, _ = run(model, "+case=cold", fit=tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot be opened" in result.stdout + result.stderr


@pytest.mark.parametrize("argument", ["+case=nokase", "+ratio=2x", "+ratio=40", "+step_ps=abc"])
def test_bad_argument_fails(model, argument):
    arguments = [argument] if argument.startswith("+case") else ["+case=step", argument]
    result, _ = run(model, *arguments)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Plant alone in Icarus
# ----------------------------------------------------------------------------

def test_plant_known_answers_in_icarus(tmp_path):
    binary = tmp_path / "plant_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                    str(ROOT / "model" / "cedrin_plant.sv"), str(ROOT / "model" / "plant_bench.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+fit={FIT}"],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    # floor(16.7 / 6.92) and floor((200 + 16.7) / 6.92)
    assert figures["cal_offset_code"] == 2
    assert figures["cal_period_code"] == 31
    assert figures["ref_period_ps"] == pytest.approx(4000.0, abs=0.01)
    assert figures["ref_high_ps"] == pytest.approx(2000.0, abs=0.01)
    assert figures["div_period_ps"] == pytest.approx(4000.0, abs=0.01)
    assert figures["div_high_ps"] == pytest.approx(1600.0, abs=0.01)
    assert figures["div_period_n24_ps"] == pytest.approx(4800.0, abs=0.01)
    assert figures["dco_cold_ghz"] == pytest.approx(5.15, abs=1e-5)
    assert figures["dco_warm_ghz"] == pytest.approx(5.0 * (1 - 0.045 * 0.5), abs=1e-5)
    assert figures["assertion_failures"] == 0
