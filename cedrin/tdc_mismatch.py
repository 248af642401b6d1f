# ============================================================================
# tdc_mismatch.py  TDC span, DNL and undecided bits under mismatch
# ============================================================================

import re

import numpy as np

from cedrin import loop_bench as bench
from cedrin import measure, mismatch

SIGMA_V      = 0.015      # threshold offset, one sigma, on every FinFET of the TDC
TAPS         = 64
PAIRS        = TAPS // 2

# Whole TDC
REF_EDGE     = 0.5e-9     # REF source edge; the line has settled from the supply ramp by 0.4 ns
STOP_LAG     = 0.15e-9    # STOP source edge after the REF source edge, inside the span at every corner
EDGE         = 60e-12     # source edges, 0 to 100%, as the loop bench's reference
DIV_HIGH     = 8 / 6.0e9  # DIV's short state at 6.0 GHz, the earliest read
READ_MARGIN  = 0.12e-9    # whole-TDC run after DIV's return, which holds the read

# Sampler sweeps
PERIOD       = 0.5e-9     # coarse cycle, which holds 0.16 ns of reset
LONG_PERIOD  = 1.65e-9    # fine cycle, which holds the logic's read and 0.25 ns of reset
DATA_EDGE    = 0.2e-9     # data source edge into each cycle
DECIDED      = 0.25e-9    # coarse decision, read after each sampler's clock edge
WIDE_STEPS   = 9          # first seed only, a tap apart
WIDE_STEP    = 1.0        # taps
NARROW_STEPS = 4          # every seed, about the first seed's centres
NARROW_STEP  = 0.5        # taps
FINE_STEPS   = 2          # inside each sampler's narrow turn, so steps of a sixth of a tap
CLOCK_FALL   = 30e-12     # clocks and data fall after the last read
UNDECIDED    = (0.2, 0.8) # of the supply

MAX_STEP     = "5p"       # every run; at 7 ps and 20 ps most runs at ff collapsed
RETRY_STEP   = "3p"       # a run whose step still collapsed

STAGE = re.compile(r"(?im)^Xstage(\d+)\s.*\s(\S+)\s*$")
TRAN  = re.compile(r"(?m)^(\.tran 1p \S+ 0) \S+( uic)$")

METHOD = ("DNL from transitions, each the tap's arrival after START in the whole TDC, less its sampler's clock "
          "arrival after STOP there, plus the sampler's set point from a sweep of its own clock against its own "
          "tap (half a tap apart about the first seed's centres, then three parts of the turning half tap)")


class Failure(bench.BenchError):
    pass


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def transitions(taps, clocks, set_points):
    """STOP delay (after START) at which each bit turns over: its tap's
    arrival after START, less its clock's arrival after STOP, plus the
    clock-after-tap delay at which its sampler turns over."""
    taps, clocks, set_points = (np.asarray(values, dtype=float) for values in (taps, clocks, set_points))
    if not taps.shape == clocks.shape == set_points.shape == (TAPS,):
        raise Failure(f"transitions need {TAPS} taps, clocks and set points, "
                      f"not {taps.size}, {clocks.size} and {set_points.size}")
    if not np.all(np.isfinite(taps + clocks + set_points)):
        raise Failure("a tap, clock or set point was not measured")
    return taps - clocks + set_points


def linearity(points):
    """Span, LSB and DNL of the popcount code. The code steps up once at each
    bit's transition, in time order, so the 63 inner codes have the widths
    between sorted transitions; the LSB is their mean and the span 64 LSB."""
    points = np.sort(np.asarray(points, dtype=float))
    if points.shape != (TAPS,) or not np.all(np.isfinite(points)):
        raise Failure(f"linearity needs {TAPS} finite transition times")
    lsb = (points[-1] - points[0]) / (TAPS - 1)
    if lsb <= 0:
        raise Failure("the transitions do not spread over time")
    dnl = np.diff(points) / lsb - 1
    return {"span": TAPS * lsb, "lsb": lsb, "dnl": dnl, "dnl_max": float(np.max(np.abs(dnl)))}


def code_at(points, delay):
    """Popcount code for a STOP delay after START."""
    return int(np.sum(np.asarray(points) < delay))


def turn(passed):
    """First and last index of the region in which a bit turns over: every
    decision before it has not passed and every one after it has. None when
    the ends of the sweep agree."""
    passed = np.asarray(passed, dtype=bool)
    if passed.size < 2 or passed[0] or not passed[-1]:
        return None
    return int(np.flatnonzero(passed)[0]) - 1, int(np.flatnonzero(~passed)[-1]) + 1


