# ============================================================================
# model_bench.py  Loop dynamics, drift and cold start from the model
# ============================================================================

import csv
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from cedrin import loop_bench as bench
from cedrin import loopgain, model_build, model_fit, noise_budget

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

RATIOS          = tuple(range(16, 25))
COLD_RATIOS     = RATIOS
RAMP_RATIOS     = (16, 20, 24)
ROOM_C          = 25.0
TEMP_ENDS_C     = (-40.0, 125.0)
HOLD_US         = 50.0           # lock held after a cold start's first lock
FREF_HZ         = 250e6
BANDWIDTH_MHZ   = (4.0, 16.0)
PEAKING_DB      = 3.0
ALPHA           = 0.125          # preset phase gain, Ki = Kp/32
KP_SCALE        = 256            # KP register: Kp in fine codes per TDC code, times 256
KP_LIMIT        = 1023           # 10-bit KP register
# Steps as shares of half the TDC span, averaged, and the response taken
# over GATE_CYCLES after the step. The fine code's limit cycle wanders by
# about 15% of a mid-sized step long after the loop has settled, and a
# single step read that wander as peaking.
STEP_SHARES     = (0.4, 0.5, 0.6, -0.4, -0.5, -0.6)
GATE_CYCLES     = 200
SETTLE_CYCLES   = 300            # preset start to step, about three settling times
WATCHDOG_CYCLES = 25000          # 100 us of reference cycles
WATCHDOG_US     = WATCHDOG_CYCLES / FREF_HZ * 1e6
RAMPS_MS        = (("ramp", 10.0), ("ramp5", 5.0))
GRID_POINTS     = 4000
DROP_DB         = 3.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(bench.BenchError):
    pass


class ResponseError(ModelError):
    """A step response that can't be read as one."""


# ----------------------------------------------------------------------------
# Closed loop from a phase step
# ----------------------------------------------------------------------------

def normalised(errors, step):
    """Per-cycle phase error after a reference phase step, as a share of the
    step. errors[0] is the first sample that carries the step and must read
    the step itself, with either sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 16:
        raise ModelError(f"a step response needs at least 16 cycles, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ModelError("the step response holds a value that is not a number")
    if not np.isfinite(step) or step == 0:
        raise ModelError(f"the phase step must be a non-zero number, got {step!r}")
    share = errors[0] / step
    if abs(abs(share) - 1) > 0.25:
        raise ResponseError(f"the first sample after the step reads {share:.2f} of the step, not all of it")
    return errors / (np.sign(errors[0]) * abs(step))


def impulse_response(errors, step):
    """Closed-loop impulse response: differences of the loop's output phase."""
    return np.diff(1 - normalised(errors, step), prepend=0.0)


def transfer(impulse, freq_hz, fref_hz=FREF_HZ):
    """H(f) of an impulse response taken once a reference cycle."""
    z = np.exp(-2j * np.pi * np.outer(np.atleast_1d(freq_hz), np.arange(impulse.size)) / fref_hz)
    return z @ impulse


def bandwidth_peaking(errors, step, fref_hz=FREF_HZ):
    """-3 dB frequency (Hz) and peaking (dB) of the closed loop, both against
    its DC gain, from a phase-step response. A loop whose output does not
    settle within 20% of the step has no bandwidth, so it reads 0 Hz and its
    peaking is taken against the step itself."""
    impulse = impulse_response(errors, step)
    dc = impulse.sum()
    grid = np.geomspace(fref_hz / (4 * impulse.size), fref_hz / 2, GRID_POINTS)
    if not 0.8 <= dc <= 1.2:
        level = 20 * np.log10(np.abs(transfer(impulse, grid, fref_hz)))
        return 0.0, max(float(level.max()), 0.0)
    level = 20 * np.log10(np.abs(transfer(impulse, grid, fref_hz)) / dc)
    below = np.flatnonzero(level <= -DROP_DB)
    if below.size == 0 or below[0] == 0:
        raise ModelError("the response has no -3 dB point inside the searched range")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if 20 * np.log10(abs(transfer(impulse, middle, fref_hz)[0]) / dc) <= -DROP_DB:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), max(float(level.max()), 0.0)


