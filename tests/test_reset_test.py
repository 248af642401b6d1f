# ============================================================================
# test_reset_test.py  Icarus reset test, product and planted fault
# ============================================================================

import shutil
import subprocess
from pathlib import Path

from cedrin import logic_bench

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "cal_sum_clear_deleted.patch"
RUN_LIMIT_S = 600


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not installed, so the reset test cannot run"
    return path


def reset_test_log(source, folder):
    """Builds the reset test from source's rtl/ and tb/ and returns its log.
    A compile warning fails the build."""
    program = folder / "reset_test.vvp"
    files = [source / "rtl" / path.name for path in logic_bench.RTL] + [source / "tb" / "reset_test.sv"]
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "reset_test", "-o", str(program),
                            *map(str, files)], cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0 and program.exists(), build.stdout + build.stderr
    assert build.stdout + build.stderr == "", build.stdout + build.stderr

    done = subprocess.run([tool("vvp"), "-n", str(program)], cwd=folder, capture_output=True, text=True,
                          timeout=RUN_LIMIT_S)
    (folder / "reset_test.log").write_text(done.stdout + done.stderr)
    return done.stdout


# ----------------------------------------------------------------------------
# Product
# ----------------------------------------------------------------------------

def test_product_locks_with_no_unknown_output(tmp_path):
    text = reset_test_log(ROOT, tmp_path)
    assert logic_bench.parse_reset(text) == 0, text
    assert logic_bench.parse_reset_lock(text), text
    assert "FAILED" not in text


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

def test_cal_sum_clear_deleted_shows_unknown_outputs(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    (copy / "tb").mkdir()
    shutil.copy2(ROOT / "tb" / "reset_test.sv", copy / "tb" / "reset_test.sv")
    assert FAULT.read_text().startswith("Deliberate test bug")

    applied = subprocess.run([tool("patch"), "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (copy / "rtl" / "cedrin_loop.sv").read_text() != (ROOT / "rtl" / "cedrin_loop.sv").read_text()

    text = reset_test_log(copy, tmp_path)
    assert logic_bench.parse_reset(text) > 0, text
    assert "reset test FAILED" in text
