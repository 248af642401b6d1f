#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Logic bench closed around the real-number model
# ============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = [ROOT / "rtl" / name for name in ("cedrin_pkg.sv", "cedrin_reg.sv", "cedrin_sync.sv",
                                         "cedrin_reset_sync.sv", "cedrin_add.sv", "cedrin_ones.sv",
                                         "cedrin_loop.sv", "cedrin_ctrl.sv")]
PLANT = ROOT / "model" / "cedrin_plant.sv"
BENCH = ROOT / "tb" / "logic_bench.sv"
RESET_TEST = ROOT / "tb" / "reset_test.sv"
FIT = ROOT / "tests" / "cases" / "model_fit_tt.txt"
SHORT_BAND_FIT = ROOT / "tests" / "cases" / "model_fit_short_band.txt"

CASES = ("reset_start", "cold_16", "cold_20", "cold_24", "offset_sweep", "cal_fail_low", "cal_fail_high", "ratio_write",
         "drift_step", "drift_sparse", "broken_run", "trial_mid", "trial_error", "crossing", "frequency_step",
         "first_step", "restart_kept", "lock_count", "ring_stop", "step_rescale")
CASE_FITS = {"first_step": SHORT_BAND_FIT}
TOOLS = ("verilator", "iverilog", "vvp")
CASE_LIMIT_S = 600          # a hung simulation is a failure, never a pass

CHECK = re.compile(r"^check (\w+): (pass|FAIL) (.*)$")
SUMMARY = re.compile(r"^case (\w+) checks = (\d+) failed = (\d+)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
LOCK_REACHED = re.compile(r"^lock_reached = (yes|no)$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def parse_case(name, text):
    """Checks and misses of one case. A log without its summary line, or
    whose summary disagrees with its check lines, raises BenchError."""
    checks, misses = 0, []
    summary = None
    for line in text.splitlines():
        if match := CHECK.match(line):
            if match.group(1) != name:
                raise BenchError(f"case {name} printed a check of case {match.group(1)}")
            checks += 1
            if match.group(2) == "FAIL":
                misses.append(match.group(3))
        elif match := SUMMARY.match(line):
            if match.group(1) != name or summary is not None:
                raise BenchError(f"case {name} printed a stray summary line: {line}")
            summary = (int(match.group(2)), int(match.group(3)))
    if summary is None:
        raise BenchError(f"case {name} printed no summary line")
    if summary != (checks, len(misses)):
        raise BenchError(f"case {name}: summary {summary} disagrees with {checks} checks and {len(misses)} misses")
    if checks == 0:
        raise BenchError(f"case {name} ran no check")
    return checks, misses


def parse_reset(text):
    """unknown_outputs of the reset test; a missing line raises BenchError."""
    values = [int(match.group(1)) for line in text.splitlines() if (match := UNKNOWN.match(line))]
    if len(values) != 1:
        raise BenchError(f"the reset test printed {len(values)} unknown_outputs lines")
    return values[0]


def parse_reset_lock(text):
    """Whether the reset test's product instance held lock; a missing line
    raises BenchError."""
    values = [match.group(1) == "yes" for line in text.splitlines() if (match := LOCK_REACHED.match(line))]
    if len(values) != 1:
        raise BenchError(f"the reset test printed {len(values)} lock_reached lines")
    return values[0]


# ----------------------------------------------------------------------------
# Builds and runs
# ----------------------------------------------------------------------------

def run(command, log_path, cwd, limit=None, environment=None):
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, env=environment, timeout=limit)
        except subprocess.TimeoutExpired:
            log.write(f"timed out after {limit} s\n")
            return None, ""
        log.write(done.stdout)
    return done.returncode, done.stdout


def build_bench(folder):
    """Verilator binary of the logic, the plant and the bench."""
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "-O2", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_bench", "--Mdir", str(objects),
               *map(str, RTL), str(PLANT), str(BENCH)]
    code, _ = run(command, folder / "build.log", folder)
    binary = objects / "Vlogic_bench"
    if code != 0 or not binary.exists():
        raise BenchError(f"the Verilator build failed; see {folder / 'build.log'}")
    return binary


def build_reset_test(folder):
    program = folder / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "reset_test", "-o", str(program),
               *map(str, RTL), str(RESET_TEST)]
    code, _ = run(command, folder / "reset_build.log", folder)
    if code != 0 or not program.exists():
        raise BenchError(f"the Icarus build of the reset test failed; see {folder / 'reset_build.log'}")
    return program


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")
    for path in [*RTL, PLANT, BENCH, RESET_TEST, FIT, SHORT_BAND_FIT]:
        if not path.exists():
            raise BenchError(f"missing input {path}")

    binary = build_bench(folder)
    program = build_reset_test(folder)
    print(f"# built {binary} with Verilator and {program} with Icarus")

    failures, misses = 0, []
    for name in CASES:
        code, text = run([str(binary), f"+fit={CASE_FITS.get(name, FIT)}", f"+case={name}"], folder / f"case_{name}.log",
                         folder, CASE_LIMIT_S)
        for line in text.splitlines():
            if line.startswith(("reset_states", "cold_lock_us", "relock_us", "lol_cycles", "drift_", "broken_", "trial_", "crossing_", "ratio =", "sweep",
                                "first_step", "restart", "lock_count", "ring_stop")):
                print(f"# {name}: {line}")
        try:
            if code != 0:
                raise BenchError(f"case {name} ended with exit status {code}")
            checks, case_misses = parse_case(name, text)
        except BenchError as error:
            failures += 1
            misses.append(f"{name}: {error}")
            continue
        failures += len(case_misses)
        misses += [f"{name}: {miss}" for miss in case_misses]
        print(f"# case {name}: {checks} checks, {len(case_misses)} failed")

    code, text = run(["vvp", "-n", str(program)], folder / "reset_test.log", folder, CASE_LIMIT_S)
    for line in text.splitlines():
        if line.startswith(("lock_us", "lock_reached")):
            print(f"# reset_test: {line}")
    try:
        unknown = parse_reset(text)
    except BenchError as error:
        failures += 1
        misses.append(f"reset_test: {error}")
        unknown = None
    try:
        if not parse_reset_lock(text):
            raise BenchError("the product instance did not hold lock from reset")
    except BenchError as error:
        failures += 1
        misses.append(f"reset_test: {error}")

    for miss in misses:
        print(f"# miss {miss}")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"# wall time {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