def sampled_loop_errors(alpha, ratio, latency, cycles, step=1.0):
    """Phase error of the analytic sampled PI loop after a reference step,
    L = alpha (1 + r z/(z - 1)) z^-latency / (z - 1)."""
    phase = np.zeros(cycles + 1)
    commands = np.zeros(cycles)
    errors = np.zeros(cycles)
    integral = 0.0
    for n in range(cycles):
        errors[n] = step - phase[n]
        integral += errors[n]
        commands[n] = alpha * (errors[n] + ratio * integral)
        phase[n + 1] = phase[n] + (commands[n - latency] if n >= latency else 0.0)
    return errors


def fitted_loop(response, latency=1):
    """alpha and Ki/Kp of the analytic sampled loop nearest a normalised
    phase-step response, by least squares."""
    from scipy.optimize import minimize

    response = np.asarray(response, dtype=float)

    def misfit(point):
        alpha, ratio = point
        if alpha <= 0 or ratio < 0 or not loopgain.is_stable(alpha, ratio, latency):
            return 1e9
        return float(np.sum((sampled_loop_errors(alpha, ratio, latency, response.size) - response) ** 2))

    best = minimize(misfit, [ALPHA, 1 / 32], method="Nelder-Mead", options={"xatol": 1e-5, "fatol": 1e-9})
    if not best.success or best.fun >= 1e9:
        raise ModelError("no sampled loop fits the model's step response")
    return float(best.x[0]), float(best.x[1]), float(np.sqrt(best.fun / response.size))


