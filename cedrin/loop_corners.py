# ============================================================================
# loop_corners.py  Settling run, locked starts and model agreement
# ============================================================================

import csv
import resource
import subprocess
import time

import numpy as np

from cedrin import loop_bench as bench, loopgain, measure, model_build, model_fit

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

SETTLE_WINDOW    = 16          # cycles over which the error's mean and slope are judged
SETTLE_MEAN      = 0.5         # taps, largest |mean error| of a settled window
SETTLE_SLOPE     = 0.02        # taps a cycle, largest |slope| of a settled window
SETTLE_LIMIT     = 240         # cycles; a run not settled within them fails
EVENT_STEP       = "50p"       # step limit of the event-driven run
EVENT_DELAY      = 1e-12       # least input delay of the event-driven TDC
CLOCK_DELAY      = 20e-12      # kit clock buffer, REFB to clk_ref and DIV to clk_fb
REF_EDGE         = 60e-12      # REF source edge
SPUR_FIRST       = 2           # first DIV edge of the spur window in the unstepped run
SPUR_CYCLES      = 8           # reference periods of the spur window
STEP_SAMPLE      = 1           # DIV sample of a locked run that carries the step
STEP_CYCLES      = 10          # samples compared from the step
REF_STEP         = 60e-12      # later reference, so the error falls by this much
TWIN_LIMIT       = 0.1e-12     # largest difference of a stepped and unstepped run ahead of the step
MODEL_SETTLE     = 8           # model cycles after the presets, ahead of the eight it averages before its step
AGREEMENT_CYCLES = 31          # cycles of the tt comparison
BAND_RATIO       = 1.03        # a coarse code, for bands that the step runs never visit
BAND_CEILING     = 6.9e9       # top of filled-in bands, under the model divider's 7.0 GHz
DIV_DELAY        = 13e-12      # DCO tap edge to DIV in the tt transistor run
NO_TRIAL_STEP    = 127         # BAND_STEP for the runs from preset codes


