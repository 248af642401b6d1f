#!/usr/bin/env python3
# ============================================================================
# flow_bench.py  Logic through the stock OpenROAD flow at two corners
# ============================================================================

import os
import re
import shutil
import sys
import time
from pathlib import Path

from cedrin.logic_bench import BenchError, cpu_seconds, run

ROOT = Path(__file__).resolve().parent.parent

FLOW_SCRIPT = ROOT / "flow" / "run.sh"
STA_SCRIPT = ROOT / "flow" / "sta_corner.tcl"
SDC = ROOT / "flow" / "cedrin_ctrl.sdc"
DESIGN = "cedrin_ctrl"

# Bench corner, the platform's list of Liberty files, whether power is read
CORNERS = (("slow", "WC_NLDM_LIB_FILES", False),
           ("fast", "BC_NLDM_LIB_FILES", False),
           ("typical", "TC_NLDM_LIB_FILES", True))
TOOLS = ("make", "yosys", "openroad", "sta", "klayout")
FLOW_LIMIT_S = 7200         # twice a one-thread run; a hung flow is a failure, never a pass
STA_LIMIT_S = 600

ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-\d+\]\s+Number of violations = (\d+)\.?\s*$")
TIME_UNIT = re.compile(r"^\s*time\s+1(ps|ns)\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(\S+)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0+%\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def number(word, what):
    if not NUMBER.match(word):
        raise BenchError(f"{what} is not a number: {word}")
    return float(word)


def parse_route_violations(text):
    """Violations left by the detailed router: its last count in the log."""
    counts = [int(match.group(1)) for line in text.splitlines() if (match := ROUTE_VIOLATIONS.match(line))]
    if not counts:
        raise BenchError("the routing log holds no violation count")
    return counts[-1]


def parse_slacks(text):
    """Worst setup and hold slack in ns from one OpenSTA log. The time unit
    must be stated in the same log, and each slack printed exactly once."""
    units = [match.group(1) for line in text.splitlines() if (match := TIME_UNIT.match(line))]
    if len(units) != 1:
        raise BenchError(f"the timing log states {len(units)} time units")
    scale = {"ps": 1e-3, "ns": 1.0}[units[0]]
    slacks = {}
    for line in text.splitlines():
        if match := WORST_SLACK.match(line):
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in slacks:
                raise BenchError(f"the timing log prints the worst {kind} slack twice")
            slacks[kind] = number(match.group(2), f"worst {kind} slack") * scale
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise BenchError(f"the timing log prints no worst {kind} slack")
    return slacks["setup"], slacks["hold"]


def parse_derate(text):
    """Derate in percent as the timer holds it, from its own written SDC:
    the smaller of the early and late margins. Both must be set."""
    early, late = [], []
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line)
        if not match:
            raise BenchError(f"unparsed derate line: {line}")
        options = match.group(1).split()
        factor = number(match.group(2), "derate factor")
        if "-early" in options:
            early.append(factor)
        elif "-late" in options:
            late.append(factor)
        else:
            raise BenchError(f"derate line names neither -early nor -late: {line}")
    if not early or not late:
        raise BenchError("the timer holds no early or no late derate")
    return 100.0 * min(1.0 - max(early), min(late) - 1.0)


def parse_power(text):
    """Total power in mW from report_power (watts in its table)."""
    totals = [match for line in text.splitlines() if (match := POWER_TOTAL.match(line))]
    if len(totals) != 1:
        raise BenchError(f"the power report holds {len(totals)} total lines")
    return number(totals[0].group(4), "total power") * 1e3


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def flow_variable(work, name, folder):
    """One variable of the flow as its Makefile resolves it."""
    environment = dict(os.environ, CEDRIN_FLOW_WORK=str(work))
    code, text = run([str(FLOW_SCRIPT), f"print-{name}"], folder / f"print_{name}.log", ROOT, 120, environment)
    values = [line.split(":", 1)[1].split() for line in text.splitlines() if line.startswith(f"{name}:")]
    if code != 0 or len(values) != 1 or not values[0]:
        raise BenchError(f"the flow does not resolve {name}; see {folder / f'print_{name}.log'}")
    return values[0]


def run_sta(corner, libs, results, folder, power):
    environment = dict(os.environ,
                       CEDRIN_STA_CORNER=corner,
                       CEDRIN_STA_LIBS=" ".join(libs),
                       CEDRIN_STA_NETLIST=str(results / "6_final.v"),
                       CEDRIN_STA_SPEF=str(results / "6_final.spef"),
                       CEDRIN_STA_SDC=str(SDC),
                       CEDRIN_STA_SDC_OUT=str(folder / f"sta_{corner}.sdc"),
                       CEDRIN_STA_POWER="1" if power else "0")
    log = folder / f"sta_{corner}.log"
    code, text = run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], log, folder, STA_LIMIT_S,
                     environment)
    if code != 0:
        raise BenchError(f"OpenSTA at the {corner} corner ended with status {code}; see {log}")
    sdc = folder / f"sta_{corner}.sdc"
    if not sdc.exists():
        raise BenchError(f"OpenSTA at the {corner} corner wrote no SDC")
    return text, sdc.read_text()


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").exists():
        raise BenchError("FLOW_HOME does not name the OpenROAD flow")
    for path in (FLOW_SCRIPT, STA_SCRIPT, SDC, ROOT / "flow" / "config.mk"):
        if not path.exists():
            raise BenchError(f"missing input {path}")

    # The flow's make rebuilds only what it thinks stale, so every run starts empty
    shutil.rmtree(work, ignore_errors=True)
    environment = dict(os.environ, CEDRIN_FLOW_WORK=str(work))
    code, _ = run([str(FLOW_SCRIPT)], folder / "flow.log", ROOT, FLOW_LIMIT_S, environment)
    if code != 0:
        raise BenchError(f"the flow ended with status {code}; see {folder / 'flow.log'}")
    print(f"# flow run in {work}, log {folder / 'flow.log'}")

    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    for path in (results / "6_final.v", results / "6_final.spef", results / "6_final.gds", logs / "5_2_route.log"):
        if not path.exists():
            raise BenchError(f"the flow left no {path}")
    violations = parse_route_violations((logs / "5_2_route.log").read_text())

    figures, derates = {}, []
    for corner, variable, power in CORNERS:
        libs = flow_variable(work, variable, folder)
        text, sdc = run_sta(corner, libs, results, folder, power)
        setup, hold = parse_slacks(text)
        derates.append(parse_derate(sdc))
        figures[corner] = (setup, hold)
        print(f"# {corner} corner ({variable}): setup {setup:.4f} ns, hold {hold:.4f} ns")
        if power:
            power_mw = parse_power(text)

    print("# power from the routed netlist and its extracted parasitics, typical Liberty corner "
          "(0.70 V, 25 C), 250 MHz on both clocks, every net at 0.1 toggles a cycle (set_power_activity -global)")
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {figures['slow'][0]:.4f}")
    print(f"hold_slack_slow_ns = {figures['slow'][1]:.4f}")
    print(f"setup_slack_fast_ns = {figures['fast'][0]:.4f}")
    print(f"hold_slack_fast_ns = {figures['fast'][1]:.4f}")
    print(f"derate_pct = {min(derates):.2f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"# wall time {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