def fitted_figures(response, latency=1):
    """The sampled loop nearest a normalised step response, with its
    bandwidth (MHz) and peaking (dB) from the loop's transfer function."""
    alpha, ki_over_kp, misfit = fitted_loop(response, latency)
    try:
        bandwidth = loopgain.bandwidth(alpha, ki_over_kp, latency, FREF_HZ)
        peaking = loopgain.peaking(alpha, ki_over_kp, latency, FREF_HZ)
    except ValueError as fault:
        raise ModelError(f"the fitted loop has no bandwidth or peaking: {fault}") from None
    return {"alpha": alpha, "ki_over_kp": ki_over_kp, "misfit": misfit,
            "bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking}


def worst(figures, low=None, high=None):
    """(key, value) of the figure with the least margin to its limits."""
    if not figures:
        raise ModelError("no figure to pick the worst from")

    def margin(value):
        margins = [value - low if low is not None else np.inf, high - value if high is not None else np.inf]
        return min(margins)

    key = min(figures, key=lambda name: margin(figures[name]))
    return key, figures[key]


def largest(figures):
    """(key, value) of the largest figure."""
    if not figures:
        raise ModelError("no figure to pick the largest from")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


# ----------------------------------------------------------------------------
# Cold starts, ramps and coarse steps
# ----------------------------------------------------------------------------

def cold_temperatures(corner_c):
    """The corner's own temperature, then 25 C and the ends not yet named."""
    if not np.isfinite(corner_c):
        raise ModelError(f"the corner's temperature {corner_c!r} is not a number")
    temperatures = [float(corner_c)]
    for temp in (ROOM_C, *TEMP_ENDS_C):
        if temp not in temperatures:
            temperatures.append(temp)
    return tuple(temperatures)


def needed(figures, name, *keys):
    for key in keys:
        if key not in figures:
            raise ModelError(f"model case {name} printed no {key}")
    return [figures[key] for key in keys]


def cold_outcome(figures, name, hold_us=HOLD_US):
    """Lock time (us) of a cold start that held lock for hold_us, or None
    with the reasons it failed."""
    reasons = []
    if figures.get("loop_failures"):
        reasons.append(f"model assertion {figures['loop_failure']!r}")
    slips, = needed(figures, name, "slips")
    if figures.get("cal_fail"):
        at = f" at {figures['cal_fail_us']:.2f} us" if "cal_fail_us" in figures else ""
        reasons.append(f"cal_fail{at}" + (" after its first lock" if "lock_us" in figures else ""))
    if "lock_us" not in figures:
        if not figures.get("cal_fail"):
            needed(figures, name, "watchdog_cycles")
            reasons.append(f"watchdog, no lock in {WATCHDOG_US:.0f} us")
        return None, reasons
    lock_us, held_us, losses = needed(figures, name, "lock_us", "held_us", "lock_losses")
    if losses > 0:
        first = f", the first at {figures['first_loss_us']:.2f} us" if "first_loss_us" in figures else ""
        reasons.append(f"lost lock {losses:g} {'time' if losses == 1 else 'times'} after its first lock{first}")
    if slips > 0:
        reasons.append(f"{slips:g} cycle slips after lock")
    if held_us < hold_us:
        reasons.append(f"lock held for {held_us:.2f} us, not {hold_us:g} us")
    return (None if reasons else lock_us), reasons


def ramp_figures(figures, name):
    """Slips, peak error (UI) and lock losses of one ramp run. The peak over
    the ramp alone where the model gives it, else the peak since lock."""
    peak = "ramp_peak_error_ui" if "ramp_peak_error_ui" in figures else "peak_error_ui"
    slips, peak_ui, losses = needed(figures, name, "slips", peak, "lock_losses")
    return {"slips": slips, "peak_error_ui": peak_ui, "lock_losses": losses}


def ramp_totals(rows):
    """Slips and lock losses summed over the ratios, and the worst peak
    error with its ratio."""
    if not rows:
        raise ModelError("no ramp figures to sum")
    ratio, peak = largest({ratio: row["peak_error_ui"] for ratio, row in rows.items()})
    return {"slips": sum(row["slips"] for row in rows.values()), "peak_error_ui": peak,
            "lock_losses": sum(row["lock_losses"] for row in rows.values()), "peak_ratio": ratio}


def coarse_hit(figures, name):
    """Largest coarse-step phase hit of a run in taps, the steps counted
    and where the largest was."""
    taps, steps = needed(figures, name, "coarse_hit_taps", "coarse_hit_steps")
    if not (np.isfinite(taps) and taps >= 0) or steps < 0:
        raise ModelError(f"model case {name} printed a coarse hit of {taps!r} taps over {steps!r} steps")
    where = None
    if steps > 0:
        start, end, at_us, temp = needed(figures, name, "coarse_hit_from", "coarse_hit_to", "coarse_hit_us",
                                         "coarse_hit_temp_c")
        where = f"coarse {start:g} to {end:g} at {at_us:.2f} us and {temp:.1f} C"
    return {"taps": taps, "steps": steps, "where": where}


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def build_model(setup, log):
    with open(setup["folder"] / "model_build.log", "w") as stream, model_build.held():
        code = model_fit.timed_run(model_build.COMMAND, bench.ROOT, stream, "build")
    binary = model_build.BINARY
    if code != 0 or not binary.is_file():
        raise ModelError(f"the model did not build; see {setup['folder'] / 'model_build.log'}")
    log(f"model runner {binary}, rebuilt only if a source is newer")
    return binary


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"the model printed {line.strip()!r}, which is not a number") from None
    return figures


def run_model(setup, binary, name, arguments, loop_may_fail=False):
    """One model case; its printed figures, or a stop on a failed run.

    A run that reached its end and failed only the plant's assertions (the
    DCO above the divider's range, say) is a loop that failed, not a broken
    run. Where the caller allows it, its figures come back with the count
    in "loop_failures" and the first report in "loop_failure"."""
    log_path = setup["folder"] / f"model_{name}.log"
    command = [str(binary), f"+fit={setup['fit_path']}", *arguments]
    with open(log_path, "w") as stream:
        code = model_fit.timed_run(command, setup["folder"], stream, "model")
    text = log_path.read_text(errors="replace")
    figures = parse_figures(text)
    # Cycle slips are assertions, so a run that slips exits non-zero; its
    # slips are a figure when they are the only assertions that failed.
    failures = figures.get("assertion_failures", 0) - figures.get("slips", 0)
    ended = "cycles" in figures and "assertion_failures" in figures
    if code != 0 and not (ended and failures == 0):
        if not (loop_may_fail and ended and failures > 0):
            raise ModelError(f"model case {name} failed (exit code {code}); see {log_path}")
        reports = [line.split(":", 1)[1].strip() for line in text.splitlines() if line.startswith("model assertion at")]
        figures["loop_failures"] = failures
        figures["loop_failure"] = reports[0] if reports else "no report printed"
    return figures