class CornerError(bench.BenchError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def window_trend(errors):
    """Mean and least-squares slope (a cycle) of an error window."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("an error window needs two or more finite values")
    index = np.arange(errors.size) - (errors.size - 1) / 2
    mean = errors.mean()
    return mean, float(np.dot(index, errors - mean) / np.dot(index, index))


def settled_at(errors, tap, window=SETTLE_WINDOW, mean_bound=SETTLE_MEAN, slope_bound=SETTLE_SLOPE):
    """(cycles, mean, slope) for the first window of errors whose mean and
    slope are within their bounds (in taps), or None if none is."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("the settling errors must be one row of finite values")
    if not tap > 0:
        raise ValueError(f"the tap must be positive, got {tap!r}")
    for end in range(window, errors.size + 1):
        mean, slope = window_trend(errors[end - window:end])
        if abs(mean) <= mean_bound * tap and abs(slope) <= slope_bound * tap:
            return end, mean, slope
    return None


def agreement_pct(first, second, step):
    """Largest per-cycle difference of two error sequences, in % of the step."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size == 0 or first.shape != second.shape:
        raise ValueError(f"the sequences hold {first.size} and {second.size} cycles")
    if not np.all(np.isfinite(first)) or not np.all(np.isfinite(second)):
        raise ValueError("a sequence holds a value that is not finite")
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"the step must be finite and non-zero, got {step!r}")
    return float(100 * np.max(np.abs(first - second)) / abs(step))


def spur_dbc(edges, offset_hz):
    """Sideband of the phase modulation at offset_hz, in dBc, from rising
    edge times that span a whole number of its periods. The linear trend
    (the mean period) is taken out first. Small-angle modulation is assumed.
    Any other change of the period inside the window is read with the line:
    a linear creep of g a period gives beta = g P^2 / pi (P periods to one
    of the offset), and a step of the frequency leaks by where it falls."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise ValueError("the spur needs eight or more rising edges in time order")
    if not offset_hz > 0:
        raise ValueError(f"the offset must be positive, got {offset_hz!r}")
    span = edges[-1] - edges[0]
    periods = span * offset_hz
    if abs(periods - round(periods)) > 0.02 or round(periods) < 1:
        raise ValueError(f"the edges span {periods:.3f} periods of the offset, not a whole number")
    count = np.arange(edges.size)
    slope, intercept = np.polyfit(count, edges, 1)
    deviation = edges - (intercept + slope * count)
    # Trapezoidal weights: the first and last edges lie a whole number of
    # offset periods apart, and weighting both in full counts that phase
    # twice, which read a slow creep 7 dB high.
    weights = np.ones(edges.size)
    weights[[0, -1]] = 0.5
    component = 2 * np.sum(weights * deviation * np.exp(-2j * np.pi * offset_hz * (edges - edges[0]))) / weights.sum()
    beta = 2 * np.pi * abs(component) / slope
    if beta == 0:
        return float("-inf")
    return float(20 * np.log10(beta / 2))


# ----------------------------------------------------------------------------
# Event-driven settling run
# ----------------------------------------------------------------------------

def event_dco(fine, frequency, kdco):
    """Frequencies at fine codes 0 and 127, linear through the settled reading."""
    if not kdco > 0 or not frequency > 0:
        raise CornerError(f"no DCO fit from {frequency!r} Hz and {kdco!r} Hz a code")
    low = frequency - kdco * fine
    return low, low + 127 * kdco


def tdc_delays(offset):
    """START and STOP delays of the event-driven TDC for a fitted offset."""
    return EVENT_DELAY + max(offset, 0.0), EVENT_DELAY + max(-offset, 0.0)


def event_blocks(setup, dco):
    ratio = setup["ratio"]
    return [
        f".include {bench.ROOT / 'model' / 'spice' / 'dco_event.sp'}",
        f".include {bench.ROOT / 'model' / 'spice' / 'divider_event.sp'}",
        f".include {bench.ROOT / 'model' / 'spice' / 'tdc_event.sp'}",
        f"Xdco VDD 0 LF0 LF1 LF2 LF3 LF4 LF5 LF6 ddco dco_event f0={dco[0]:.9e} f127={dco[1]:.9e}",
        f"Xdivider ddco ddiv ddiv_late divider_event n={ratio}",
    ]


def first_event_div(setup, dco, fine):
    """First DIV edge after the start-up of the event-driven DCO and divider."""
    vdd = setup["vdd"]
    lines = [f"* event-driven DCO and divider at fine {fine}", f".include {setup['header']}",
             "Vdd VDD 0 {vdd}", *event_blocks(setup, dco)]
    lines += [f"VLF{k} LF{k} 0 {vdd * bit:g}" for k, bit in enumerate(bench.bits(fine, 7))]
    lines += ["Arec [ddiv] [DIV] record", record_model(vdd),
              f".tran {EVENT_STEP} {bench.START_UP + 1.25 * bench.TREF:.6e} 0 {EVENT_STEP} uic",
              f".meas tran first_div when v(DIV)={{vdd/2}} rise=1 td={bench.START_UP:.6e}",
              ".control", "run", "rusage all", ".endc", ".end"]
    return bench.measured(bench.ngspice(setup, "settle_div", "\n".join(lines) + "\n", False), "first_div")


def record_model(vdd):
    return (f".model record dac_bridge (out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
            "input_load=1e-15 t_rise=10p t_fall=10p)")


def digital_logic(setup):
    """The loop bench's co-simulation lines, with the logic's clocks and TDC
    word taken from digital nodes instead of bridged from analog ones."""
    lines = bench.cosim_lines(setup)
    kept = [line for line in lines if line.split()[0] not in ("Aclk", "Atdc")]
    if len(lines) - len(kept) != 2:
        raise CornerError("the loop bench's co-simulation lines have no clock and TDC bridges to replace")
    return kept


SETTLE_VECTORS = ("v(refb)", "v(div)", "v(lock)", "v(lcal)",
                  *(f"v(lf{k})" for k in range(7)), *(f"v(lc{k})" for k in range(5)))


def reference_phase(first_rise):
    """init_phase of a 50% d_osc clock whose first rising edge is at first_rise."""
    fraction = (0.5 - (first_rise % bench.TREF) / bench.TREF) % 1.0
    return 360.0 * fraction


def settling_deck(setup, dco, tdc, refb_first, stop):
    vdd = setup["vdd"]
    tap, offset = tdc
    start_delay, stop_delay = tdc_delays(offset)
    tdc_word = " ".join(f"dq{k}" for k in range(64))
    lines = ["* settling run, event-driven DCO, divider, reference and TDC",
             f".include {setup['header']}", "Vdd VDD 0 {vdd}", *event_blocks(setup, dco)]
    lines += [
        # REFB comes from an event-driven clock placed directly, since an
        # analog source through a bridge would put its edge on the solver's
        # time points, up to a step late.
        "Vrefcntl REF_CNTL 0 0", "Aref REF_CNTL drefb reference_clock",
        f".model reference_clock d_osc (cntl_array=[0 1] freq_array=[{bench.FREF_HZ:g} {bench.FREF_HZ:g}] "
        f"duty_cycle=0.5 init_phase={reference_phase(refb_first):.9f} rise_delay=1e-13 fall_delay=1e-13)",
        f"Xtdc drefb ddiv {tdc_word} tdc_event tap={tap:.6e} start_delay={start_delay:.6e} stop_delay={stop_delay:.6e}",
        "Aclkref drefb dclkref clock_buffer", "Aclkfb ddiv dclkfb clock_buffer",
        f".model clock_buffer d_buffer (rise_delay={CLOCK_DELAY:.1e} fall_delay={CLOCK_DELAY:.1e})",
        "Arec [drefb ddiv] [REFB DIV] record", record_model(vdd),
        *digital_logic(setup),
        f".tran {EVENT_STEP} {stop:.6e} 0 {EVENT_STEP} uic",
        ".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
        "wrdata settle.dat " + " ".join(SETTLE_VECTORS), ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_run(setup, codes, tdc, log):
    """The settling run from the presets and the bench's start error; its
    figures, or a stop if it never settles within SETTLE_LIMIT cycles."""
    coarse, fine, kdco, frequency = codes
    tap, offset = tdc
    set_point = offset + bench.SET_CODE * tap
    dco = event_dco(fine, frequency, kdco)
    log(f"settling run: event-driven DCO {dco[0] / 1e9:.4f} to {dco[1] / 1e9:.4f} GHz over fine 0 to 127 "
        f"(through {frequency / 1e9:.4f} GHz at fine {fine}, {kdco / 1e6:.3f} MHz a code), "
        f"event-driven divider, reference buffer and TDC ({tap * 1e12:.2f} ps a tap, "
        f"offset {offset * 1e12:+.1f} ps, from the TDC run); the TDC on transistors would hold "
        f"the whole run at 3 ps steps, far over its CPU budget")
    first_div = first_event_div(setup, dco, fine)
    refb_first = (first_div - set_point - setup["start_error"]) % bench.TREF
    stop = first_div + SETTLE_LIMIT * bench.TREF
    cpu = setup["cpu"]
    bench.ngspice(setup, "settle", settling_deck(setup, dco, tdc, refb_first, stop), False)
    result = settling_analysis(setup, bench.waveforms(setup["folder"] / "settle.dat", SETTLE_VECTORS),
                               set_point, tap, coarse, log)
    result["cpu"] = setup["cpu"] - cpu
    return result


def settling_analysis(setup, waves, set_point, tap, coarse, log):
    vdd, ratio = setup["vdd"], setup["ratio"]
    time_axis, vectors = waves
    refb = measure.crossings(time_axis, vectors["v(refb)"], vdd / 2, "rise")
    div = measure.crossings(time_axis, vectors["v(div)"], vdd / 2, "rise")
    div = div[div > bench.START_UP]
    delays = measure.ref_to_div_delays(refb, div)
    div = div[len(div) - len(delays):]
    errors = delays - set_point
    lock = np.interp(div, time_axis, vectors["v(lock)"]) > vdd / 2
    fine = bench.word(time_axis, vectors, "lf", 7, div + 0.5 * bench.TREF, vdd)
    bands = bench.word(time_axis, vectors, "lc", 5, div + 0.5 * bench.TREF, vdd)
    if np.any(bands != coarse):
        moved = int(np.flatnonzero(bands != coarse)[0])
        raise CornerError(f"the coarse code left {coarse} at cycle {moved}, and the event-driven DCO models one band")
    if np.any(vectors["v(lcal)"] > vdd / 2):
        raise CornerError("the logic selected TDC calibration during the settling run")

    table = setup["folder"] / "settle_cycles.csv"
    with open(table, "w") as stream:
        stream.write("time_ns,error_ps,fine_code,lock\n")
        for n in range(errors.size):
            stream.write(f"{div[n] * 1e9:.4f},{errors[n] * 1e12:.2f},{fine[n]},{int(lock[n])}\n")

    found = settled_at(errors, tap)
    if found is None:
        tail = window_trend(errors[-SETTLE_WINDOW:])
        raise CornerError(f"the settling run did not settle in {errors.size} cycles: over its last "
                          f"{SETTLE_WINDOW} the error's mean is {tail[0] * 1e12:+.2f} ps and its slope "
                          f"{tail[1] * 1e12:+.3f} ps a cycle")
    end, mean, slope = found
    log(f"settling criterion: over {SETTLE_WINDOW} cycles, |mean error| within {SETTLE_MEAN * tap * 1e12:.2f} ps "
        f"({SETTLE_MEAN:g} tap) and |slope| within {SETTLE_SLOPE * tap * 1e12:.3f} ps a cycle ({SETTLE_SLOPE:g} tap); "
        f"limit {SETTLE_LIMIT} cycles")
    log(f"settling run settled after {end} cycles: mean {mean * 1e12:+.2f} ps, slope {slope * 1e12:+.3f} ps a cycle "
        f"over cycles {end - SETTLE_WINDOW} to {end - 1}")

    # every cycle from the settled point to the run's end stays in the window
    window = bench.LOCK_WINDOW * tap
    outside = np.flatnonzero(np.abs(errors[end - 1:]) > window)
    if outside.size:
        cycle = end - 1 + int(outside[0])
        raise CornerError(f"the settling run left the lock window after settling: cycle {cycle} of {errors.size} "
                          f"has an error of {errors[cycle] * 1e12:+.2f} ps, outside +/-{window * 1e12:.2f} ps")

    held = measure.held_cycles(delays, set_point, window, lock)
    frequency = float("nan")
    if held >= 2:
        frequency = ratio * (held - 1) / (div[-1] - div[-held])
    tail = errors[end - 1:]
    settled_fine = fine[end - SETTLE_WINDOW:end]
    log(f"settling run: start error {errors[0] * 1e12:+.1f} ps, {held} cycles held in lock at the end of its "
        f"{errors.size} cycles, errors {tail.min() * 1e12:+.2f} to {tail.max() * 1e12:+.2f} ps from the settled "
        f"point on, fine codes {settled_fine.min()} to {settled_fine.max()} over the settled window; "
        f"per-cycle table in {table}")
    return {"settled": end, "held": held, "cycles": int(errors.size), "start_error": float(errors[0]),
            "frequency": frequency, "fine": int(round(settled_fine.mean())), "mean": mean, "slope": slope,
            "errors": errors}


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def timed(setup, command, stream, cwd):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup["cpu"] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.returncode


def build_model(setup):
    with open(setup["folder"] / "model_build.log", "w") as stream, model_build.held():
        code = timed(setup, model_build.COMMAND, stream, bench.ROOT)
    binary = model_build.BINARY
    if code != 0 or not binary.is_file():
        raise CornerError(f"the model runner did not build; see {setup['folder'] / 'model_build.log'}")
    return binary


def write_model_fit(setup, codes, tdc, path):
    """A fit file from the bench's own readings. Only the preset band and the
    TDC are measured; the rest is filled in and never visited by a step run."""
    coarse, fine, kdco, frequency = codes
    tap, offset = tdc
    low, high = event_dco(fine, frequency, kdco)
    # The model runs its reset band before the presets are written, so every
    # band must stay under the divider's limit, which its plant asserts.
    rise = min(BAND_RATIO, (BAND_CEILING / high) ** (1 / max(1, 31 - coarse)))
    ratios = [(BAND_RATIO if code < coarse else rise) ** (code - coarse) for code in range(32)]
    table = [(low * ratio, high * ratio) for ratio in ratios]
    temp = float(setup["temp_c"])
    temps = tuple(sorted({-40.0, temp, 125.0}))
    temps = (temps[0], temp, temps[-1])
    fit = model_fit.Fit(setup["corner"], temp, setup["vdd"], temps, [table, table, table],
                        [code / 127 for code in range(128)], tap, offset, offset, bench.REF_LAG, DIV_DELAY)
    notes = [
        f"Written by the loop bench at {setup['corner']} from its own runs.",
        f"Measured: band {coarse} from {frequency:.6e} Hz at fine {fine} and {kdco:.6e} Hz a fine code,",
        "linear in the fine code, and the TDC tap and offset from the bench's TDC run.",
        f"Filled in: the bands below at {BAND_RATIO} a coarse code, those above at {rise:.4f} up to",
        f"{BAND_CEILING:.3e} Hz, one table at every temperature,",
        "the calibration offset equal to the offset, and the buffer and divider delays.",
    ]
    model_fit.write_fit(fit, path, notes)


def run_model(setup, binary, name, arguments):
    """One model case; its per-cycle table as columns."""
    table = setup["folder"] / f"model_{name}.csv"
    log_path = setup["folder"] / f"model_{name}.log"
    command = [str(binary), f"+fit={setup['fit_path']}", "+case=step", f"+csv={table}", *arguments]
    with open(log_path, "w") as stream:
        code = timed(setup, command, stream, setup["folder"])
    if code != 0:
        raise CornerError(f"model case {name} failed (exit code {code}); see {log_path}")
    return read_table(table, ("cycle", "phase_error_s", "fine", "lock"))


def read_table(path, columns):
    """Named columns of a CSV table as arrays; a missing column or value fails."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise CornerError(f"cannot read {path}: {error}") from None
    if not rows or any(name not in rows[0] for name in columns):
        raise CornerError(f"{path} has no rows or lacks a column of {', '.join(columns)}")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except (TypeError, ValueError):
        raise CornerError(f"{path} holds a value that is not a number") from None


def from_first_update(errors, fine, preset):
    """Errors from the sample whose word makes the first fine-code change."""
    moved = np.flatnonzero(np.asarray(fine) != preset)
    if moved.size == 0 or moved[0] == 0:
        raise CornerError("the fine code never moved from its preset after the first sample")
    return np.asarray(errors)[moved[0] - 1:]


def step_difference(stepped, unstepped, first, step):
    """The stepped run less its unstepped twin from the sample at index
    first that carries the step. Ahead of it the twins must agree, and the
    sample at the step must have moved by about -step."""
    stepped, unstepped = np.asarray(stepped, dtype=float), np.asarray(unstepped, dtype=float)
    count = min(stepped.size, unstepped.size)
    if not 0 < first < count:
        raise CornerError(f"the runs hold {stepped.size} and {unstepped.size} samples, where the step is at {first}")
    difference = stepped[:count] - unstepped[:count]
    ahead = np.abs(difference[:first])
    if ahead.max() > TWIN_LIMIT:
        raise CornerError(f"the stepped and unstepped runs differ by {ahead.max() * 1e12:.2f} ps ahead of the step, "
                          "so they did not start from the same state")
    if abs(difference[first] + step) > 0.5 * abs(step):
        raise CornerError(f"the sample at the step moved by {difference[first] * 1e12:+.1f} ps against its twin "
                          f"where {-step * 1e12:+.1f} ps was placed")
    return difference[first:]


# ----------------------------------------------------------------------------
# Transistor runs started in lock
# ----------------------------------------------------------------------------

def stepped_reference(vdd, ref_delay, step_edge, step, edges):
    """REF source as a PWL: 60 ps edges, edge step_edge and later moved by step."""
    points = ["0 0"]
    for k in range(edges):
        rise = ref_delay + k * bench.TREF + (step if k >= step_edge else 0.0)
        points += [f"{rise:.6e} 0", f"{rise + REF_EDGE:.6e} {vdd:g}",
                   f"{rise + bench.TREF / 2:.6e} {vdd:g}", f"{rise + bench.TREF / 2 + REF_EDGE:.6e} 0"]
    return "Vref REF_SRC 0 pwl(" + " ".join(points) + ")"


def locked_deck(setup, ref_delay, step_edge, stop, codes=None, step=REF_STEP, stem="loop"):
    edges = int(stop / bench.TREF) + 2
    return bench.loop_deck(setup, ref_delay, stop,
                           stepped_reference(setup["vdd"], ref_delay, step_edge, step, edges), codes, stem)


def dco_edges(setup, stem="loop"):
    time_axis, vectors = bench.waveforms(setup["folder"] / f"{stem}.dat", ("v(xtop.outdiv)", "v(xtop.div)"))
    dco = measure.crossings(time_axis, vectors["v(xtop.outdiv)"], setup["vdd"] / 2, "rise")
    div = measure.crossings(time_axis, vectors["v(xtop.div)"], setup["vdd"] / 2, "rise")
    return dco, div[div > bench.START_UP]


def spur_window(dco, div, first, cycles):
    """DCO rising edges from the one nearest DIV edge first to the one
    nearest DIV edge first + cycles, a whole number of reference periods."""
    if div.size <= first + cycles:
        raise CornerError(f"the run holds {div.size} DIV edges, where the spur window needs {first + cycles + 1}")
    start = int(np.argmin(np.abs(dco - div[first])))
    end = int(np.argmin(np.abs(dco - div[first + cycles])))
    return dco[start:end + 1]


class Misplaced(CornerError):
    """A run whose own first DIV edge is not the one REF was placed on."""

    def __init__(self, first_div):
        super().__init__(f"the run's first DIV edge came at {first_div * 1e9:.4f} ns, not where REF was placed")
        self.first_div = first_div


def transistor_run(setup, name, deck, stop, timing, gains, log, first_div=None, stem="loop"):
    """One run with every block on transistors, its files named by stem: its
    CPU, the bench's per-cycle analysis, and the per-cycle errors and fine
    codes. A run whose first DIV edge lies half a DCO period or more from
    first_div stops with Misplaced before its analysis."""
    tap, set_point = timing
    cpu, started = setup["cpu"], time.time()
    text = bench.ngspice(setup, stem, deck)
    seconds = bench.cpu_seconds(text)
    log(f"{name} done in {(time.time() - started) / 60:.1f} min, "
        f"{seconds / (stop * 1e9):.1f} s of CPU a nanosecond")
    prefix = "" if stem == "loop" else f"{stem}_"
    print(f"{prefix}time_points = {bench.time_points(text)}")
    print(f"{prefix}cpu_seconds = {seconds:.0f}")
    if first_div is not None:
        _, div = dco_edges(setup, stem)
        if div.size and abs(div[0] - first_div) >= 0.5 / (setup["ratio"] * bench.FREF_HZ):
            raise Misplaced(div[0])
    result = bench.analyse(setup, tap, set_point, gains, log, stem)
    result["cpu"] = setup["cpu"] - cpu
    table = read_table(setup["folder"] / f"{stem}_cycles.csv", ("delay_ps", "fine_code"))
    result["errors"], result["fine"] = table["delay_ps"] * 1e-12, table["fine_code"]
    return result


def placed_run(name, first_div, run, log):
    """run(first_div) with REF placed from the first DIV edge of the DCO and
    divider alone. The ring's start decides which DCO edge the divider counts
    first, and at twice the wire load the whole analog top can count another,
    so a run that did is run once more with REF placed on its own edge."""
    try:
        return run(first_div)
    except Misplaced as misplaced:
        log(f"{name}: its first DIV edge came at {misplaced.first_div * 1e9:.4f} ns, "
            f"{(misplaced.first_div - first_div) * 1e12:+.1f} ps from the DCO and divider alone, which counted another "
            "DCO edge first; the run is repeated with REF placed on its own edge")
        return run(misplaced.first_div)


def locked_run(setup, codes, tdc, settled_fine, gains, presets, log):
    """Every block on transistors from the settled codes, REF placed for
    zero error, run twice: stepped at STEP_SAMPLE, and unstepped. Only the
    step differs, so the difference of the two is the step response without
    the run's own drift. The stepped run's figures, with the count and sign
    errors of both, its errors and those of its twin."""
    coarse = codes[0]
    setup["cosim"] = bench.build_cosim(setup, {**presets, "RESET_FINE": settled_fine})
    tap, offset = tdc
    set_point = offset + bench.SET_CODE * tap
    first = STEP_SAMPLE

    def run(first_div):
        ref_delay = (first_div - set_point - bench.REF_LAG) % bench.TREF
        step_edge = int(round((first_div + first * bench.TREF - set_point - bench.REF_LAG - ref_delay) / bench.TREF))
        stop = first_div + (first + STEP_CYCLES - 1 + 0.6) * bench.TREF
        log(f"locked run: every block on transistors from coarse {coarse} fine {settled_fine} (integrator "
            f"{settled_fine}), REF placed for zero error and moved {REF_STEP * 1e12:.0f} ps later from sample "
            f"{first}, {stop * 1e9:.1f} ns")
        stepped = transistor_run(setup, "locked run", locked_deck(setup, ref_delay, step_edge, stop, (coarse, settled_fine)),
                                 stop, (tap, set_point), gains, log, first_div)
        log("unstepped locked run: the same deck with a step of 0 ps")
        unstepped = transistor_run(setup, "unstepped locked run",
                                   locked_deck(setup, ref_delay, step_edge, stop, (coarse, settled_fine), 0.0, "loop_unstepped"),
                                   stop, (tap, set_point), gains, log, first_div, "loop_unstepped")
        return stepped, unstepped

    stepped, unstepped = placed_run("locked run", bench.first_div_edge(setup, coarse, settled_fine), run, log)
    result = {**stepped, "unstepped": unstepped["errors"], "step_sample": first,
              "checked": min(stepped["checked"], unstepped["checked"]),
              "cpu": stepped["cpu"] + unstepped["cpu"], "run_cpu": (stepped["cpu"], unstepped["cpu"])}
    for name in ("count_errors", "sign_checks", "sign_errors"):
        result[name] = stepped[name] + unstepped[name]
    if bench.process(setup) == "ss":
        dco, div = dco_edges(setup, "loop_unstepped")
        window = spur_window(dco, div, SPUR_FIRST, SPUR_CYCLES)
        result["spur"] = spur_dbc(window, bench.FREF_HZ)
        last = SPUR_FIRST + SPUR_CYCLES
        log(f"spur: unstepped locked run, DCO rising edges from DIV edge {SPUR_FIRST} to DIV edge {last} "
            f"({div[SPUR_FIRST] * 1e9:.2f} to {div[last] * 1e9:.2f} ns, {window.size} edges); frequency resolution "
            f"{1 / (window[-1] - window[0]) / 1e6:.2f} MHz, so the 250 MHz line is bin {SPUR_CYCLES}")
    return result


def model_step(setup, binary, codes, fine, registers):
    """The model's response to the same reference step from the same codes,
    as the stepped case less an unstepped twin, from the sample that carries
    the step."""
    kp_register, ki_register = registers
    arguments = [f"+ratio={setup['ratio']}", f"+coarse={codes[0]}", f"+fine={fine}", f"+kp={kp_register}",
                 f"+ki={ki_register}", f"+lock_count={bench.LOCK_COUNT}", f"+band_step={NO_TRIAL_STEP}",
                 f"+settle={MODEL_SETTLE}", f"+after={STEP_CYCLES + 4}"]
    stepped = run_model(setup, binary, "step", [*arguments, f"+step_ps={REF_STEP * 1e12:.3f}"])
    unstepped = run_model(setup, binary, "step_unstepped", [*arguments, "+step_ps=0"])
    cycles = [bench.measured((setup["folder"] / f"model_{name}.log").read_text(), "step_cycle")
              for name in ("step", "step_unstepped")]
    if cycles[0] != cycles[1] or not np.array_equal(stepped["cycle"], unstepped["cycle"]):
        raise CornerError(f"the model's stepped and unstepped cases step at cycles {cycles[0]:.0f} and "
                          f"{cycles[1]:.0f} or differ in their cycles")
    after = np.flatnonzero(stepped["cycle"] > cycles[0])
    if after.size == 0:
        raise CornerError("the model's table ends at its step")
    difference = stepped["phase_error_s"] - unstepped["phase_error_s"]
    jumped = [n for n in after[:3] if abs(difference[n]) > 0.5 * REF_STEP]
    if not jumped or jumped[0] == 0:
        raise CornerError("no model sample within three cycles of the step carries it")
    return step_difference(stepped["phase_error_s"], unstepped["phase_error_s"], jumped[0], REF_STEP)


def model_start(setup, binary, codes, tap, start_error, registers):
    """The model's response to the start error from the same codes, from the
    sample whose word makes the first update, on the bench's set point."""
    kp_register, ki_register = registers
    # The model measures from the middle of code 32, the bench from its start.
    start_ps = (start_error - 0.5 * tap) * 1e12
    arguments = [f"+ratio={setup['ratio']}", f"+coarse={codes[0]}", f"+fine={codes[1]}", f"+kp={kp_register}",
                 f"+ki={ki_register}", f"+lock_count={bench.LOCK_COUNT}", f"+band_step={NO_TRIAL_STEP}",
                 f"+start_ps={start_ps:.3f}",
                 "+settle=1", "+step_ps=0", f"+after={AGREEMENT_CYCLES + 8}"]
    table = run_model(setup, binary, "start", arguments)
    return from_first_update(table["phase_error_s"] + 0.5 * tap, table["fine"], codes[1])


def corner_temperature(header):
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise CornerError(f"{header} sets no .temp")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def corner_bench(setup, log):
    """Every loop figure at the corner, each printed with the run it comes from."""
    ratio = setup["ratio"]
    target = ratio * bench.FREF_HZ
    setup["temp_c"] = corner_temperature(setup["header"])
    log(f"ratio {ratio}, {target / 1e9:.2f} GHz, start error {setup['start_error'] * 1e12:+.1f} ps")
    print(f"devices = {bench.prepare(setup, log)}")

    coarse, fine, _, frequency = bench.find_codes(setup, log, target)
    kdco = bench.fine_gain(setup, log, coarse, fine, target)
    codes = (coarse, fine, kdco, frequency)
    print(f"coarse_preset = {coarse}")
    print(f"fine_preset = {fine}")
    print(f"kdco_mhz = {kdco / 1e6:.4f}")
    tap, offset = bench.tdc_fit(setup, log)
    tdc = (tap, offset)
    set_point = offset + bench.SET_CODE * tap
    log(f"TDC: {tap * 1e12:.2f} ps a tap, code 32 at {set_point * 1e12:.1f} ps from REFB to STOP")
    print(f"tap_ps = {tap * 1e12:.3f}")

    kp = loopgain.kp_for_alpha(bench.ALPHA, kdco, frequency, tap, bench.FREF_HZ)
    kp_register, ki_register, gains = bench.gain_registers(kp, ratio)
    registers = (kp_register, ki_register)
    log(f"Kp {kp:.4f}: KP register {kp_register}, KI register {ki_register}, "
        f"Kp {gains[0]:.4f} and Ki {gains[1]:.5f} after the ratio's scale")
    # The product resets into the start-up sequence, so these runs ask for
    # tracking from the preset codes by their own reset state.
    presets = {"RESET_STATE": bench.STATE_TRACK, "RESET_RATIO": ratio, "RESET_COARSE": coarse, "RESET_FINE": fine,
               "RESET_KP": kp_register, "RESET_KI": ki_register, "RESET_LOCK_COUNT": bench.LOCK_COUNT}
    setup["cosim"] = bench.build_cosim(setup, presets)

    # settling run: the lock rows
    settle = settling_run(setup, codes, tdc, log)
    print(f"# lock_cycles, start_error_ps and freq_ghz: settling run at {setup['corner']} (event-driven DCO, "
          f"divider, reference and TDC fitted by this bench's runs, logic in co-simulation), "
          f"settled after {settle['settled']} cycles, held cycles counted back from its last of "
          f"{settle['cycles']}, {settle['cpu']:.1f} s of CPU")
    print(f"settle_cycles = {settle['settled']}")
    print(f"settle_run_cycles = {settle['cycles']}")
    print(f"settle_mean_ps = {settle['mean'] * 1e12:.3f}")
    print(f"settle_slope_ps = {settle['slope'] * 1e12:.4f}")
    print(f"settle_cpu_seconds = {settle['cpu']:.1f}")
    print(f"lock_cycles = {settle['held']}")
    print(f"start_error_ps = {abs(settle['start_error']) * 1e12:.2f}")
    print(f"freq_ghz = {settle['frequency'] / 1e9:.5f}")

    # model runner and its fit from this bench's readings
    binary = build_model(setup)
    setup["fit_path"] = setup["folder"] / "loop_fit.txt"
    write_model_fit(setup, codes, tdc, setup["fit_path"])
    log(f"model fit written to {setup['fit_path']} (preset band and TDC measured, the rest filled in)")

    if bench.process(setup) == "tt":
        result = whole_run(setup, codes, tdc, gains, log)
        transistor = from_first_update(result["errors"], result["fine"], fine)
        model = model_start(setup, binary, codes, tap, result["start_error"], registers)
        step, name, count = result["start_error"], "start error", AGREEMENT_CYCLES
        print(f"# transistor_lock_cycles, cycles_checked, count_errors and sign_errors: whole transistor run "
              f"at tt, 31 cycles from the preset codes, held in the lock window at its end and not settled, "
              f"{result['cpu']:.0f} s of CPU")
    else:
        # the model first, so that a fault in it stops the bench before the long runs
        model = model_step(setup, binary, codes, settle["fine"], registers)
        result = locked_run(setup, codes, tdc, settle["fine"], gains, presets, log)
        transistor = step_difference(result["errors"], result["unstepped"], result["step_sample"], REF_STEP)
        step, name, count = -REF_STEP, "reference step", STEP_CYCLES
        print(f"# cycles_checked, count_errors and sign_errors: locked runs at {setup['corner']}, every block on "
              f"transistors from the settled codes, stepped and unstepped, the cycles of each run checked and "
              f"the errors of both counted, {result['run_cpu'][0]:.0f} and {result['run_cpu'][1]:.0f} s of CPU")
        if "spur" in result:
            print(f"# ref_spur_dbc: unstepped locked run at ss, DIV edges {SPUR_FIRST} to {SPUR_FIRST + SPUR_CYCLES} "
                  f"({SPUR_CYCLES} reference periods)")
            print(f"ref_spur_dbc = {result['spur']:.2f}")
    bench.report(result, bench.process(setup) == "tt" and not setup.get("stand_ins"))

    # agreement over the same cycles of both runs
    if transistor.size < count or len(model) < count:
        raise CornerError(f"the transistor run holds {transistor.size} cycles to compare and the model "
                          f"{len(model)}, where {count} are needed")
    for n in range(count):
        log(f"agreement cycle {n}: transistors {transistor[n] * 1e12:+8.2f} ps, model {model[n] * 1e12:+8.2f} ps")
    figure = agreement_pct(transistor[:count], model[:count], step)
    if bench.process(setup) == "tt":
        print(f"# step_error_pct: largest per-cycle difference over {count} cycles between the transistor run and "
              f"the model from the same codes, in % of the {name} ({abs(step) * 1e12:.1f} ps)")
    else:
        print(f"# step_error_pct: largest per-cycle difference over {count} cycles from the sample that carries "
              f"the step between the step responses (stepped less unstepped run) of the transistors and of the "
              f"model from the same codes, in % of the {name} ({abs(step) * 1e12:.1f} ps)")
    print(f"step_error_pct = {figure:.2f}")
    return 0


def whole_run(setup, codes, tdc, gains, log):
    """The 31-cycle run with every block on transistors from the presets."""
    coarse, fine = codes[:2]
    tap, offset = tdc
    set_point = offset + bench.SET_CODE * tap

    def run(first_div):
        ref_delay = (first_div - set_point - setup["start_error"] - bench.REF_LAG) % bench.TREF
        stop = first_div + bench.RUN_CYCLES * bench.TREF
        log(f"whole transistor run: {stop * 1e9:.0f} ns, first DIV edge at {first_div * 1e9:.3f} ns")
        return transistor_run(setup, "whole transistor run", bench.loop_deck(setup, ref_delay, stop, codes=(coarse, fine)),
                              stop, (tap, set_point), gains, log, first_div)

    return placed_run("whole transistor run", bench.first_div_edge(setup, coarse, fine), run, log)
