# ============================================================================
# loop_bench.py  Loop bench: DCO search, TDC fit, transistor runs
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from cedrin import measure

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

RATIO         = 20         # CEDRIN_LOOP_RATIO overrides it
RATIO_RANGE   = (16, 24)
START_ERROR   = 125e-12    # first sample this late on the set point; CEDRIN_LOOP_START_PS overrides it
START_LIMIT   = 200e-12    # either sign, inside the TDC's span about the set point
FREF_HZ       = 250e6
TREF          = 1 / FREF_HZ
SET_CODE      = 32
REF_LAG       = 46e-12     # REF source's half edge and the reference buffer
MAX_STEP      = "3p"       # about 67 steps a DCO cycle at 5 GHz
RETRY_STEP    = "2p"       # for a run whose time step collapsed at 3 ps
LOCK_WINDOW   = 4          # taps either side of the set point
ALPHA         = 0.125
KI_SHIFT      = 5          # Ki = Kp / 32
KP_UNIT       = 2 ** -8    # fine codes per TDC code, one KP step
KI_UNIT       = 2 ** -13   # fine codes per TDC code, one KI step
LOCK_COUNT    = 8
STATE_TRACK   = 6          # STATE value of tracking, the logic's reset state for runs from presets
RUN_CYCLES    = 31
START_UP      = TREF / 4   # the divider's initial state gives one DIV edge inside it
CODE_READ     = TREF / 20  # after a clk_fb falling edge, for the logic's code output
BEHAVIOURAL   = ("refbuf", "dco", "divider", "tdc")

# DCO readings
QUICK_EDGES   = (3, 8)     # rising edges of a quick reading, counted from the start
QUICK_FLOOR   = 0.4        # of the target: the search reads band 16 first (3.75 GHz at tt)
NEAR_FLOOR    = 0.7        # of the target, for bands that the search expects near it
SEARCH_START  = (16, 24)   # bands read first; the search goes on by a secant on the period
COARSE_SEARCH_READS = 8    # bands the secant may read after the first two
SETTLE        = 3e-9       # for the ring to leave its start state
TDC_FIRST     = 1.5e-9     # first REF edge of the TDC fit, after the line's power-up (0.5 ns read it at ss_w2)
SETTLED_SPAN  = 9          # periods of a settled reading
SETTLED_FLOOR = 0.8        # of the target, for codes chosen to reach it
FINE_SPAN     = 4          # codes either side of the preset for the fine gain

# Fine code drivers, one INVx1 of drive for every eight varactors on a line
FINE_DRIVERS  = ("INVx1", "INVx1", "INVx1", "INVx1", "INVx2", "INVx4", "INVx8")

# Start state of the ring and the coarse cells
RING_NODES    = ("n1", "n2", "n3")
START_HIGH    = "n2"       # the ring node that starts at VDD