def failed_loop(figures, name):
    """How a run's loop failed, for the log, or None."""
    if not figures.get("loop_failures"):
        return None
    return f"{figures['loop_failures']:g} model assertions failed in {name}, the first {figures['loop_failure']!r}"


def read_cycles(path):
    """The model's per-cycle CSV as columns."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    needed = ("cycle", "phase_error_s", "lock")
    if not rows or any(name not in rows[0] for name in needed):
        raise ModelError(f"{path} has no rows or lacks a column of {', '.join(needed)}")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in needed}
    except (TypeError, ValueError):
        raise ModelError(f"{path} holds a value that is not a number") from None


def step_errors(cycles, step_cycle, step):
    """Phase errors from the first sample that carries the step."""
    after = cycles["cycle"] > step_cycle
    before = cycles["phase_error_s"][~after][-8:]
    if before.size < 8:
        raise ModelError("fewer than 8 cycles were recorded before the step")
    errors = cycles["phase_error_s"][after] - before.mean()
    jumped = np.flatnonzero(np.abs(errors) > 0.5 * abs(step))
    if jumped.size == 0 or jumped[0] > 2:
        raise ResponseError("no sample within two cycles of the step carries it")
    return errors[jumped[0]:]


# ----------------------------------------------------------------------------
# Gains and presets from the fit
# ----------------------------------------------------------------------------

def presets(fit, ratio):
    """Coarse and fine codes nearest the ratio's frequency at the corner,
    in the nearest band where none holds it."""
    target = ratio * FREF_HZ
    coarse = model_fit.band_for(fit.bands[1], target)
    fine = min(range(model_fit.FINE_CODES), key=lambda code: abs(fit.frequency(coarse, code) - target))
    return coarse, fine


def fine_step(fit, coarse):
    """Mean fine step of a band at the corner, in Hz a code."""
    low, high = fit.bands[1][coarse]
    return (high - low) / (model_fit.FINE_CODES - 1)


def preset_gains(fit):
    """KP and KI registers for alpha = 0.125 at N = 20 from the fitted fine
    step and tap. KI counts Ki in 2^-13 fine codes, so KI = KP gives Ki = Kp/32."""
    coarse, _ = presets(fit, 20)
    kdco = fine_step(fit, coarse)
    kp = loopgain.kp_for_alpha(ALPHA, kdco, 20 * FREF_HZ, fit.tdc_tap_s, FREF_HZ)
    register = min(KP_LIMIT, max(1, int(round(kp * KP_SCALE))))
    return register, register, kdco


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def step_runs(setup, binary, ratio, gains, cold, log):
    """Averaged phase-step response at one ratio, or None where the loop
    does not lock before the step."""
    fit = setup["fit"]
    coarse, fine = presets(fit, ratio)
    gains_used = "calibrated" if cold else "preset"
    responses = []
    for index, share in enumerate(STEP_SHARES):
        step = share * 32 * fit.tdc_tap_s
        name = f"step_{ratio}_{gains_used}_{index}"
        table = setup["folder"] / f"{name}.csv"
        arguments = ["+case=step", f"+ratio={ratio}", f"+coarse={coarse}", f"+fine={fine}", f"+kp={gains[0]}",
                     f"+ki={gains[1]}", f"+step_ps={step * 1e12:.3f}", f"+after={GATE_CYCLES + 10}",
                     f"+max_cycles={WATCHDOG_CYCLES}", f"+cold={int(cold)}", f"+csv={table}"]
        if not cold:
            arguments += [f"+settle={SETTLE_CYCLES}", "+start_ps=0"]
        figures = run_model(setup, binary, name, arguments, loop_may_fail=True)
        failure = failed_loop(figures, name)
        if failure and cold and figures.get("lock_cycle", -1) < 0:
            log(f"ratio {ratio}: {failure} before lock, so the cold start counts as no lock")
            return None
        if failure:
            raise ResponseError(failure)
        if figures.get("lock_cycle", -1) < 0 and cold:
            return None
        if "step_cycle" not in figures:
            raise ModelError(f"model case {name} printed no step_cycle")
        cycles = read_cycles(table)
        errors = step_errors(cycles, figures["step_cycle"], step)[:GATE_CYCLES]
        if errors.size < GATE_CYCLES:
            raise ModelError(f"model case {name} recorded {errors.size} cycles after the step, not {GATE_CYCLES}")
        responses.append(normalised(errors, step))
    return np.mean(responses, axis=0)


def step_case(setup, binary, ratio, gains, log):
    """Bandwidth and peaking at one ratio: calibrated gains from a cold
    start, or the preset gains where calibration fails."""
    for gains_used, cold in (("calibrated", True), ("preset", False)):
        try:
            response = step_runs(setup, binary, ratio, gains, cold, log)
        except ResponseError as fault:
            log(f"ratio {ratio}: with the {gains_used} gains the model's loop gives no step response ({fault}), "
                "so it has no bandwidth and reads 0 MHz, and its peaking is not measured")
            return 0.0, None
        if response is not None:
            break
        log(f"ratio {ratio}: no lock from the cold start, so the steps run with the preset gains")
    bandwidth, peaking = bandwidth_peaking(response, 1.0)
    if bandwidth > 0:
        setup.setdefault("responses", {})[ratio] = response
    half_span = 32 * setup["fit"].tdc_tap_s * 1e12
    log(f"ratio {ratio}: bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB, from the model's response to "
        f"reference phase steps of +-{min(STEP_SHARES, key=abs) * half_span:.0f} to +-{max(STEP_SHARES) * half_span:.0f} ps "
        f"with {gains_used} gains, averaged over {len(STEP_SHARES)} steps and {GATE_CYCLES} cycles")
    if bandwidth == 0:
        log(f"ratio {ratio}: the model's loop did not settle after the steps, so it has no bandwidth and reads 0 MHz")
        return 0.0, peaking
    print(f"bandwidth_n{ratio}_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_n{ratio}_db = {peaking:.3f}")

    # the sampled loop fitted to the same response, beside the transform
    try:
        fitted = fitted_figures(response)
    except ModelError as fault:
        log(f"ratio {ratio}: {fault}, so the fitted loop's figures are not printed")
        return bandwidth / 1e6, peaking
    log(f"ratio {ratio}: nearest sampled loop alpha {fitted['alpha']:.4f}, Ki/Kp 1/{1 / fitted['ki_over_kp']:.1f} "
        f"(rms misfit {fitted['misfit']:.3f} of the step), bandwidth {fitted['bandwidth_mhz']:.2f} MHz, "
        f"peaking {fitted['peaking_db']:.2f} dB")
    print(f"fitted_alpha_n{ratio} = {fitted['alpha']:.4f}")
    print(f"fitted_ki_over_kp_n{ratio} = {fitted['ki_over_kp']:.5f}")
    print(f"fitted_bandwidth_n{ratio}_mhz = {fitted['bandwidth_mhz']:.3f}")
    print(f"fitted_peaking_n{ratio}_db = {fitted['peaking_db']:.3f}")
    return bandwidth / 1e6, peaking


def noise_figures(setup, log):
    """Jitter estimate at N = 16, 20 and 24, each through the loop that the
    model's response at its ratio fits and with the mean fine step of its
    own band, and the supply figures at N = 20."""
    names = ("jitter_ps", "supply_mhz_per_mv", "ripple_jitter_ps")
    ratios = (16, 20, 24)
    missing = [ratio for ratio in ratios if ratio not in setup.get("responses", {})]
    if missing:
        log(f"the model's loop gave no step response at ratio {', '.join(map(str, missing))}, so it has no jitter to "
            f"estimate and {', '.join(names)} are not printed")
        return

    fit = setup["fit"]
    loops = []
    for ratio in ratios:
        coarse, fine = presets(fit, ratio)
        step = fine_step(fit, coarse)
        alpha, ki_over_kp, misfit = fitted_loop(setup["responses"][ratio])
        log(f"the model's loop at ratio {ratio} is nearest the sampled loop with alpha {alpha:.4f} and Ki/Kp "
            f"1/{1 / ki_over_kp:.1f} (rms misfit {misfit:.3f} of the step); the noise budget takes these and "
            f"band {coarse}'s {step / 1e6:.3f} MHz fine step")
        loops.append({"alpha": alpha, "ki_over_kp": ki_over_kp, "latency_cycles": 1, "tdc_tap_s": fit.tdc_tap_s,
                      "fine_step_hz": step, "f0_hz": ratio * FREF_HZ, "ratio": ratio, "fref_hz": FREF_HZ,
                      "coarse": coarse, "fine": fine})
    # CI must not write into doc/, so the plot is drawn only when asked for
    plot = bench.ROOT / "doc" / "phase_noise_tt.png" if os.environ.get("CEDRIN_PLOT_NOISE") else None
    terms = noise_budget.budget(setup, loops, log, plot)
    model_fit.CPU_SECONDS["ngspice"] += terms.get("cpu_seconds", 0.0)
    log("jitter_ps is an estimate of random jitter from simulated sensitivities and device noise, shaped by the "
        f"model's loop, the worst of N = {', '.join(map(str, ratios))} with the DCO's thermal term floored; "
        "supply_mhz_per_mv and ripple_jitter_ps come from the schematic DCO at N = 20")
    for name in names:
        if name not in terms:
            raise ModelError(f"the noise budget gave no {name}")
        print(f"{name} = {terms[name]:.4f}")
    for ratio, row in terms["ratios"].items():
        for name in ("jitter_ps", "jitter_unfloored_ps", "power_mw", "fom_1mhz_db", "fom_10mhz_db"):
            print(f"noise_{ratio}_{name} = {row[name]:.4f}")


def ramp_figures_of(setup, results, log):
    """Each ramp's figures over RAMP_RATIOS, or none where a ratio failed."""
    tap = setup["fit"].tdc_tap_s
    for name, span in RAMPS_MS:
        rows = {}
        for ratio in RAMP_RATIOS:
            run = f"{name}_{ratio}"
            figures = results[run]
            if failure := failed_loop(figures, run):
                log(f"{name} at ratio {ratio}: {failure}; these are not slips")
                continue
            if figures.get("lock_cycle", -1) < 0:
                log(f"{name} at ratio {ratio}: the model never locked before the ramp, so the ramp was not run")
                continue
            row = rows[ratio] = ramp_figures(figures, run)
            taps = row["peak_error_ui"] * bench.TREF / tap
            log(f"{name} at ratio {ratio}: -40 to 125 C in {span:g} ms in the model, "
                f"{figures.get('coarse_steps', 0):g} coarse steps, {row['slips']:g} slips, {row['lock_losses']:g} "
                f"lock losses, peak error {row['peak_error_ui']:.5f} UI ({taps:.1f} taps of the corner's tap)")
        missing = [str(ratio) for ratio in RAMP_RATIOS if ratio not in rows]
        if missing:
            log(f"{name}: ratio {', '.join(missing)} gave no ramp figures, so {name}'s figures are not printed "
                "and its rows fail unmeasured")
            continue
        totals = ramp_totals(rows)
        log(f"{name}: slips and lock losses summed over ratios {', '.join(map(str, RAMP_RATIOS))}, "
            f"the peak error the worst, at ratio {totals['peak_ratio']}")
        print(f"{name}_slips = {totals['slips']:g}")
        print(f"{name}_peak_error_ui = {totals['peak_error_ui']:.5f}")
        print(f"{name}_lock_losses = {totals['lock_losses']:g}")