def set_point(offsets, passed):
    """Clock-after-tap delay at which a sampler turns over, from decisions at
    increasing offsets. Inside the turning region the share of decisions
    that have not passed is integrated, so a bubble moves the set point by
    its share and does not stop the search."""
    offsets, passed = np.asarray(offsets, dtype=float), np.asarray(passed, dtype=bool)
    if offsets.size < 2 or offsets.shape != passed.shape or np.any(np.diff(offsets) <= 0):
        raise Failure("a sampler sweep needs two or more increasing offsets, one decision each")
    region = turn(passed)
    if region is None:
        raise Failure(f"the sweep from {offsets[0] * 1e12:.2f} to {offsets[-1] * 1e12:.2f} ps does not "
                      f"hold the sampler's set point")
    first, last = region
    widths = np.diff(offsets[first:last + 1])
    below = (~passed[first:last + 1]).astype(float)
    return offsets[first] + float(np.sum(widths * (below[:-1] + below[1:]) / 2))


def undecided(levels, vdd):
    levels = np.asarray(levels, dtype=float)
    return int(np.sum((levels > UNDECIDED[0] * vdd) & (levels < UNDECIDED[1] * vdd)))


def passed_bits(levels, vdd):
    """A bit has passed when its sampler holds the tap's passed state: even
    taps fall and their Q goes high, odd taps rise and their Q goes low.
    levels has one row a tap."""
    levels = np.asarray(levels, dtype=float)
    odd = (np.arange(levels.shape[0]) % 2).astype(bool)
    if levels.ndim > 1:
        odd = odd[:, None]
    return (levels > vdd / 2) ^ odd


def first_crossing(time, voltage, level, edge, after):
    found = measure.crossings(time, voltage, level, edge)
    found = found[found > after]
    if not found.size:
        raise Failure(f"no {edge} crossing after {after * 1e9:.3f} ns")
    return found[0]


def tap_edge(k):
    """Even taps fall when START rises, odd taps rise."""
    return "rise" if k % 2 else "fall"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def stage_copies(text, top):
    """The stage subcircuit of each tap, in the copy of the TDC that
    mismatch.apply wrote."""
    match = re.search(rf"(?ims)^\.subckt {re.escape(top)}\s.*?^\.ends", text)
    if not match:
        raise Failure(f"no subcircuit {top} in the mismatch netlist")
    copies = {int(number): name for number, name in STAGE.findall(match[0])}
    if sorted(copies) != list(range(TAPS)):
        raise Failure(f"the copy {top} holds {len(copies)} of the {TAPS} stages")
    return [copies[k] for k in range(TAPS)]


def preamble(setup, title, cells):
    return [
        f"* {title}",
        f".include {setup['header']}",
        f".include {cells}",
        # The charge tolerance is set for femtofarad nodes, as in the TDC
        # testbench, whose steps outgrow the sampler nodes at the default.
        ".options method=trap chgtol=1e-17 klu",
        "Vdd VDD 0 pwl(0 0 100p {vdd})",
    ]


def q_loads():
    """A kit INVx1 on every bit, standing in for the logic's flip-flop input."""
    lines = [f"Xload{k} 0 VDD Q{k} QN{k} INVx1_ASAP7_75t_L" for k in range(TAPS)]
    lines += [f"CwQ{k} Q{k} 0 {{cwire}}" for k in range(TAPS)]
    return lines + [f"CwQN{k} QN{k} 0 {{cwire}}" for k in range(TAPS)]


def pwl(times, ramp, vdd, inverted=False):
    """Pulses between (rise, fall) pairs, each edge a linear ramp."""
    low, high = (f"{vdd:g}", "0") if inverted else ("0", f"{vdd:g}")
    points = [f"0 {low}"]
    for rise, fall in times:
        points += [f"{rise - ramp / 2:.6e} {low}", f"{rise + ramp / 2:.6e} {high}",
                   f"{fall - ramp / 2:.6e} {high}", f"{fall + ramp / 2:.6e} {low}"]
    return "pwl(" + " ".join(points) + ")"