FAILURES = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"unable to open|undefined parameter|too (few|many) parameters|no such vector")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def environment():
    try:
        setup = {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    # Bring-up only: CEDRIN_BEHAVIOURAL names blocks replaced by their models.
    stand_ins = os.environ.get("CEDRIN_BEHAVIOURAL", "").replace(",", " ").split()
    if unknown := [name for name in stand_ins if name not in BEHAVIOURAL]:
        raise BenchError(f"no behavioural model of {', '.join(unknown)}; there are {', '.join(BEHAVIOURAL)}")
    setup["stand_ins"] = stand_ins
    setup["cpu"] = 0.0
    return setup


def process(setup):
    """The corner's process (tt, ss or ff), which picks the runs a bench
    makes, so that tt_w2 runs as tt and a crossing at ss as ss."""
    found = os.environ.get("SIGNOFF_PROCESS", "").strip() or setup["corner"].split("_")[0]
    if found not in ("tt", "ss", "ff"):
        raise BenchError(f"corner {setup['corner']} has process {found!r}, where tt, ss or ff is needed")
    return found


def override(name, default, low, high, kind=float):
    """A run setting from the environment, range checked."""
    text = os.environ.get(name, "").strip()
    if not text:
        return default
    try:
        value = kind(text)
    except ValueError:
        raise BenchError(f"{name}={text!r} is not a {'whole ' if kind is int else ''}number") from None
    if not low <= value <= high:
        raise BenchError(f"{name}={text} lies outside {low:g} to {high:g}")
    return value


def loop_settings():
    """Ratio and start error of the lock run."""
    ratio = override("CEDRIN_LOOP_RATIO", RATIO, *RATIO_RANGE, kind=int)
    limit = START_LIMIT * 1e12
    start = override("CEDRIN_LOOP_START_PS", START_ERROR * 1e12, -limit, limit) * 1e-12
    return {"ratio": ratio, "start_error": start}


def folded(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: body lines} of every .subckt, continuation lines folded."""
    found, name = {}, None
    for line in folded(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name:
            found[name].append(words)
    return found


def without(text, names):
    """The netlist less the named subcircuits."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def device_count(text, top):
    """FinFETs under one subcircuit, every instance expanded."""
    parts = subcircuits(text)
    if top not in parts:
        raise BenchError(f"no subcircuit {top} in the netlist")

    def count(name):
        total = 0
        for words in parts[name]:
            first = words[0][0].lower()
            if first in "nm":
                total += 1
            elif first == "x":
                plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                child = plain[-1].lower()
                if child in parts:
                    total += count(child)
        return total

    return count(top)


def prepare(setup, log):
    """Cells, stand-ins and levels, in the order that ngspice must read them."""
    stand_ins = setup["stand_ins"]
    replaced = set(stand_ins) | ({"div23", "retime"} if "divider" in stand_ins else set())
    cells = setup["folder"] / "loop_cells.spice"
    cells.write_text(without(setup["netlist"].read_text(), replaced))
    levels = [ROOT / "model" / "spice" / f"{name}.sp" for name in stand_ins]
    if "divider" not in stand_ins:
        levels.append(ROOT / "spice" / "divider.sp")
    levels.append(ROOT / "spice" / "cedrin.sp")
    setup["cells"], setup["levels"] = cells, levels
    whole = cells.read_text() + "".join(path.read_text() for path in levels)
    devices = device_count(whole, "cedrin")
    log(f"corner {setup['corner']}, {setup['vdd']:g} V; behavioural blocks: {', '.join(stand_ins) or 'none'}")
    log(f"FinFETs in the analog top: {devices}")
    return devices


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def ngspice(setup, name, deck, retry=True):
    """Run one deck in the bench's folder; return its log, or stop the bench."""
    folder = setup["folder"]
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup["cpu"] = setup.get("cpu", 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    fault = FAILURES.search(text)
    # With the default tolerances, steps of 4 ps collapsed and steps of 3 ps
    # and 2 ps ran clean; a run that still collapses is run again at 2 ps.
    if retry and fault and "too small" in fault[0].lower():
        shorter, count = TRAN.subn(lambda line: transient(line["stop"], RETRY_STEP), deck)
        if count != 1:
            raise BenchError(f"ngspice run {name}: time step too small, and its deck has no .tran line to rerun with {RETRY_STEP} steps")
        print(f"# ngspice run {name}: time step too small, run again with {RETRY_STEP} steps", flush=True)
        return ngspice(setup, name + "_short_steps", shorter, False)
    if done.returncode != 0 or fault:
        raise BenchError(f"ngspice run {name} failed ({fault[0].strip() if fault else 'exit code ' + str(done.returncode)}); see {log}")
    # ASAP7 can abort with exit code 0, so the analysis must be seen to end.
    if "Total analysis time" not in text:
        raise BenchError(f"ngspice run {name} ended before its analysis did; see {log}")
    return text


def measured(text, name):
    match = re.search(rf"(?im)^{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError(f"the measure {name} found nothing")
    return float(match[1])


def cpu_seconds(text):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", text)
    if not match:
        raise BenchError("the ngspice log holds no analysis time")
    return float(match[1])


def time_points(text):
    match = re.search(r"(?i)transient timepoints\s*=\s*([0-9]+)", text) or re.search(r"No\. of Data Rows : ([0-9]+)", text)
    if not match:
        raise BenchError("the ngspice log holds no count of time points")
    return int(match[1])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def transient(stop, step=MAX_STEP):
    """The .tran line of every deck: the step limit is also the first step."""
    return f".tran {step} {stop} 0 {step} uic"


TRAN = re.compile(rf"(?m)^\.tran {MAX_STEP} (?P<stop>\S+) 0 {MAX_STEP} uic$")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def preamble(setup, title):
    return [
        f"* {title}",
        f".include {setup['header']}",
        f".include {setup['cells']}",
        *(f".include {path}" for path in setup["levels"]),
        "Vdd VDD 0 {vdd}",
        # Default tolerances with a 3 ps step limit: tighter charge tolerances
        # took twice the time points, and looser steps collapsed. KLU took a
        # quarter of the CPU of the default solver on the TDC.
        ".options method=trap klu",
    ]


def bank_cells(netlist_text):
    """Every coarse cell of the dco: inner net, code port and ring node."""
    body = subcircuits(netlist_text).get("dco")
    if body is None:
        raise BenchError("the netlist holds no dco subcircuit")
    switches = {words[1].lower(): words[2].upper() for words in body
                if words[0][0].lower() == "n" and words[3].lower() == "vss" and re.fullmatch(r"(?i)c\d", words[2])}
    cells = [{"net": words[2], "port": switches[words[2].lower()], "node": words[1].lower()} for words in body
             if words[0][0].lower() == "c" and words[1].lower() in RING_NODES and words[2].lower() in switches]
    if not cells:
        raise BenchError("no coarse cell of the dco hangs on a ring node")
    return cells


def start(setup, path, codes=None, ratio=None):
    """Initial conditions of the ring and the divider's state, so that every
    run starts alike. The TDC's dynamic nodes float at DC, so runs use uic.
    With the codes given, the code lines (and the ratio lines, with the
    ratio given) start at their driven levels, a closed coarse cell's inner
    net at 0 V and an open one at its ring node, to which its hold device
    ties it. A line left to charge from 0 V runs the ring fast for its first
    cycles, and the logic's bridges and static sources raise it differently,
    so the two decks that place REF counted different DCO edges first."""
    lines = []
    if "dco" not in setup["stand_ins"]:
        lines.append(f".ic v({path}xdco.n1)=0 v({path}xdco.n2)={{vdd}} v({path}xdco.n3)=0")
        if codes is not None:
            if "banks" not in setup:
                setup["banks"] = bank_cells(setup["netlist"].read_text())
            vdd = setup["vdd"]
            levels = {f"C{k}": bit for k, bit in enumerate(bits(codes[0], 5))}
            levels |= {f"F{k}": bit for k, bit in enumerate(bits(codes[1], 7))}
            lines.append(".ic " + " ".join(f"v({path}{line})={vdd * (1 - bit):g}" for line, bit in levels.items()))
            for cell in setup["banks"]:
                high = vdd if cell["node"] == START_HIGH else 0.0
                lines.append(f".ic v({path}xdco.{cell['net']})={high * levels[cell['port']]:.4f}")
            if ratio is not None and "divider" not in setup["stand_ins"]:
                ratio_bits = bits(ratio - 16, 4)
                lines.append(".ic " + " ".join(f"v({path}PN{k})={vdd * (1 - bit):g} v({path}P{k})={vdd * bit:g}"
                                               for k, bit in enumerate(ratio_bits)))
    if "divider" not in setup["stand_ins"]:
        divider = f"{path}xdivider."
        lines.append(".ic " + " ".join(f"v({divider}xcell{k}.toggle_slave)={{vdd}} v({divider}mod{k})=0" for k in range(4)))
        lines.append(f".ic v({divider}xretime.slave)={{vdd}} v({divider}xlate.slave)={{vdd}}")
    return lines


def static_codes(coarse, fine, vdd, ratio):
    """Logic-side code levels from DC sources, for runs without the logic."""
    lines = []
    for name, value, width in (("LC", coarse, 5), ("LF", fine, 7), ("LP", ratio - 16, 4)):
        lines += [f"V{name}{k} {name}{k} 0 {vdd * bit:g}" for k, bit in enumerate(bits(value, width))]
    return lines + ["VLCAL LCAL 0 0", "VLLATE LLATE 0 0"]


def code_driver_instances():
    """The kit inverters from the logic's code bits to the DCO's code lines."""
    return ([f"Xdc{k} 0 VDD LC{k} C{k} INVx1_ASAP7_75t_L" for k in range(5)]
            + [f"Xdf{k} 0 VDD LF{k} F{k} {cell}_ASAP7_75t_L" for k, cell in enumerate(FINE_DRIVERS)])


def top_instance():
    tdc = " ".join(f"Q{k}" for k in range(64))
    return [f"Xtop VDD 0 REF_IN CLK_OUT CLK_REF CLK_FB LC0 LC1 LC2 LC3 LC4 LF0 LF1 LF2 LF3 LF4 LF5 LF6 "
            f"LP0 LP1 LP2 LP3 LCAL LLATE {tdc} cedrin", "Cload CLK_OUT 0 100f"]


def dco_deck(setup, coarse, fine, stop):
    """The DCO with its code drivers, divider and output driver, at fixed codes."""
    lines = preamble(setup, f"DCO at coarse {coarse} fine {fine}") + static_codes(coarse, fine, setup["vdd"], setup["ratio"])
    lines += code_driver_instances()
    for k in range(4):
        lines += [f"Xdp{k}a 0 VDD LP{k} PN{k} INVx1_ASAP7_75t_L", f"Xdp{k}b 0 VDD PN{k} P{k} INVx1_ASAP7_75t_L"]
    lines += [
        "Xdco VDD 0 C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 OUTDIV OUTCLK dco",
        "Xdivider VDD 0 OUTDIV P0 P1 P2 P3 DIV DIVLATE divider",
        "Xclkfb 0 VDD DIV CLK_FB BUFx2_ASAP7_75t_L",
        "Xoutdrv VDD 0 OUTCLK CLK_OUT outdrv",
        "Cload CLK_OUT 0 100f",
        *start(setup, "", (coarse, fine), setup["ratio"]),
        transient(f"{stop:.6e}"),
    ]
    return lines


def dco_reading(target, settled, floor=QUICK_FLOOR):
    """Stop time and measures of one DCO reading, long enough for a ring at
    the floor's share of the target. The frequency drifts over the first
    nanoseconds while the open switches' inner nets settle, by up to two or
    three fine codes, so a settled reading starts SETTLE into the run."""
    if settled:
        first, last = (f"rise=1 td={SETTLE:.6e}", f"rise={1 + SETTLED_SPAN} td={SETTLE:.6e}")
        span, stop = SETTLED_SPAN, SETTLE + (SETTLED_SPAN + 2) / (SETTLED_FLOOR * target)
    else:
        first, last = (f"rise={QUICK_EDGES[0]}", f"rise={QUICK_EDGES[1]}")
        span, stop = QUICK_EDGES[1] - QUICK_EDGES[0], (QUICK_EDGES[1] + 1) / (floor * target)
    return stop, [f".meas tran first when v({{ring}})={{vdd/2}} {first}",
                  f".meas tran last when v({{ring}})={{vdd/2}} {last}",
                  f".meas tran freq param='{span}/(last-first)'"]


def dco_frequency(setup, coarse, fine, target, settled=False, floor=QUICK_FLOOR):
    """Frequency at fixed codes. A quick reading with a floor above the
    bench's own, whose edges fell after the run's end, is run again at the
    bench's floor."""
    ring = "OUTDIV" if "dco" in setup["stand_ins"] else "xdco.n1"
    stop, measures = dco_reading(target, settled, floor)
    deck = dco_deck(setup, coarse, fine, stop) + [line.replace("{ring}", ring) for line in measures] + [".end"]
    name = f"dco_c{coarse}_f{fine}" + "_settled" * settled
    try:
        return measured(ngspice(setup, name, "\n".join(deck) + "\n"), "freq")
    except BenchError:
        if settled or floor <= QUICK_FLOOR:
            raise
    return dco_frequency(setup, coarse, fine, target, settled, QUICK_FLOOR)


def first_div_edge(setup, coarse, fine):
    """The first DIV rising edge after the start-up, DCO and divider alone at fixed codes."""
    deck = dco_deck(setup, coarse, fine, START_UP + 1.25 * TREF)
    deck += [f".meas tran first_div when v(DIV)={{vdd/2}} rise=1 td={START_UP:.6e}", ".end"]
    return measured(ngspice(setup, "div_edges", "\n".join(deck) + "\n"), "first_div")


def cosim_lines(setup):
    """Bridges and the logic's co-simulation model."""
    vdd = setup["vdd"]
    tdc_in = " ".join(f"dq{k}" for k in reversed(range(64)))
    inputs = " ".join(["zero"] * 21 + ["drst", "dclkref", "dclkfb", tdc_in])
    outputs = (["dlate"] + [f"dcode{k}" for k in reversed(range(7))] + ["dcalfail", "dlol", "dlock", "dcal"]
               + [f"dp{k}" for k in reversed(range(4))] + [f"df{k}" for k in reversed(range(7))]
               + [f"dc{k}" for k in reversed(range(5))])
    analog = (["LLATE"] + [f"code{k}" for k in reversed(range(7))] + ["calfail", "lol", "lock", "LCAL"]
              + [f"LP{k}" for k in reversed(range(4))] + [f"LF{k}" for k in reversed(range(7))]
              + [f"LC{k}" for k in reversed(range(5))])
    return [
        "Vzero ZERO_A 0 0",
        "Vrst RST_A 0 pwl(0 0 150p 0 160p {vdd})",
        "Azero [ZERO_A] [zero] logic_in",
        "Arst [RST_A] [drst] logic_in",
        "Aclk [CLK_REF CLK_FB] [dclkref dclkfb] logic_in",
        "Atdc [" + " ".join(f"Q{k}" for k in reversed(range(64))) + f"] [{tdc_in}] logic_in",
        f"Alogic [{inputs}] [{' '.join(outputs)}] logic",
        f"Aout [{' '.join(outputs)}] [{' '.join(analog)}] logic_out",
        f".model logic_in adc_bridge (in_low={vdd / 2 - 0.05:g} in_high={vdd / 2 + 0.05:g} rise_delay=1p fall_delay=1p)",
        f".model logic_out dac_bridge (out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15 t_rise=15p t_fall=15p)",
        f".model logic d_cosim (simulation=\"{setup['cosim']}\" delay=1p)",
    ]


def reference(vdd, delay):
    """The 250 MHz reference source, 60 ps edges."""
    return f"Vref REF_SRC 0 pulse(0 {vdd:g} {delay:.6e} 60p 60p {TREF / 2 - 60e-12:.6e} {TREF:.6e})"


def loop_deck(setup, ref_delay, stop, reference_line=None, codes=None, name="loop"):
    vdd = setup["vdd"]
    saved = ["v(REF_IN)", "v(xtop.refb)", "v(xtop.div)", "v(xtop.outdiv)", "v(CLK_FB)", "v(lock)", "v(lol)"]
    saved += [f"v(LF{k})" for k in range(7)] + [f"v(code{k})" for k in range(7)]
    lines = preamble(setup, "whole loop")
    lines += [reference_line or reference(vdd, ref_delay), "Rref REF_SRC REF_IN 100",
              *top_instance(), *cosim_lines(setup), *start(setup, "xtop.", codes, setup["ratio"] if codes else None)]
    # XSPICE devices cut trtol from 7 to 1 unless xtrtol says otherwise, which
    # made the run 2.5 times slower.
    # Only the vectors read back are kept: the whole analog top's held 2 GB.
    lines += [transient(f"{stop:.6e}"), ".save " + " ".join(saved), ".control", "set xtrtol=7", "run", "rusage all",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def find_codes(setup, log, target):
    """Band and fine code for the target frequency from the bench's own DCO
    runs. Each coarse code adds the same capacitance, so the ring's period
    at fine 64 falls nearly linearly with the code: after the first two
    bands, a secant on the period names the next band to read, until two
    neighbouring bands hold the target between their middles. Bands read
    after the first two lie near the target, so their runs are shorter.
    Returns the band, the fine code, the secant gain (Hz a code) from fine
    64 that found it, and the settled frequency there; fine_gain measures
    the gain at the code."""
    middles = {}

    def read(coarse, floor):
        middles[coarse] = dco_frequency(setup, coarse, 64, target, floor=floor)
        log(f"DCO coarse {coarse:2d} fine 64: {middles[coarse] / 1e9:.4f} GHz")

    for coarse in SEARCH_START:
        read(coarse, QUICK_FLOOR)
    for _ in range(COARSE_SEARCH_READS):
        below = [code for code in middles if middles[code] <= target]
        low = max(below) if below else -1
        if (low == 31 or low + 1 in middles) and (low == -1 or low in middles):
            break
        # the next band: the secant through the two read bands nearest the target
        a, b = sorted(sorted(middles, key=lambda code: abs(1 / middles[code] - 1 / target))[:2])
        slope = (1 / middles[b] - 1 / middles[a]) / (b - a)
        if not slope < 0:
            raise BenchError(f"the DCO runs no faster at coarse {b} than at coarse {a}")
        guess = int(np.clip(round(b + (1 / target - 1 / middles[b]) / slope), 0, 31))
        if guess in middles:
            # the secant points at a band read already: read its neighbour toward the target
            guess = guess + 1 if middles[guess] <= target else guess - 1
        if guess in middles or not 0 <= guess <= 31:
            raise BenchError(f"the code search went round without finding two bands about {target / 1e9:.3f} GHz")
        read(guess, NEAR_FLOOR)
    else:
        raise BenchError(f"the code search read {len(middles)} bands without finding two about {target / 1e9:.3f} GHz")

    # the band whose middle lies nearest the target
    coarse = min((code for code in (low, low + 1) if code in middles), key=lambda code: abs(middles[code] - target))
    # Secant from fine 64 to the end of the band toward the target. Both
    # quick readings drift alike, so the slope needs no settled reading.
    floor = NEAR_FLOOR * middles[coarse] / target
    end = 96 if middles[coarse] <= target else 32
    reading = dco_frequency(setup, coarse, end, target, floor=floor)
    secant = (reading - middles[coarse]) / (end - 64)
    log(f"DCO coarse {coarse:2d} fine {end}: {reading / 1e9:.4f} GHz, {secant / 1e6:.3f} MHz a code from fine 64")
    if secant <= 0:
        raise BenchError("the DCO's frequency does not rise with the fine code")

    # The integrator moves a code in about 30 cycles, so the preset must be the nearest code.
    fine = int(round(64 + (target - middles[coarse]) / secant))
    for attempt in range(3):
        if not 0 <= fine <= 127:
            raise BenchError(f"the target lies outside band {coarse} (fine code {fine} needed)")
        frequency = dco_frequency(setup, coarse, fine, target, True)
        log(f"DCO coarse {coarse:2d} fine {fine:3d}: {frequency / 1e9:.4f} GHz")
        step = int(round((target - frequency) / secant))
        if step == 0 or attempt == 2:
            break
        fine += step
    return coarse, fine, secant, frequency


def fine_gain(setup, log, coarse, fine, target):
    """Hz a fine code at the preset, from settled readings FINE_SPAN codes
    either side of it, since the bank's gain varies along the band."""
    low, high = max(0, fine - FINE_SPAN), min(127, fine + FINE_SPAN)
    below = dco_frequency(setup, coarse, low, target, True)
    above = dco_frequency(setup, coarse, high, target, True)
    kdco = (above - below) / (high - low)
    log(f"DCO coarse {coarse:2d} fine {low} and {high}: {below / 1e9:.5f} and {above / 1e9:.5f} GHz, "
        f"{kdco / 1e6:.3f} MHz a code at fine {fine}")
    if kdco <= 0:
        raise BenchError(f"the DCO's frequency does not rise with the fine code about fine {fine}")
    return kdco


def waveforms(path, names=()):
    """Vectors of a wrdata file by lower-case name; every one named must be there."""
    time_axis, vectors = measure.read_wrdata(path)
    vectors = {name.lower(): values for name, values in vectors.items()}
    if missing := [name for name in names if name not in vectors]:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return time_axis, vectors


def tdc_codes(time_axis, vectors, times, vdd):
    """Thermometer ones of the sampled word at the given times; odd taps read inverted."""
    codes = np.zeros(len(times), dtype=int)
    for k in range(64):
        level = np.interp(times, time_axis, vectors[f"v(q{k})"]) > vdd / 2
        codes += (level ^ bool(k % 2)).astype(int)
    return codes


def tdc_deck(setup, delays):
    """The TDC behind the reference buffer, stopped at chosen delays."""
    vdd = setup["vdd"]
    starts = [TDC_FIRST + 3e-9 * k for k in range(len(delays))]
    ref, stop = ["0 0"], ["0 0"]
    for start, delay in zip(starts, delays):
        ref += [f"{start:.6e} 0", f"{start + 60e-12:.6e} {vdd:g}", f"{start + 1.5e-9:.6e} {vdd:g}", f"{start + 1.56e-9:.6e} 0"]
        edge = start + REF_LAG + delay - 15e-12
        stop += [f"{edge:.6e} 0", f"{edge + 30e-12:.6e} {vdd:g}", f"{edge + 1.0e-9:.6e} {vdd:g}", f"{edge + 1.03e-9:.6e} 0"]
    tdc = " ".join(f"Q{k}" for k in range(64))
    lines = preamble(setup, "TDC behind the reference buffer")
    lines += [
        "Vref REF_SRC 0 pwl(" + " ".join(ref) + ")", "Rref REF_SRC REF_IN 100",
        "Vstop STOP_SRC 0 pwl(" + " ".join(stop) + ")", "Rstop STOP_SRC STOP_IN 100",
        "Xrefbuf VDD 0 REF_IN REFB refbuf",
        "Xstop 0 VDD STOP_IN STOP BUFx2_ASAP7_75t_L",
        "VCAL CAL 0 0",
        f"Xtdc VDD 0 REFB STOP REFB STOP CAL {tdc} tdc",
        *[f"Cq{k} Q{k} 0 {{cwire}}" for k in range(64)],
        "Cwrefb REFB 0 {cwire}", "Cwstop STOP 0 {cwire}",
        transient(f"{starts[-1] + 2.5e-9:.6e}"),
        ".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
        "wrdata tdc.dat v(REFB) v(STOP) " + " ".join(f"v(Q{k})" for k in range(64)),
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def tdc_fit(setup, log):
    """Tap and offset of the TDC from two sampled codes."""
    vdd = setup["vdd"]
    # Both samples stay inside the span at ff, where the offset reaches about
    # -25 ps and the taps at the far end of the line read short.
    ngspice(setup, "tdc", tdc_deck(setup, (100e-12, 260e-12)))
    time_axis, vectors = waveforms(setup["folder"] / "tdc.dat")
    refb = measure.crossings(time_axis, vectors["v(refb)"], vdd / 2, "rise")
    stop = measure.crossings(time_axis, vectors["v(stop)"], vdd / 2, "rise")
    delays = measure.ref_to_div_delays(refb, stop)
    stop = stop[len(stop) - len(delays):]
    codes = tdc_codes(time_axis, vectors, stop + 1e-9, vdd)
    for delay, code in zip(delays, codes):
        log(f"TDC run: REFB to STOP {delay * 1e12:.1f} ps, code {code}")
    if not np.all((codes >= 2) & (codes <= 62)):
        raise BenchError("a TDC code of the fitting run is outside the span, so the tap can't be fitted")
    tap = (delays[1] - delays[0]) / (codes[1] - codes[0])
    if tap <= 0:
        raise BenchError("the TDC code falls as the delay grows")
    return tap, delays[0] - codes[0] * tap


def build_cosim(setup, presets):
    out = setup["folder"] / "cosim"
    command = [str(ROOT / "rtl" / "build_cosim.sh"), str(out), *(f"{name}={value}" for name, value in presets.items())]
    with open(setup["folder"] / "cosim.log", "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    library = out / "cedrin_cosim.so"
    if done.returncode != 0 or not library.is_file():
        raise BenchError(f"the logic's co-simulation library did not build; see {setup['folder'] / 'cosim.log'}")
    return library


def word(time_axis, vectors, prefix, width, times, vdd):
    """A bus read from its analog bits at the given times."""
    value = np.zeros(len(times), dtype=int)
    for k in range(width):
        value += (np.interp(times, time_axis, vectors[f"v({prefix}{k})"]) > vdd / 2).astype(int) << k
    return value


LOOP_VECTORS = ("v(xtop.refb)", "v(xtop.div)", "v(xtop.outdiv)", "v(clk_fb)", "v(lock)",
                *(f"v(lf{k})" for k in range(7)), *(f"v(code{k})" for k in range(7)))


def analyse(setup, tap, set_point, gains, log, name="loop"):
    """Per-cycle delays, counts and corrections from the waveforms of run name."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    time_axis, vectors = waveforms(setup["folder"] / f"{name}.dat", LOOP_VECTORS)
    refb = measure.crossings(time_axis, vectors["v(xtop.refb)"], vdd / 2, "rise")
    div = measure.crossings(time_axis, vectors["v(xtop.div)"], vdd / 2, "rise")
    dco = measure.crossings(time_axis, vectors["v(xtop.outdiv)"], vdd / 2, "rise")
    falls = measure.crossings(time_axis, vectors["v(clk_fb)"], vdd / 2, "fall")
    if div.size < 3 or dco.size < 2:
        raise BenchError(f"the run holds {div.size} DIV and {dco.size} DCO rising edges")
    div = div[div > START_UP]
    delays = measure.ref_to_div_delays(refb, div)
    div = div[len(div) - len(delays):]
    # DCO cycles in every DIV period that the run holds to its end
    counts = measure.cycles_between(dco, div[(div > dco[0]) & (div < dco[-1])])
    periods = measure.periods(div)
    cycles = min(len(periods), len(counts))
    if cycles < 3:
        raise BenchError(f"the run holds {cycles} whole DIV periods after the start-up")
    lock = np.interp(div, time_axis, vectors["v(lock)"]) > vdd / 2
    # fine[n] is the code in force over periods[n]
    fine = word(time_axis, vectors, "lf", 7, div + 0.5 * TREF, vdd)

    # The logic latches each DIV edge's word while clk_fb is high and shows
    # its code on the port from the next rising edge, so the word of DIV
    # edge n is read after the clk_fb falling edge of period n + 1. The
    # first is the word of the start error.
    after = np.searchsorted(falls, div, side="right")
    if np.any(np.diff(after[:cycles + 1]) != 1):
        raise BenchError("clk_fb does not fall once in every DIV period")
    next_fall = after + 1
    read = np.where(next_fall < len(falls), falls[np.minimum(next_fall, len(falls) - 1)] + CODE_READ, np.inf)
    codes = word(time_axis, vectors, "code", 7, np.minimum(read, time_axis[-1]), vdd)
    codes[read > time_axis[-1]] = -1
    shown = min(cycles, int(np.sum(codes >= 0)))
    start_error = delays[0] - set_point
    log(f"start error {start_error * 1e12:+.1f} ps; TDC codes read from the start: "
        + " ".join(str(code) for code in codes[:6]))

    # counts and the sign of the correction in every whole DIV period
    count_errors = int(np.sum(counts[:cycles] != ratio))
    for n in np.flatnonzero(counts[:cycles] != ratio):
        log(f"cycle {n}: {counts[n]} DCO cycles where the ratio is {ratio}")
    dco_periods = periods[:cycles] / counts[:cycles]
    moved, wrong = measure.period_sign_errors(fine[:cycles], dco_periods)
    for n in wrong:
        log(f"cycle {n}: the fine code moved {int(fine[n]) - int(fine[n - 1]):+d} and the DCO period "
            f"by {(dco_periods[n] - dco_periods[n - 1]) * 1e15:+.1f} fs")
    # Each move must follow the PI update of the word that set it, and the
    # integrator the summed TDC error: a DIV edge late on the set point means
    # a DCO behind the reference, which the loop must speed up.
    kp, ki = gains
    errors = codes[:shown] - SET_CODE
    updated, against = measure.pi_sign_errors(fine[:shown], errors, kp, ki)
    for n in against:
        log(f"cycle {n}: the fine code moved {int(fine[n]) - int(fine[n - 1]):+d} where the PI update of "
            f"TDC errors {errors[n - 2]:+d} and {errors[n - 1]:+d} is "
            f"{ki * errors[n - 1] + kp * (errors[n - 1] - errors[n - 2]):+.3f} codes")
    integrator_wrong = measure.integrator_sign_error(fine[:shown], errors, kp, ki)
    if integrator_wrong:
        log(f"the integrator moved against the summed TDC error over cycles 1 to {shown - 1}")
    sign_checks = len(moved) + len(updated) + (integrator_wrong is not None)
    sign_errors = len(wrong) + len(against) + bool(integrator_wrong)
    log(f"sign checks: {len(moved)} fine-code moves on the DCO polarity, {len(updated)} on the PI update "
        f"over the {shown} cycles whose word the logic showed, integrator check "
        + {None: "not fired", False: "passed", True: "failed"}[integrator_wrong])

    held = measure.held_cycles(delays, set_point, LOCK_WINDOW * tap, lock)
    frequency = float("nan")
    if held >= 2:
        window = dco[(dco >= div[-held]) & (dco <= div[-1])]
        frequency = measure.mean_frequency(window)
    table = setup["folder"] / f"{name}_cycles.csv"
    with open(table, "w") as stream:
        stream.write("time_ns,delay_ps,fine_code,lock,code,count\n")
        for n in range(len(div)):
            count = counts[n] if n < len(counts) else -1
            stream.write(f"{div[n] * 1e9:.4f},{(delays[n] - set_point) * 1e12:.2f},{fine[n]},{int(lock[n])},{codes[n]},{count}\n")
    log(f"cycles held in lock at the end: {held}; per-cycle table in {table}")
    return {"held": held, "start_error": start_error, "frequency": frequency, "checked": cycles,
            "count_errors": count_errors, "sign_checks": sign_checks, "sign_errors": sign_errors,
            "first_code": int(codes[0])}


def report(result, whole):
    """The count and sign figures of a transistor run, and its held cycles
    for a whole run; a run in which no sign check fired fails."""
    print(f"first_code = {result['first_code']}")
    if whole:
        print(f"transistor_lock_cycles = {result['held']}")
    print(f"cycles_checked = {result['checked']}")
    print(f"count_errors = {result['count_errors']}")
    print(f"sign_checks = {result['sign_checks']}")
    print(f"sign_errors = {result['sign_errors']}")
    if result["sign_checks"] == 0:
        raise BenchError("no sign check fired: the fine code never moved and the integrator moved less than a code")


def gain_registers(kp, ratio):
    """KP and KI register values for a wanted Kp, with Ki = Kp/32, and the
    gains that they give. The logic scales both registers by round(256 * 20 / N) / 256."""
    scale = round(256 * 20 / ratio) / 256
    kp_register = max(1, int(round(kp / (KP_UNIT * scale))))
    ki_register = max(1, int(round(kp_register * KP_UNIT / 2 ** KI_SHIFT / KI_UNIT)))
    return kp_register, ki_register, (kp_register * KP_UNIT * scale, ki_register * KI_UNIT * scale)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    # imported here, since the corner runs import this module
    from cedrin import loop_corners

    setup = environment()
    try:
        setup.update(loop_settings())
        setup["folder"].mkdir(parents=True, exist_ok=True)
        with open(setup["folder"] / "loop_progress.log", "w") as progress:

            def log(text):
                print(f"# {text}", flush=True)
                progress.write(text + "\n")
                progress.flush()

            return loop_corners.corner_bench(setup, log)
    finally:
        print(f"bench_cpu_seconds = {setup['cpu']:.0f}")


def run(bench_main, name):
    """Exit with the bench's status; a fault stops it with a one-line reason."""
    try:
        sys.exit(bench_main())
    except (BenchError, ValueError) as fault:
        print(f"{name} bench stopped: {fault}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    # Run the imported module, not this copy of it, so that the corner runs
    # and this function share one BenchError.
    from cedrin import loop_bench

    loop_bench.run(loop_bench.main, "loop")