def cold_figures_of(setup, results, log):
    """Cold lock time, the worst over every ratio and temperature, and the
    number of runs that failed."""
    times, failed = {}, 0
    for temp in cold_temperatures(setup["temp"]):
        for ratio in COLD_RATIOS:
            run = f"cold_{ratio}_{temp:g}c"
            lock_us, reasons = cold_outcome(results[run], run)
            if lock_us is None:
                failed += 1
                times[run] = WATCHDOG_US
                log(f"ratio {ratio} at {temp:g} C: failed ({'; '.join(reasons)}); the watchdog's "
                    f"{WATCHDOG_US:.0f} us stands in place of its lock time, so the row fails on its value")
            else:
                times[run] = lock_us
                log(f"ratio {ratio} at {temp:g} C: lock {lock_us:.2f} us after reset in the model, "
                    f"held for {HOLD_US:g} us")
    run, value = largest(times)
    log(f"time from reset to lock in the model over {len(times)} cold starts, worst in {run}")
    print(f"cold_lock_us = {value:.3f}")
    print(f"cold_failed_runs = {failed}")


def never_locked(figures):
    """A ramp that stopped before its ramp since the model never locked; it
    prints no coarse-step hit, having made no coarse step in lock."""
    return figures.get("lock_cycle", 0) < 0 and "coarse_hit_taps" not in figures