def control(name, saved):
    return [".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]


def whole_deck(setup, cells, top, name):
    """The TDC behind the reference buffer and a DIV driver as in the analog
    top, one START edge and one STOP edge."""
    vdd = setup["vdd"]
    ref, stop = REF_EDGE, REF_EDGE + STOP_LAG
    tdc = " ".join(f"Q{k}" for k in range(TAPS))
    saved = ["v(REFB)", "v(DIV)", "v(CLK_FB)"]
    saved += [f"v(xtdc.tap{k})" for k in range(TAPS)] + [f"v(xtdc.clk{k})" for k in range(TAPS)]
    saved += [f"v(Q{k})" for k in range(TAPS)]
    lines = preamble(setup, "TDC under mismatch: START, one STOP edge, the word at the read", cells)
    lines += [
        # reference through its source impedance and buffer, clk_ref buffer on REFB
        f"Vref REF_SRC 0 pwl(0 0 {ref:.6e} 0 {ref + EDGE:.6e} {vdd:g})",
        "Rref REF_SRC REF_IN 100",
        "Xrefbuf VDD 0 REF_IN REFB refbuf",
        "Xclkref 0 VDD REFB CLK_REF BUFx2_ASAP7_75t_L",

        # DIV from an inverter as the retiming flop's output stage, high for its short state
        f"Vstop STOP_SRC 0 pwl(0 {vdd:g} {stop:.6e} {vdd:g} {stop + EDGE:.6e} 0 "
        f"{stop + DIV_HIGH:.6e} 0 {stop + DIV_HIGH + EDGE:.6e} {vdd:g})",
        "Rstop STOP_SRC SLAVE 100",
        "Nq_p DIV SLAVE VDD VDD pmos_lvt nfin=4 l=20n",
        "Nq_n DIV SLAVE 0 0 nmos_lvt nfin=4 l=20n",

        # DIV's other loads: clk_fb buffer, calibration select leg and its restoring inverter
        "Xclkfb 0 VDD DIV CLK_FB BUFx2_ASAP7_75t_L",
        "Nleg_p SELN DIV VDD VDD pmos_lvt nfin=2 l=20n",
        "Nleg_n SELN DIV 0 0 nmos_lvt nfin=2 l=20n",
        "Nsel_p STOPCAL SELN VDD VDD pmos_lvt nfin=2 l=20n",
        "Nsel_n STOPCAL SELN 0 0 nmos_lvt nfin=2 l=20n",

        # CAL low from a kit inverter, as the code drivers
        "Vcal CAL_SRC 0 pwl(0 0 100p {vdd})",
        "Xcal 0 VDD CAL_SRC CAL INVx1_ASAP7_75t_L",

        f"Xtdc VDD 0 REFB DIV DIV STOPCAL CAL {tdc} {top}",
        *q_loads(),
        *[f"Cw{net} {net} 0 {{cwire}}" for net in ("REF_IN", "REFB", "CLK_REF", "SLAVE", "DIV", "CLK_FB",
                                                  "SELN", "STOPCAL", "CAL")],
        f".tran 1p {stop + DIV_HIGH + READ_MARGIN:.6e} 0 {MAX_STEP} uic",
        *control(name, saved),
    ]
    return "\n".join(lines) + "\n"


def sweep_deck(setup, cells, stages, groups, members, falls, ramp, period, name, stop):
    """Every stage copy of the seed at once, in pairs as on the line: the
    even stage's input from a one-fin inverter as the tap before it, the odd
    stage's tap into a line inverter as the stage after it. Each sampler's
    clock comes from its own one-fin inverter, whose input ramp is the
    group's source, so the clock edge is close to the STOP net's. The
    sources drive gates alone: a source behind a resistor into a gate is a
    stiff node, on which the trapezoidal steps ring at these charge
    tolerances until the time step collapses."""
    vdd = setup["vdd"]
    data = [(cycle * period + DATA_EDGE, fall) for cycle, fall in enumerate(falls)]
    lines = preamble(setup, "TDC stages under mismatch: sampler sweep", cells)
    lines += [
        f"Vdata DATA_IN 0 {pwl(data, EDGE / 3, vdd)}",
        "Ndata_p DATA_N DATA_IN VDD VDD pmos_lvt nfin=8 l=20n",
        "Ndata_n DATA_N DATA_IN 0 0 nmos_lvt nfin=8 l=20n",
        "CwDATA_N DATA_N 0 {cwire}",
    ]
    for pair in range(PAIRS):
        even, odd = 2 * pair, 2 * pair + 1
        lines += [
            f"Nhead{pair}_p IN{even} DATA_N VDD VDD pmos_lvt nfin=1 l=20n",
            f"Nhead{pair}_n IN{even} DATA_N 0 0 nmos_lvt nfin=1 l=20n",
            f"X{even} VDD 0 IN{even} TAP{even} CK{even} Q{even} {stages[even]}",
            f"X{odd} VDD 0 TAP{even} TAP{odd} CK{odd} Q{odd} {stages[odd]}",
            f"Nend{pair}_p END{pair} TAP{odd} VDD VDD pmos_lvt nfin=1 l=20n",
            f"Nend{pair}_n END{pair} TAP{odd} 0 0 nmos_lvt nfin=1 l=20n",
            f"CwIN{even} IN{even} 0 {{cwire}}", f"CwEND{pair} END{pair} 0 {{cwire}}",
        ]
    for group, rises in enumerate(groups):
        lines.append(f"Vck{group} CKS{group} 0 {pwl(zip(rises, falls), ramp, vdd, inverted=True)}")
    for k in range(TAPS):
        lines += [f"Nck{k}_p CK{k} CKS{members[k]} VDD VDD pmos_lvt nfin=1 l=20n",
                  f"Nck{k}_n CK{k} CKS{members[k]} 0 0 nmos_lvt nfin=1 l=20n",
                  f"CwCK{k} CK{k} 0 {{cwire}}"]
    lines += q_loads()
    saved = [f"v(TAP{k})" for k in range(TAPS)] + [f"v(CK{k})" for k in range(TAPS)] + [f"v(Q{k})" for k in range(TAPS)]
    lines += [f".tran 1p {stop:.6e} 0 {MAX_STEP} uic", *control(name, saved)]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(setup, name, deck):
    """Run a deck; a run whose time step collapses is run once more with a
    shorter step limit, which moves every step of the run."""
    try:
        return bench.ngspice(setup, name, deck, retry=False)
    except bench.BenchError as fault:
        if "too small" not in str(fault).lower():
            raise
    shorter, count = TRAN.subn(lambda line: f"{line[1]} {RETRY_STEP}{line[2]}", deck)
    if count != 1:
        raise Failure(f"ngspice run {name}: time step too small, and its deck has no .tran line to shorten")
    setup["repeats"] = setup.get("repeats", 0) + 1
    print(f"# ngspice run {name}: time step too small, run again with a {RETRY_STEP} step limit", flush=True)
    return bench.ngspice(setup, name, shorter, retry=False)


def whole_run(setup, cells, top, seed):
    """Tap arrivals after START, clock arrivals after STOP, the read delay
    after each clock, the clock's edge and the word at the read."""
    vdd, half = setup["vdd"], setup["vdd"] / 2
    name = f"seed{seed}_whole"
    simulate(setup, name, whole_deck(setup, cells, top, name))
    time, vectors = bench.waveforms(setup["folder"] / f"{name}.dat")
    refb = first_crossing(time, vectors["v(refb)"], half, "rise", REF_EDGE)
    div = first_crossing(time, vectors["v(div)"], half, "rise", REF_EDGE)
    read = first_crossing(time, vectors["v(clk_fb)"], half, "fall", div)
    taps = np.array([first_crossing(time, vectors[f"v(xtdc.tap{k})"], half, tap_edge(k), REF_EDGE)
                     for k in range(TAPS)])
    if np.any(np.diff(taps) <= 0):
        raise Failure(f"{name}: the tap crossings do not follow the line, so one of them is not START's")
    clocks, rises = np.zeros(TAPS), np.zeros(TAPS)
    for k in range(TAPS):
        clock = vectors[f"v(xtdc.clk{k})"]
        clocks[k] = first_crossing(time, clock, half, "rise", REF_EDGE)
        rises[k] = (first_crossing(time, clock, 0.8 * vdd, "rise", REF_EDGE)
                    - first_crossing(time, clock, 0.2 * vdd, "rise", REF_EDGE))
    levels = np.array([np.interp(read, time, vectors[f"v(q{k})"]) for k in range(TAPS)])
    return {"taps": taps - refb, "clocks": clocks - div, "delay": div - refb, "read": read - clocks,
            "ramp": float(np.mean(rises)) / 0.6, "levels": levels}


def sweep_run(setup, cells, stages, groups, members, whole, reads, period, name):
    """Clock-after-tap offsets, decisions and levels at the read, one column
    a cycle, and each sampler's clock lag behind its source's time."""
    half = setup["vdd"] / 2
    groups = np.asarray(groups)
    cycles = groups.shape[1]
    falls = np.max(groups, axis=0) + np.max(reads) + whole["ramp"] + CLOCK_FALL
    # The run ends as the last cycle's clocks start to fall, after every read.
    deck = sweep_deck(setup, cells, stages, groups, members, falls, whole["ramp"], period, name, falls[-1])
    simulate(setup, name, deck)
    time, vectors = bench.waveforms(setup["folder"] / f"{name}.dat")
    offsets, levels, lags, arrivals = (np.zeros((TAPS, cycles)) for _ in range(4))
    starts = np.arange(cycles) * period + DATA_EDGE
    for k in range(TAPS):
        taps = measure.crossings(time, vectors[f"v(tap{k})"], half, tap_edge(k))
        edges = measure.crossings(time, vectors[f"v(ck{k})"], half, "rise")
        if taps.size != cycles or edges.size != cycles:
            raise Failure(f"{name}: stage {k} has {taps.size} tap and {edges.size} clock edges in {cycles} cycles")
        if edges[-1] + reads[k] > time[-1]:
            raise Failure(f"{name}: stage {k} is read after the run's end")
        offsets[k] = edges - taps
        lags[k] = edges - groups[members[k]]
        arrivals[k] = taps - starts
        levels[k] = np.interp(edges + reads[k], time, vectors[f"v(q{k})"])
    return {"offsets": offsets, "passed": passed_bits(levels, setup["vdd"]), "levels": levels, "lags": lags,
            "arrivals": arrivals, "groups": groups - starts}


def coarse_groups(whole, centres, steps, step):
    """Clock times of a coarse sweep, one group a polarity, step taps apart
    about each polarity's centre."""
    tap = float(np.mean(np.diff(whole["taps"])))
    offsets = (np.arange(steps) - (steps - 1) / 2) * step * tap
    cycles = np.arange(steps) * PERIOD + DATA_EDGE
    return [cycles + centres[0] + offsets, cycles + centres[1] + offsets], [k % 2 for k in range(TAPS)]


def fine_groups(coarse, seed):
    """Clock times of the fine sweep: each sampler joins the group of its
    polarity and coarse turn, whose clock steps across that turn."""
    keys, members = [], []
    for k in range(TAPS):
        region = turn(coarse["passed"][k])
        if region is None:
            offsets = coarse["offsets"][k]
            raise Failure(f"seed {seed}, stage {k}: the set point lies outside the coarse sweep "
                          f"({offsets[0] * 1e12:.2f} to {offsets[-1] * 1e12:.2f} ps after the tap)")
        key = (k % 2, *region)
        if key not in keys:
            keys.append(key)
        members.append(keys.index(key))
    groups = []
    fractions = np.arange(1, FINE_STEPS + 1) / (FINE_STEPS + 1)
    for polarity, first, last in keys:
        low, high = coarse["groups"][polarity][first], coarse["groups"][polarity][last]
        groups.append(np.arange(FINE_STEPS) * LONG_PERIOD + DATA_EDGE + low + (high - low) * fractions)
    return groups, members


def set_points_of(sweeps, seed):
    """Each sampler's set point from the decisions of every sweep of the
    seed, and the clock source time after the data edge at which it turns
    over, from the last sweep's clock lags and tap arrivals."""
    points, turns = np.zeros(TAPS), np.zeros(TAPS)
    for k in range(TAPS):
        offsets = np.concatenate([sweep["offsets"][k] for sweep in sweeps])
        decisions = np.concatenate([sweep["passed"][k] for sweep in sweeps])
        order = np.argsort(offsets)
        try:
            points[k] = set_point(offsets[order], decisions[order])
        except Failure as fault:
            raise Failure(f"seed {seed}, stage {k}: {fault}") from None
        turns[k] = points[k] - np.mean(sweeps[-1]["lags"][k]) + np.mean(sweeps[-1]["arrivals"][k])
    return points, turns


def seed_run(setup, netlist, seed, centres):
    """Span, DNL and undecided bits of one seed. centres holds the clock
    source time, after each cycle's data edge, at which each polarity's
    samplers turn over on average in the first seed; None sweeps wide
    first to find them."""
    vdd = setup["vdd"]
    text, top, count = mismatch.apply(netlist, "tdc", seed, sigma=SIGMA_V)
    cells = setup["folder"] / f"seed{seed}_cells.spice"
    cells.write_text(text)
    stages = stage_copies(text, top)

    whole = whole_run(setup, cells, top, seed)
    tap = float(np.mean(np.diff(whole["taps"])))
    if tap <= 0:
        raise Failure(f"seed {seed}: START does not run down the line")
    decided = np.full(TAPS, DECIDED)

    # The data edge reaches an even tap through about three inverters and
    # an odd tap through four.
    sweeps = []
    if centres is None:
        groups, members = coarse_groups(whole, (3 * tap, 4 * tap), WIDE_STEPS, WIDE_STEP)
        sweeps.append(sweep_run(setup, cells, stages, groups, members, whole, decided, PERIOD, f"seed{seed}_wide"))
        _, turns = set_points_of(sweeps, seed)
        centres = (float(np.mean(turns[0::2])), float(np.mean(turns[1::2])))

    # Mismatch moves a sampler's turn by under half a tap from the first
    # seed's mean for its polarity, so the narrow sweep spans 0.75 tap
    # either side of that mean.
    groups, members = coarse_groups(whole, centres, NARROW_STEPS, NARROW_STEP)
    coarse = sweep_run(setup, cells, stages, groups, members, whole, decided, PERIOD, f"seed{seed}_coarse")
    groups, members = fine_groups(coarse, seed)
    fine = sweep_run(setup, cells, stages, groups, members, whole, whole["read"], LONG_PERIOD, f"seed{seed}_fine")
    set_points, turns = set_points_of(sweeps + [coarse, fine], seed)

    points = transitions(whole["taps"], whole["clocks"], set_points)
    result = linearity(points)
    result.update({
        "seed": seed, "devices": count, "line_span": TAPS * tap,
        "code": int(np.sum(passed_bits(whole["levels"], vdd))), "predicted": code_at(points, whole["delay"]),
        "undecided_word": undecided(whole["levels"], vdd),
        "undecided_fine": undecided(fine["levels"], vdd),
        "unresolved": sum(undecided(sweep["levels"], vdd) for sweep in sweeps + [coarse]),
        "skew": float(np.max(whole["clocks"]) - np.min(whole["clocks"])),
        "set_points": set_points, "centres": centres,
        "spread": float(max(np.ptp(turns[0::2]), np.ptp(turns[1::2]))),
    })
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    setup = bench.environment()
    try:
        return mismatch_bench(setup)
    finally:
        print(f"bench_cpu_seconds = {setup['cpu']:.0f}")


def mismatch_bench(setup):
    setup["folder"].mkdir(parents=True, exist_ok=True)
    netlist = setup["netlist"].read_text()
    seeds = mismatch.seeds()
    print(f"# corner {setup['corner']}, {setup['vdd']:g} V, sigma {SIGMA_V * 1e3:g} mV on every FinFET of the TDC, "
          f"seeds {seeds[0]} to {seeds[-1]}", flush=True)
    print(f"# {METHOD}", flush=True)
    results, centres = [], None
    for seed in seeds:
        before = setup["cpu"]
        result = seed_run(setup, netlist, seed, centres)
        results.append(result)
        centres = result["centres"]
        print(f"seed {seed}: span {result['span'] * 1e12:.2f} ps, DNL {result['dnl_max']:.3f} LSB, "
              f"undecided bits at the read {result['undecided_word']} in the word and "
              f"{result['undecided_fine']} of {TAPS * FINE_STEPS} in the fine sweep; "
              f"line span {result['line_span'] * 1e12:.2f} ps, STOP skew {result['skew'] * 1e12:.2f} ps, "
              f"code {result['code']} against {result['predicted']} from the transitions, "
              f"coarse samples unresolved {DECIDED * 1e12:.0f} ps after the clock {result['unresolved']}, "
              f"turn spread {result['spread'] * 1e12:.2f} ps, CPU {setup['cpu'] - before:.0f} s", flush=True)
    print(f"# ngspice runs repeated at a {RETRY_STEP} step limit: {setup.get('repeats', 0)}")
    print(f"span_min_ps = {min(result['span'] for result in results) * 1e12:.3f}")
    print(f"seeds = {len(results)}")
    print(f"dnl_max_lsb = {max(result['dnl_max'] for result in results):.4f}")
    print(f"undecided_bits = {sum(result['undecided_word'] + result['undecided_fine'] for result in results)}")
    print(f"code_mismatches = {sum(abs(result['code'] - result['predicted']) > 1 for result in results)}")
    return 0


if __name__ == "__main__":
    bench.run(main, "tdc_mismatch")