def hit_figures_of(results, log):
    """Largest coarse-step phase hit in lock over every ramp and cold start.
    A run that never locked has no hit to read, so where any did, the figure
    is not printed and the row fails unmeasured, while the bench goes on to
    print its other figures."""
    unlocked = sorted(run for run, figures in results.items() if never_locked(figures))
    if unlocked:
        log(f"{len(unlocked)} of {len(results)} runs never locked ({', '.join(unlocked)}), so they have no "
            "coarse step in lock to read and coarse_hit_taps is not printed")
        return
    hits = {run: coarse_hit(figures, run) for run, figures in results.items()}
    steps = sum(hit["steps"] for hit in hits.values())
    if steps == 0:
        log("no coarse step was made in lock in any ramp or cold start, so coarse_hit_taps is not printed")
        return
    run, value = largest({run: hit["taps"] for run, hit in hits.items() if hit["steps"] > 0})
    log(f"largest phase hit of {steps:g} coarse steps in lock: {value:.2f} taps in {run}, {hits[run]['where']}")
    print(f"coarse_hit_taps = {value:.3f}")


def ramps_and_cold_starts(setup, binary, log):
    """Drift ramps and cold starts, run side by side, with the coarse-step
    phase hit over all of them."""
    started_cpu = model_fit.CPU_SECONDS["model"]
    cases = {f"{name}_{ratio}": ["+case=ramp", f"+ratio={ratio}", f"+ramp_ms={span:g}",
                                 f"+max_cycles={WATCHDOG_CYCLES}"]
             for name, span in RAMPS_MS for ratio in RAMP_RATIOS}
    for temp in cold_temperatures(setup["temp"]):
        for ratio in COLD_RATIOS:
            cases[f"cold_{ratio}_{temp:g}c"] = ["+case=cold", f"+ratio={ratio}", f"+temp_c={temp:g}",
                                               f"+hold_us={HOLD_US:g}", f"+max_cycles={WATCHDOG_CYCLES}"]
    with ThreadPoolExecutor(model_fit.WORKERS) as pool:
        runs = {name: pool.submit(run_model, setup, binary, name, arguments, loop_may_fail=True)
                for name, arguments in cases.items()}
        results = {name: run.result() for name, run in runs.items()}
    log(f"{len(cases)} ramp and cold-start runs took {model_fit.CPU_SECONDS['model'] - started_cpu:.0f} s of model CPU")
    ramp_figures_of(setup, results, log)
    cold_figures_of(setup, results, log)
    hit_figures_of(results, log)


def main():
    started = time.time()
    setup = bench.environment()
    setup["temp"] = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(setup["temp"]):
        raise ModelError("SIGNOFF_TEMP is not set: run this bench through signoff")
    setup["folder"].mkdir(parents=True, exist_ok=True)
    progress = open(setup["folder"] / "model_progress.log", "w")

    def log(text):
        print(f"# {text}", flush=True)
        progress.write(text + "\n")
        progress.flush()

    bench.prepare(setup, log)

    # fit from the corner's own block runs
    fit, notes, tdc = model_fit.fit_corner(setup, log)
    setup["fit"], setup["fit_path"] = fit, setup["folder"] / f"cedrin_{setup['corner']}.fit"
    model_fit.write_fit(fit, setup["fit_path"], notes)
    for note in notes[1:]:
        log(note)
    print(f"divider_max_ghz = {fit.divider_max_hz / 1e9:.3f}")
    log(f"fit written to {setup['fit_path']}; {model_fit.CPU_SECONDS['ngspice']:.0f} s of ngspice CPU")
    error = 100 * (tdc["cal_tap_s"] / fit.tdc_tap_s - 1)
    log(f"TDC tap (schematic, analog top) {fit.tdc_tap_s * 1e12:.3f} ps fitted on the line, {tdc['cal_tap_s'] * 1e12:.3f} ps calibrated "
        f"(DIV against DIV_LATE less the offset with both from DIV), {error:+.2f}%, "
        + ("within" if abs(error) <= 3 else "outside") + " 3%")
    offset_code, late_code = tdc["cal_codes"]
    log(f"calibration codes {offset_code} and {late_code} over a {tdc['dco_period_s'] * 1e12:.2f} ps DCO period give "
        f"{tdc['dco_period_s'] / (late_code - offset_code) * 1e12:.3f} ps a code before averaging")
    print(f"tdc_tap_ps = {fit.tdc_tap_s * 1e12:.4f}")
    print(f"tdc_cal_tap_ps = {tdc['cal_tap_s'] * 1e12:.4f}")
    print(f"tdc_cal_error_pct = {error:.3f}")

    # model
    binary = build_model(setup, log)
    kp, ki, kdco = preset_gains(fit)
    log(f"preset gains KP {kp} and KI {ki} (alpha {ALPHA} at N = 20, Ki = Kp/32) from a {kdco / 1e6:.3f} MHz fine step "
        f"and a {fit.tdc_tap_s * 1e12:.3f} ps tap")

    bandwidths, peakings = {}, {}
    for ratio in RATIOS:
        bandwidths[ratio], peakings[ratio] = step_case(setup, binary, ratio, (kp, ki), log)
    ratio, value = worst(bandwidths, *BANDWIDTH_MHZ)
    log(f"bandwidth from the model's phase-step response, worst of ratios {RATIOS[0]} to {RATIOS[-1]} at ratio {ratio}")
    print(f"bandwidth_mhz = {value:.3f}")
    if None in peakings.values():
        log("peaking is not printed, since a ratio gave no step response")
    else:
        ratio, value = worst(peakings, high=PEAKING_DB)
        log(f"peaking from the model's phase-step response, worst at ratio {ratio}")
        print(f"peaking_db = {value:.3f}")

    # drift ramps, cold starts and coarse steps
    ramps_and_cold_starts(setup, binary, log)

    if bench.process(setup) == "tt":
        noise_figures(setup, log)

    seconds = model_fit.CPU_SECONDS
    log(f"CPU: ngspice {seconds['ngspice']:.0f} s, model runs {seconds['model']:.0f} s, model build {seconds['build']:.0f} s; "
        f"{(time.time() - started) / 60:.1f} min elapsed")
    print(f"bench_cpu_seconds = {seconds['ngspice'] + seconds['model']:.0f}")
    return 0


if __name__ == "__main__":
    bench.run(main, "model")
