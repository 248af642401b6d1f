# ============================================================================
# noise_budget.py  Random jitter estimate and DCO supply sensitivity
# ============================================================================
# Every figure here is an estimate from simulated sensitivities and device
# noise, never the jitter of a transient: ngspice has no periodic noise
# analysis and its devices are silent in a transient. The ASAP7 cards set no
# noise parameters, so BSIM-CMG's default flicker applies, uncalibrated, and
# the cards are fitted at 21 nm, so the ring's l=40n devices are extrapolated.

import math
import re
import resource
import time
from pathlib import Path

import matplotlib
import numpy as np
from scipy.interpolate import BSpline

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

from cedrin import loop_bench, loopgain, measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Budget settings
# ----------------------------------------------------------------------------

BAND_HZ         = (10e3, 100e6)   # integration band of the jitter row
OFFSET_POINTS   = 801             # log-spaced offsets across the band
REF_FLOOR_DBC   = -150.0          # reference source's floor at 250 MHz, an assumption
REF_SOURCE_OHM  = 100             # reference source impedance, as in the benches
RIPPLE_V        = 1e-3            # supply ripple tone, amplitude
RIPPLE_TONES    = 241             # tones swept across the band
SUPPLY_STEP_V   = 2.5e-3          # supply runs at vdd minus and plus this

# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------

RING_NODES      = ("n1", "n2", "n3")
STAGE_INPUTS    = {"n1": "n3", "n2": "n1", "n3": "n2"}
KICK_CHARGE     = 1e-15           # about 1% of a ring node's swing charge
KICK_WIDTH      = 2e-12
KICKS_PER_NODE  = 12
CYCLES_PER_KICK = 3               # one crossing to settle, then clean crossings
KICK_START      = 1.5e-9
KNOT_CYCLES     = 6               # knot spacing of the drift spline
SKIP_CROSSINGS  = 1               # crossings after a kick left out of the fit
GOLDEN          = (math.sqrt(5) - 1) / 2
KICK_STEP       = "2p"            # 100 steps a DCO cycle at 5 GHz
SUPPLY_STOP     = 2.5e-9
SUPPLY_WINDOW   = (1.0e-9, 2.5e-9)
BIAS_POINTS     = 16              # .noise points across one cycle of each stage
PHASE_GRID      = 64
NOISE_SWEEP     = "dec 5 1k 20g"
REFBUF_SWEEP    = "dec 5 1k 50g"
CELLS           = ("dco", "div23", "retime", "outdrv", "refbuf", "invx1_asap7_75t_l", "bufx2_asap7_75t_l")
LOOP_KEYS       = ("alpha", "ki_over_kp", "latency_cycles", "tdc_tap_s", "fine_step_hz", "f0_hz", "ratio", "fref_hz")
PNG_METADATA    = {"Software": "cedrin.noise_budget", "Comment": "Generated file"}
SUPPLY_RATIO    = 20              # supply sensitivity and plot at the 5.0 GHz codes

# ----------------------------------------------------------------------------
# Thermal floor of the ring
# ----------------------------------------------------------------------------
# BSIM-CMG's default channel noise puts the simulated ring at about the
# thermal bound of any ring, so its thermal term is floored RING_EXCESS_DB
# above the bound. Built rings sit 2 to 6 dB above it. The middle of that
# range is taken because the ring's edges are far from the ideal switching
# that the bound assumes, and the coarse switches and varactors add channel
# noise to the nodes without drawing power.

BOLTZMANN       = 1.380649e-23
ZERO_CELSIUS    = 273.15
RING_BOUND_KT   = 7.33            # L(df) >= 7.33 kT / P (f0 / df)^2
RING_EXCESS_DB  = 4.0
FOM_OFFSETS_HZ  = (1e6, 10e6)

BenchError = loop_bench.BenchError


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _number(name, value, positive=True):
    number = measure._scalar(name, value)
    if positive and number <= 0:
        raise ValueError(f"{name} must be finite and above 0, got {number!r}")
    return number


def _whole(name, value, low, high):
    number = _number(name, value, positive=False)
    if number != round(number) or not low <= number <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, got {value!r}")
    return int(round(number))


def _array(name, values, minimum=1, positive=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    raw = np.asarray(values)
    if raw.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numeric, got {raw.dtype} data")
    array = raw.astype(float)
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} value(s), got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    if positive and np.any(array <= 0):
        raise ValueError(f"{name} must be above 0 everywhere")
    return array


def loop_figures(loop):
    """The loop's figures, checked; optional coarse and fine codes pass through."""
    if not isinstance(loop, dict):
        raise ValueError(f"loop must be a dict of figures, got {type(loop).__name__}")
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise ValueError(f"loop lacks {', '.join(missing)}")
    figures = {key: _number(key, loop[key]) for key in ("alpha", "tdc_tap_s", "fine_step_hz", "f0_hz", "fref_hz")}
    figures["ki_over_kp"] = _number("ki_over_kp", loop["ki_over_kp"], positive=False)
    if figures["ki_over_kp"] < 0:
        raise ValueError(f"ki_over_kp must be 0 or more, got {figures['ki_over_kp']!r}")
    figures["latency_cycles"] = _whole("latency_cycles", loop["latency_cycles"], 0, 8)
    figures["ratio"] = _whole("ratio", loop["ratio"], 16, 24)
    expected = figures["ratio"] * figures["fref_hz"]
    if abs(figures["f0_hz"] / expected - 1) > 0.02:
        raise ValueError(f"f0_hz {figures['f0_hz']:.6g} is not ratio x fref_hz ({expected:.6g}) within 2%")
    if not loopgain.is_stable(figures["alpha"], figures["ki_over_kp"], figures["latency_cycles"]):
        raise ValueError("the loop with these gains is unstable")
    for key, high in (("coarse", 31), ("fine", 127)):
        if loop.get(key) is not None:
            figures[key] = _whole(key, loop[key], 0, high)
    if ("coarse" in figures) != ("fine" in figures):
        raise ValueError("loop gives one of coarse and fine without the other")
    return figures


# ----------------------------------------------------------------------------
# Spectra and integration
# ----------------------------------------------------------------------------
# Every spectrum is a one-sided timing noise density in s^2/Hz at the DCO
# output. L(f) is half the one-sided phase density, so the jitter integral
# over one-sided offsets counts both sidebands.

def offsets(band=BAND_HZ, points=OFFSET_POINTS):
    return np.geomspace(band[0], band[1], points)


def phase_noise_dbc(timing_psd, f0_hz):
    """Single-sideband L(f) in dBc/Hz from a timing density."""
    psd = _array("timing_psd", timing_psd, positive=True)
    return 10 * np.log10((2 * np.pi * _number("f0_hz", f0_hz)) ** 2 * psd / 2)


def jitter_rms(freq, timing_psd, band=BAND_HZ):
    """rms timing jitter in seconds over the band (trapezoids on the given grid)."""
    freq = _array("freq", freq, minimum=2, positive=True)
    psd = _array("timing_psd", timing_psd, minimum=2)
    if psd.shape != freq.shape:
        raise ValueError(f"freq and timing_psd differ in shape ({freq.shape} and {psd.shape})")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must rise strictly")
    if np.any(psd < 0):
        raise ValueError("timing_psd must not be negative")
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError(f"the grid {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(psd[inside], freq[inside])))


def fine_bank_psd(freq, step_hz, f0_hz, fref_hz):
    """Open-loop timing density of the fine code's quantisation.

    The code dithers by single steps about the target, modelled as a uniform
    frequency error of one step held for each reference cycle.
    """
    freq = _array("freq", freq, positive=True)
    fractional = _number("step_hz", step_hz) / _number("f0_hz", f0_hz)
    period = 1 / _number("fref_hz", fref_hz)
    return 2 * fractional ** 2 / 12 * period * np.sinc(freq * period) ** 2 / (2 * np.pi * freq) ** 2


def tdc_psd(freq, tap_s, fref_hz):
    """Timing density of the TDC's quantisation, white up to fref/2."""
    freq = _array("freq", freq, positive=True)
    return np.full(freq.shape, 2 * _number("tap_s", tap_s) ** 2 / 12 / _number("fref_hz", fref_hz))


def reference_psd(freq, floor_dbc, fref_hz):
    """Timing density of a reference with a white phase noise floor."""
    freq = _array("freq", freq, positive=True)
    floor = _number("floor_dbc", floor_dbc, positive=False)
    omega = 2 * np.pi * _number("fref_hz", fref_hz)
    return np.full(freq.shape, 2 * 10 ** (floor / 10) / omega ** 2)


def sampled_psd(freq, noise_freq, noise_psd, sample_hz):
    """One-sided density of a noise read once per sample, folded into 0 to fs/2.

    noise_psd is a one-sided density on the log grid noise_freq; it is read
    log-log between points and taken as zero above the grid.
    """
    freq = _array("freq", freq, positive=True)
    grid = _array("noise_freq", noise_freq, minimum=2, positive=True)
    psd = _array("noise_psd", noise_psd, minimum=2, positive=True)
    if psd.shape != grid.shape or np.any(np.diff(grid) <= 0):
        raise ValueError("noise_freq must rise strictly and match noise_psd")
    rate = _number("sample_hz", sample_hz)
    if np.any(freq > rate / 2):
        raise ValueError("a folded density is defined only up to half the sample rate")

    def density(at):
        at = np.abs(at)
        value = np.exp(np.interp(np.log(np.maximum(at, grid[0])), np.log(grid), np.log(psd)))
        return np.where(at <= grid[-1], value, 0.0)

    images = np.arange(-int(grid[-1] // rate) - 1, int(grid[-1] // rate) + 2)
    return density(freq[:, None] - images[None, :] * rate).sum(axis=1)


def loop_transfer(freq, figures):
    """Closed-loop transfer from reference timing to DCO timing (1 at DC)."""
    return loopgain.closed_loop(freq, figures["alpha"], figures["ki_over_kp"],
                                figures["latency_cycles"], figures["fref_hz"])


def ripple_jitter(kv_hz_per_v, f0_hz, figures, amplitude_v=RIPPLE_V, tones=None):
    """Worst rms jitter of a supply tone across the band, and its frequency.

    A tone of amplitude A at fm moves the DCO by Kv A sin(2 pi fm t), a
    timing swing of Kv A / (2 pi fm f0) in open loop, which the loop
    high-passes like the DCO's own noise.
    """
    kv = abs(_number("kv_hz_per_v", kv_hz_per_v, positive=False))
    tones = offsets(BAND_HZ, RIPPLE_TONES) if tones is None else _array("tones", tones, positive=True)
    swing = kv * _number("amplitude_v", amplitude_v) / (2 * np.pi * tones * _number("f0_hz", f0_hz))
    rms = swing * np.abs(1 - loop_transfer(tones, figures)) / np.sqrt(2)
    worst = int(np.argmax(rms))
    return float(rms[worst]), float(tones[worst])


# ----------------------------------------------------------------------------
# Figure of merit and thermal floor
# ----------------------------------------------------------------------------

def ring_bound_fom(temp_c):
    """Figure of merit (dB) of a ring at the thermal bound, 10 log(1 mW / 7.33 kT)."""
    kelvin = _number("temperature in kelvin", _number("temp_c", temp_c, positive=False) + ZERO_CELSIUS)
    return 10 * math.log10(1e-3 / (RING_BOUND_KT * BOLTZMANN * kelvin))


def figure_of_merit(l_dbc, f0_hz, offset_hz, power_w):
    """FoM = -L(df) + 20 log(f0 / df) - 10 log(P / 1 mW), in dB."""
    level = _number("l_dbc", l_dbc, positive=False)
    ratio = _number("f0_hz", f0_hz) / _number("offset_hz", offset_hz)
    return -level + 20 * math.log10(ratio) - 10 * math.log10(_number("power_w", power_w) / 1e-3)


def thermal_floor_psd(freq, power_w, temp_c, excess_db=RING_EXCESS_DB):
    """Timing density of a ring whose figure of merit is the bound less excess_db.

    L(df) = 10^(-FoM/10) (f0 / df)^2 / (P / 1 mW) is the same timing density
    at any carrier.
    """
    freq = _array("freq", freq, positive=True)
    fom = ring_bound_fom(temp_c) - _number("excess_db", excess_db, positive=False)
    return 2 * 10 ** (-fom / 10) / (_number("power_w", power_w) / 1e-3) / (2 * np.pi * freq) ** 2


def floored(dco_free, dco_thermal, floor):
    """The DCO's density with its thermal part raised to the floor wherever it lies below."""
    free = _array("dco_free", dco_free)
    thermal = _array("dco_thermal", dco_thermal)
    floor = _array("floor", floor)
    if not free.shape == thermal.shape == floor.shape:
        raise ValueError("dco_free, dco_thermal and floor differ in shape")
    return free - thermal + np.maximum(thermal, floor)


def mean_between(time_axis, values, start, end):
    """Time average of a waveform from start to end, by trapezoids."""
    time_axis = _array("time_axis", time_axis, minimum=2)
    values = _array("values", values, minimum=2)
    if values.shape != time_axis.shape or np.any(np.diff(time_axis) <= 0):
        raise ValueError("time_axis must rise strictly and match values")
    if not time_axis[0] <= start < end <= time_axis[-1]:
        raise ValueError(f"the window {start:.4g} to {end:.4g} s lies outside the waveform")
    inside = (time_axis > start) & (time_axis < end)
    times = np.concatenate([[start], time_axis[inside], [end]])
    points = np.concatenate([[np.interp(start, time_axis, values)], values[inside], [np.interp(end, time_axis, values)]])
    return float(np.trapezoid(points, times) / (end - start))


# ----------------------------------------------------------------------------
# Impulse sensitivity and device noise of the ring
# ----------------------------------------------------------------------------

def excess_delays(crossings, kick_times, knot_cycles=KNOT_CYCLES, skip=SKIP_CROSSINGS):
    """Delay added by each kick to a node's later crossings.

    The crossings are fitted with a cubic spline in the crossing count, for
    the slow drift of the period, plus one step at each kick; the first
    `skip` crossings after a kick are left out while the ring's amplitude
    settles. Returns the steps in seconds (positive is late) and the rms
    residual of the fit.
    """
    crossings = _array("crossings", crossings, minimum=4)
    kicks = _array("kick_times", kick_times)
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("crossings and kick_times must rise strictly")
    if kicks[0] <= crossings[0] or kicks[-1] >= crossings[-1]:
        raise ValueError("every kick must fall between the first and last crossing")
    first = np.searchsorted(crossings, kicks)
    count = np.arange(crossings.size, dtype=float)
    keep = np.ones(crossings.size, dtype=bool)
    for index in first:
        keep[index:index + skip] = False
    clean = np.split(keep, first)
    if not all(segment.any() for segment in clean):
        raise ValueError("two kicks fall with no clean crossing between them")

    knots = np.linspace(0, count[-1], max(2, int(round(count[-1] / knot_cycles)) + 1))
    knots = np.concatenate([[0.0] * 3, knots, [count[-1]] * 3])
    drift = BSpline.design_matrix(count, knots, 3).toarray()
    steps = (count[:, None] >= first[None, :]).astype(float)
    design = np.hstack([drift, steps])[keep]
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("too few clean crossings to separate the kicks from the drift")
    solution = np.linalg.lstsq(design, crossings[keep], rcond=None)[0]
    residual = crossings[keep] - design @ solution
    return solution[drift.shape[1]:], float(np.sqrt(np.mean(residual ** 2)))


def cycle_phases(rises, times):
    """Phase in cycles (0 to 1) of each time after the latest rising crossing."""
    rises = _array("rises", rises, minimum=2)
    times = _array("times", times)
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= rises.size - 1):
        raise ValueError("a time falls outside the crossings")
    return (times - rises[index]) / (rises[index + 1] - rises[index])


def on_grid(phases, values, points=PHASE_GRID):
    """Periodic linear interpolation of samples over one cycle onto a grid.

    values may carry further axes after the first, which runs with phases.
    """
    phases = _array("phases", phases, minimum=2) % 1.0
    values = np.asarray(values, dtype=float)
    if values.shape[0] != phases.size or not np.all(np.isfinite(values)):
        raise ValueError("values must be finite with one row per phase")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two samples fall at one phase")

    # one sample wrapped in from each side closes the cycle
    wrapped = np.concatenate([[phases[-1] - 1], phases, [phases[0] + 1]])
    rows = np.concatenate([values[-1:], values, values[:1]])
    grid = (np.arange(points) + 0.5) / points
    index = np.searchsorted(wrapped, grid, side="right") - 1
    share = (grid - wrapped[index]) / (wrapped[index + 1] - wrapped[index])
    share = share.reshape((points,) + (1,) * (values.ndim - 1))
    return grid, rows[index] * (1 - share) + rows[index + 1] * share


def node_timing_psd(freq, isf, bias_phases, noise_freq, device_psd, high_hz):
    """Open-loop timing density of one ring node, and its white part.

    isf is (phases, seconds of delay per coulomb) from the kicks;
    device_psd[d, b, k] is device d's noise current density (A^2/Hz) into the
    held node at bias point b and frequency noise_freq[k]. Devices are
    independent. At each offset the DC term of h(phase) sqrt(S(f, phase))
    carries the low-frequency noise, flicker included, and the other
    harmonics fold the white density at high_hz (near f0) down to the offset.
    """
    freq = _array("freq", freq, positive=True)
    isf_phases, isf_values = isf
    _, sensitivity = on_grid(isf_phases, _array("isf values", isf_values, minimum=2))
    grid_freq = _array("noise_freq", noise_freq, minimum=2, positive=True)
    psd = np.asarray(device_psd, dtype=float)
    bias_phases = _array("bias_phases", bias_phases, minimum=2)
    if psd.ndim != 3 or psd.shape[1:] != (bias_phases.size, grid_freq.size):
        raise ValueError(f"device_psd must be devices x {bias_phases.size} bias points x {grid_freq.size} frequencies")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("device_psd must be finite and not negative")
    if not grid_freq[0] <= _number("high_hz", high_hz) <= grid_freq[-1]:
        raise ValueError(f"high_hz {high_hz:.4g} lies outside the noise grid")

    # amplitude densities on the phase grid: devices x phases x frequencies
    _, amplitude = on_grid(bias_phases, np.sqrt(psd).transpose(1, 0, 2))
    weighted = sensitivity[:, None, None] * amplitude

    log_grid = np.log(grid_freq)
    position = float(np.interp(np.log(high_hz), log_grid, np.arange(grid_freq.size)))
    lower = min(int(position), grid_freq.size - 2)
    share = position - lower
    at_high = weighted[:, :, lower] * (1 - share) + weighted[:, :, lower + 1] * share
    dc_high = float((at_high.mean(axis=0) ** 2).sum())
    white = float((at_high ** 2).mean(axis=0).sum()) - dc_high
    dc_low = (weighted.mean(axis=0) ** 2).sum(axis=0)
    dc = np.exp(np.interp(np.log(freq), log_grid, np.log(np.maximum(dc_low, 1e-300))))
    omega = (2 * np.pi * freq) ** 2
    return (dc + white) / omega, (dc_high + white) / omega


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def probed_dco(netlist_text):
    """The dco subcircuit as dco_probed, with its ring nodes added as ports,
    and the names of its devices."""
    lines = loop_bench.folded(netlist_text)
    heads = [k for k, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+dco\s", line)]
    if len(heads) != 1:
        raise BenchError(f"the netlist holds {len(heads)} dco subcircuits, where one is needed")
    start = heads[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] and lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise BenchError("the dco subcircuit has no .ends")
    body = [line for line in lines[start + 1:end] if line.split() and not line.lstrip().startswith("*")]
    devices = [line.split() for line in body if line.lstrip()[0].lower() == "n"]

    # each ring stage must drive its node from the node before it
    for node, source in STAGE_INPUTS.items():
        if not any(words[1].lower() == node and words[2].lower() == source for words in devices):
            raise BenchError(f"the dco subcircuit has no ring device driving {node} from {source}")

    head = lines[start].split()
    ports = [word for word in head[2:] if "=" not in word and word.lower() != "params:"]
    rest = head[2 + len(ports):]
    text = [" ".join([".subckt dco_probed", *ports, *RING_NODES, *rest]), *body, ".ends dco_probed"]
    return "\n".join(text) + "\n", [words[0].lower() for words in devices]


def _includes(paths, title):
    return [f"* {title}", f".include {paths['header']}", f".include {paths['netlist']}", f".include {paths['probed']}"]


def _codes(coarse, fine, vdd, supply="VDD"):
    lines = []
    for name, code, width in (("LC", coarse, 5), ("LF", fine, 7)):
        lines += [f"V{name}{k} {name}{k} 0 {vdd * bit:g}" for k, bit in enumerate(loop_bench.bits(code, width))]
    lines += loop_bench.code_driver_instances()
    lines.append(f"Xdco {supply} 0 C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 OUTDIV OUTCLK RN1 RN2 RN3 dco_probed")
    return lines + [f"Cw{net} {net} 0 {{cwire}}" for net in [f"C{k}" for k in range(5)] + [f"F{k}" for k in range(7)]]


def ring_lines(coarse, fine, vdd, supply):
    """The DCO at fixed codes behind its code drivers, loaded as in the top,
    on a supply source of its own (Vdco)."""
    lines = [f"Vdd VDD 0 {supply:.9g}", f"Vdco VDCO 0 {supply:.9g}", *_codes(coarse, fine, vdd, "VDCO")]
    lines += [
        # the divider's clocked load: its first cell and both retime flops
        "Xcell0 VDD 0 OUTDIV 0 0 MOD0 OUT0 div23 size=2",
        "Xretime VDD 0 OUTDIV 0 DQ retime",
        "Xlate VDD 0 OUTDIV DQ DLQ retime",
        "Xoutdrv VDD 0 OUTCLK CLK_OUT outdrv",
        "Cload CLK_OUT 0 100f",
    ]
    lines += [f"Cw{net} {net} 0 {{cwire}}" for net in ("OUTDIV", "OUTCLK", "MOD0", "OUT0", "DQ", "DLQ")]
    return lines + [".ic v(RN1)=0 v(RN2)={vdd} v(RN3)=0", ".options method=trap klu"]


def _pwl(times, peak):
    points = ["0 0"]
    for start in times:
        points.append(f"{start:.6e} 0 {start + KICK_WIDTH / 2:.6e} {peak:.6e} {start + KICK_WIDTH:.6e} 0")
    return points


def kick_schedule(period):
    """Kick times on each ring node: every CYCLES_PER_KICK cycles, the nodes
    in turn, each node's phases spread by the golden ratio."""
    schedule = {node: [] for node in RING_NODES}
    for index in range(KICKS_PER_NODE * len(RING_NODES)):
        node = RING_NODES[index % len(RING_NODES)]
        phase = (0.05 + GOLDEN * (index // len(RING_NODES)) + index % len(RING_NODES) / 7) % 1.0
        schedule[node].append(KICK_START + (index * CYCLES_PER_KICK + phase) * period)
    return schedule


def kick_deck(paths, coarse, fine, vdd, schedule, stop):
    lines = _includes(paths, f"DCO charge kicks at coarse {coarse} fine {fine}") + ring_lines(coarse, fine, vdd, vdd)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for node, times in schedule.items():
        points = _pwl(times, peak)
        lines.append(f"Ikick{node} 0 R{node.upper()} pwl(" + points[0])
        lines += [f"+ {point}" for point in points[1:]]
        lines[-1] += ")"
    lines += [f".tran {KICK_STEP} {stop:.6e} 0 {KICK_STEP} uic", ".control", "run", "rusage all",
              "set wr_singlescale", "set wr_vecnames", "wrdata kicks.dat v(RN1) v(RN2) v(RN3)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_runs(vdd, sensitivity):
    """(name, supply) of the free-running transients: vdd, and SUPPLY_STEP_V
    below and above it where the supply sensitivity is wanted."""
    runs = [("nominal", vdd)]
    if sensitivity:
        runs += [("low", vdd - SUPPLY_STEP_V), ("high", vdd + SUPPLY_STEP_V)]
    return runs


def supply_deck(paths, coarse, fine, vdd, sensitivity=True):
    """Free-running transients of the DCO at the supplies of supply_runs."""
    lines = _includes(paths, f"DCO power and supply sensitivity at coarse {coarse} fine {fine}") + ring_lines(coarse, fine, vdd, vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, supply in supply_runs(vdd, sensitivity):
        lines += [f"alter Vdd dc = {supply:.9g}", f"alter Vdco dc = {supply:.9g}",
                  f"tran {KICK_STEP} {SUPPLY_STOP:.6e} 0 {KICK_STEP} uic", f"wrdata supply_{name}.dat v(RN1) i(Vdco)"]
    return "\n".join(lines + ["rusage all", ".endc", ".end"]) + "\n"


def noise_deck(paths, coarse, fine, vdd, node, biases, devices):
    """.noise of the stage that drives one ring node, at points of its cycle.

    Every ring node is held by a source at its transient voltage, so each
    device's noise current reaches the held node's source, which a CCVS of
    1 ohm reads out. KLU breaks .noise, so this deck uses the default solver.
    The tap buffers' loads are left out: at a held mid-swing point the
    divider's latches and the output driver sit at their own high-gain
    points, where the operating point took three times the CPU, and they
    carry no noise back through the tap buffers.
    """
    held = {name: f"Vh{name}" for name in RING_NODES}
    lines = _includes(paths, f".noise of the DCO stage driving {node} at coarse {coarse} fine {fine}")
    lines += [f"Vdd VDD 0 {vdd:.9g}", *_codes(coarse, fine, vdd)]
    lines += ["Cwoutdiv OUTDIV 0 {cwire}", "Cwoutclk OUTCLK 0 {cwire}"]
    for name in RING_NODES:
        lines.append(f"{held[name]} R{name.upper()} 0 dc 0" + (" ac 1" if name == STAGE_INPUTS[node] else ""))
    lines += [f"Hsense SENSE 0 {held[node]} 1", ".control", "set wr_singlescale", "set wr_vecnames"]
    vectors = " ".join(f"onoise_n.xdco.{device}" for device in devices)
    for index, levels in enumerate(biases):
        lines += [f"alter {held[name]} dc = {level:.6f}" for name, level in zip(RING_NODES, levels)]
        lines += [f"noise v(SENSE) {held[STAGE_INPUTS[node]]} {NOISE_SWEEP} 1",
                  f"setplot noise{2 * index + 1}", f"wrdata noise_{node}_{index}.dat {vectors}"]
    return "\n".join(lines + ["rusage all", ".endc", ".end"]) + "\n"


def refbuf_deck(paths, vdd, fref_hz):
    """.noise of the reference buffer's first stage at its switching point,
    and the slope of that node on the rising reference edge.

    The reference is assumed to be a sine from 0 to vdd at fref, as from a
    crystal oscillator, through the benches' 100 ohm source impedance. REFB
    drives the clock buffer only, since the TDC's dynamic nodes have no
    operating point, and the second stage sits behind the node read here.
    """
    lines = _includes(paths, "reference buffer noise at its switching point")
    lines += [
        f"Vdd VDD 0 {vdd:.9g}",
        f"Vsrc REF_SRC 0 dc {vdd / 2:.6f} ac 1 sin({vdd / 2:.6f} {vdd / 2:.6f} {fref_hz:.6e})",
        f"Rref REF_SRC REF_IN {REF_SOURCE_OHM}",
        "Xrefbuf VDD 0 REF_IN REFB refbuf",
        "Xclkref 0 VDD REFB CLK_REF BUFx2_ASAP7_75t_L",
        "CwREFB REFB 0 {cwire}",
        "CwCLK_REF CLK_REF 0 {cwire}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vsrc 0 {vdd:.6f} 0.5m",
        f"meas dc trip find v(REF_IN) when v(xrefbuf.stage1)={vdd / 2:.6f}",
        "print trip",
        "alter Vsrc dc = $&trip",
        f"noise v(xrefbuf.stage1) Vsrc {REFBUF_SWEEP}",
        "setplot noise1",
        "wrdata refbuf_noise.dat onoise_spectrum",
        f"tran 0.5p {4 / fref_hz:.6e}",
        f"meas tran early when v(xrefbuf.stage1)={vdd / 2 + 0.01:.6f} fall=2",
        f"meas tran late when v(xrefbuf.stage1)={vdd / 2 - 0.01:.6f} fall=2",
        "print early late",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _cpu():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def _waveforms(path):
    time_axis, vectors = measure.read_wrdata(path)
    return time_axis, {name.lower(): values for name, values in vectors.items()}


def _run_setup(setup, figures):
    """The bench's setup, with a folder of the budget's own."""
    missing = [key for key in ("header", "netlist", "folder", "corner", "vdd", "temp") if key not in setup]
    if missing:
        raise BenchError(f"setup lacks {', '.join(missing)}")
    for key in ("header", "netlist"):
        if not Path(setup[key]).is_file():
            raise BenchError(f"{key} file {setup[key]} is missing")
    folder = Path(setup["folder"]) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    return {"header": Path(setup["header"]), "netlist": Path(setup["netlist"]), "folder": folder,
            "corner": setup["corner"], "vdd": _number("vdd", setup["vdd"]),
            "temp": _number("temp", setup["temp"], positive=False), "stand_ins": [],
            "cells": Path(setup["netlist"]), "levels": [ROOT / "spice" / "divider.sp"], "ratio": figures["ratio"]}


def _current(vectors, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in vectors:
            return vectors[name]
    raise BenchError(f"the supply run wrote no current of {source}")


def free_running(run, paths, coarse, fine, sensitivity):
    """Frequency and power of the free-running DCO at vdd, and its slope
    against its supply in Hz a volt where sensitivity is asked for.

    The power is the mean current of the DCO's own source over whole ring
    cycles in the window, times vdd: ring, banks and tap buffers, without
    the code drivers and the loads behind the taps.
    """
    vdd = run["vdd"]
    loop_bench.ngspice(run, "supply", supply_deck(paths, coarse, fine, vdd, sensitivity), retry=False)
    frequencies = {}
    for name, supply in supply_runs(vdd, sensitivity):
        time_axis, vectors = _waveforms(run["folder"] / f"supply_{name}.dat")
        rises = measure.crossings(time_axis, vectors["v(rn1)"], supply / 2, "rise")
        window = rises[(rises >= SUPPLY_WINDOW[0]) & (rises <= SUPPLY_WINDOW[1])]
        if window.size < 4:
            raise BenchError(f"the supply run at {supply:.4f} V gave {window.size} ring edges in its window")
        frequencies[name] = measure.mean_frequency(window)
        if name == "nominal":
            # the source's current is negative while it delivers power
            power = -vdd * mean_between(time_axis, _current(vectors, "vdco"), window[0], window[-1])
    if not power > 0:
        raise BenchError(f"the DCO draws {power * 1e3:.4g} mW from its supply")
    kv = (frequencies["high"] - frequencies["low"]) / (2 * SUPPLY_STEP_V) if sensitivity else None
    return frequencies["nominal"], power, kv


def impulse_sensitivity(run, paths, coarse, fine, period, log):
    """Seconds of delay per coulomb against phase for each ring node, the
    waveforms of a clean cycle, and the kick fit's residual."""
    schedule = kick_schedule(period)
    kicks = np.sort(np.concatenate([schedule[node] for node in RING_NODES]))
    stop = kicks[-1] + 4 * period
    loop_bench.ngspice(run, "kicks", kick_deck(paths, coarse, fine, run["vdd"], schedule, stop), retry=False)
    time_axis, vectors = _waveforms(run["folder"] / "kicks.dat")
    rises = {node: measure.clean_rises(time_axis, vectors[f"v(r{node})"], run["vdd"] / 2, run["vdd"] / 4)
             for node in RING_NODES}

    # the start-up cycles are left out of the fit, which they would bend
    observed = rises["n1"][rises["n1"] > KICK_START - 4 * period]
    delays, residual = excess_delays(observed, kicks)
    spread = float(np.median(np.abs(delays)))
    log(f"kick fit: {kicks.size} kicks of {KICK_CHARGE * 1e15:g} fC, median step {spread * 1e15:.0f} fs, "
        f"residual {residual * 1e15:.2f} fs rms")
    if residual > 0.05 * spread:
        raise BenchError(f"the kick fit leaves {residual * 1e15:.1f} fs rms against steps of {spread * 1e15:.0f} fs")

    isf = {}
    for node in RING_NODES:
        mine = np.isin(kicks, schedule[node])
        isf[node] = (cycle_phases(rises[node], kicks[mine] + KICK_WIDTH / 2), delays[mine] / KICK_CHARGE)
    before = rises["n1"][rises["n1"] < KICK_START]
    if before.size < 3:
        raise BenchError("the ring gave under three cycles before the first kick")
    return isf, (time_axis, vectors, rises, before[-2], before[-1]), residual


def device_noise(run, paths, coarse, fine, devices, cycle):
    """Noise current densities of every DCO device into each held ring node."""
    time_axis, vectors, rises, start, end = cycle
    times = start + (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS * (end - start)
    levels = np.stack([np.interp(times, time_axis, vectors[f"v(r{node})"]) for node in RING_NODES], axis=1)
    noise = {}
    for node in RING_NODES:
        loop_bench.ngspice(run, f"noise_{node}", noise_deck(paths, coarse, fine, run["vdd"], node, levels, devices), retry=False)
        frames = []
        for index in range(BIAS_POINTS):
            frequency, columns = measure.read_wrdata(run["folder"] / f"noise_{node}_{index}.dat")
            columns = {name.lower(): values for name, values in columns.items()}
            frames.append(np.stack([columns[f"onoise_n.xdco.{device}"] for device in devices]))
        psd = np.stack(frames, axis=1) ** 2
        # every bias point must have read its own analysis, not a stale plot
        if any(np.array_equal(psd[:, index], psd[:, index + 1]) for index in range(BIAS_POINTS - 1)):
            raise BenchError(f"two bias points of the stage driving {node} gave the same noise")
        noise[node] = (cycle_phases(rises[node], times), frequency, psd)
    return noise


def refbuf_noise(run, paths, fref_hz):
    """Per-edge timing density of the reference buffer, and the edge's slope.

    The noise is taken at the static switching point, where the first
    stage's gain is highest, and divided by the edge's real slope, which
    overstates this term.
    """
    text = loop_bench.ngspice(run, "refbuf", refbuf_deck(paths, run["vdd"], fref_hz), retry=False)
    slope = 0.02 / (loop_bench.measured(text, "late") - loop_bench.measured(text, "early"))
    if slope <= 0:
        raise BenchError("the reference buffer's first stage does not fall on the rising reference edge")
    frequency, columns = measure.read_wrdata(run["folder"] / "refbuf_noise.dat")
    density = {name.lower(): values for name, values in columns.items()}["onoise_spectrum"] ** 2
    return frequency, density / slope ** 2, slope, loop_bench.measured(text, "trip")


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

SOURCES = (("dco", "DCO thermal and flicker"), ("fine_bank", "fine-bank quantisation"),
           ("tdc", "TDC quantisation"), ("refbuf", "reference buffer"), ("reference", "reference input"))


def shaped(freq, figures, dco_free, buffer):
    """Each source's timing density at the output, through the loop.

    The DCO's noise and the fine code's quantisation are high-passed, and
    the TDC, the reference buffer and the reference low-passed. buffer is the
    reference buffer's per-edge density as (frequencies, density).
    """
    transfer = loop_transfer(freq, figures)
    high_pass, low_pass = np.abs(1 - transfer) ** 2, np.abs(transfer) ** 2
    fref = figures["fref_hz"]
    return {
        "dco": _array("dco_free", dco_free) * high_pass,
        "fine_bank": fine_bank_psd(freq, figures["fine_step_hz"], figures["f0_hz"], fref) * high_pass,
        "tdc": tdc_psd(freq, figures["tdc_tap_s"], fref) * low_pass,
        "refbuf": sampled_psd(freq, *buffer, fref) * low_pass,
        "reference": reference_psd(freq, REF_FLOOR_DBC, fref) * low_pass,
    }


def _checked_loops(loops):
    loops = [loops] if isinstance(loops, dict) else list(loops)
    if not loops:
        raise ValueError("no loop to run the budget at")
    checked = [loop_figures(loop) for loop in loops]
    ratios = [figures["ratio"] for figures in checked]
    if len(set(ratios)) != len(ratios):
        raise ValueError(f"two loops share a ratio ({', '.join(map(str, ratios))})")
    if len({figures["fref_hz"] for figures in checked}) != 1:
        raise ValueError("the loops differ in reference frequency")
    return checked


def _at(freq, psd, offset, f0_hz):
    return float(np.interp(np.log(offset), np.log(freq), phase_noise_dbc(psd, f0_hz)))


def ratio_budget(run, paths, devices, figures, buffer, log, sensitivity=False, plot=None, noise=None):
    """The budget at one loop's codes, and the device noise it used.

    buffer is the reference buffer's per-edge density as (frequencies,
    density), and noise, where given, the device noise of another ratio's
    runs, read at the same phases of the cycle.
    """
    ratio = figures["ratio"]
    here = dict(run, folder=run["folder"] / f"ratio_{ratio}", ratio=ratio)
    here["folder"].mkdir(parents=True, exist_ok=True)
    if "coarse" in figures:
        coarse, fine = figures["coarse"], figures["fine"]
    else:
        coarse, fine, _, _ = loop_bench.find_codes(here, log, ratio * figures["fref_hz"])

    # DCO: power, supply, impulse sensitivity, device noise
    frequency, power, kv = free_running(here, paths, coarse, fine, sensitivity)
    log(f"N = {ratio}: DCO {frequency / 1e9:.4f} GHz at coarse {coarse} fine {fine}, "
        f"{power * 1e3:.3f} mW from its own supply at {run['vdd']:g} V")
    if kv is not None:
        log(f"N = {ratio}: {kv / 1e9:.2f} MHz a mV from supplies {SUPPLY_STEP_V * 2e3:g} mV apart")
    isf, cycle, _ = impulse_sensitivity(here, paths, coarse, fine, 1 / frequency, log)
    if noise is None:
        noise = device_noise(here, paths, coarse, fine, devices, cycle)

    # free-running DCO, the three nodes' devices independent
    freq = offsets()
    dco_free = np.zeros_like(freq)
    dco_thermal = np.zeros_like(freq)
    for node in RING_NODES:
        phases, noise_freq, psd = noise[node]
        total, white = node_timing_psd(freq, isf[node], phases, noise_freq, psd, frequency)
        dco_free += total
        dco_thermal += white
        _, sensitivity_by_phase = on_grid(*isf[node])
        log(f"N = {ratio}: ISF of {node}: rms {np.sqrt(np.mean(sensitivity_by_phase ** 2)):.1f} s/C, "
            f"mean {sensitivity_by_phase.mean():+.1f} s/C")

    # thermal term floored
    floor = thermal_floor_psd(freq, power, run["temp"])
    dco_floored = floored(dco_free, dco_thermal, floor)
    row = {"coarse": coarse, "fine": fine, "dco_hz": frequency, "power_mw": power * 1e3}
    for offset in FOM_OFFSETS_HZ:
        label = f"{offset / 1e6:g}mhz"
        for suffix, psd in (("", dco_free), ("_floored", dco_floored)):
            row[f"dco_{label}{suffix}_dbc"] = _at(freq, psd, offset, frequency)
            row[f"fom_{label}{suffix}_db"] = figure_of_merit(row[f"dco_{label}{suffix}_dbc"], frequency, offset, power)
    bound = ring_bound_fom(run["temp"])
    log(f"N = {ratio}: free-running DCO {row['dco_1mhz_dbc']:.1f} and {row['dco_10mhz_dbc']:.1f} dBc/Hz at 1 and "
        f"10 MHz, FoM {row['fom_1mhz_db']:.1f} and {row['fom_10mhz_db']:.1f} dB, against the ring's thermal bound "
        f"of {bound:.1f} dB at {run['temp']:g} C")
    log(f"N = {ratio}: thermal term floored at FoM {bound - RING_EXCESS_DB:.1f} dB (bound less {RING_EXCESS_DB:g} dB): "
        f"{row['dco_1mhz_floored_dbc']:.1f} and {row['dco_10mhz_floored_dbc']:.1f} dBc/Hz, FoM "
        f"{row['fom_1mhz_floored_db']:.1f} and {row['fom_10mhz_floored_db']:.1f} dB")

    # through the loop, over the band
    spectra = shaped(freq, figures, dco_floored, buffer)
    bare = shaped(freq, figures, dco_free, buffer)
    total = sum(spectra.values())
    row.update({f"{name}_ps": jitter_rms(freq, psd) * 1e12 for name, psd in spectra.items()})
    row["dco_unfloored_ps"] = jitter_rms(freq, bare["dco"]) * 1e12
    row["dco_thermal_ps"] = jitter_rms(freq, shaped(freq, figures, dco_thermal, buffer)["dco"]) * 1e12
    row["jitter_ps"] = jitter_rms(freq, total) * 1e12
    row["jitter_unfloored_ps"] = jitter_rms(freq, sum(bare.values())) * 1e12
    for name, title in SOURCES:
        log(f"N = {ratio}: {title}: {row[name + '_ps']:.3f} ps rms")
    log(f"N = {ratio}: DCO term {row['dco_ps']:.3f} ps rms with the floor, {row['dco_unfloored_ps']:.3f} ps without, "
        f"of which {row['dco_thermal_ps']:.3f} ps is the simulated thermal part; the rest is flicker up-converted "
        "through the ISF's mean (BSIM-CMG default flicker, uncalibrated; l=40n extrapolated from 21 nm cards)")
    log(f"N = {ratio}: jitter {row['jitter_ps']:.3f} ps rms with the floor, {row['jitter_unfloored_ps']:.3f} ps without")

    if kv is not None:
        ripple, tone = ripple_jitter(kv, frequency, figures)
        row.update({"supply_mhz_per_mv": kv / 1e9, "ripple_jitter_ps": ripple * 1e12, "ripple_tone_hz": tone})
        log(f"N = {ratio}: {RIPPLE_V * 1e3:g} mV supply tone: {ripple * 1e12:.2f} ps rms at the worst tone, "
            f"{tone / 1e6:.2f} MHz")
    if plot is not None:
        draw(freq, spectra, total, frequency, run["corner"], plot, free=dco_floored,
             bound=thermal_floor_psd(freq, power, run["temp"], excess_db=0.0))
        log(f"phase noise plot at N = {ratio} in {plot}")
    return row, noise


def budget(setup, loops, log, plot=None):
    """Random jitter estimate at each loop's codes, and the DCO's supply sensitivity.

    setup is the loop bench's environment (header, netlist, folder, corner,
    vdd, temp); loops is one loop or a list of them, each holding alpha,
    ki_over_kp, latency_cycles, tdc_tap_s, fine_step_hz, f0_hz, ratio and
    fref_hz, and maybe the coarse and fine codes, which are otherwise found
    with the loop bench's DCO search. The supply runs and the plot are made
    at ratio 20 where a loop has it, else at the first loop. Returns the
    figures of the ratio with the most jitter, each ratio's under "ratios",
    the supply figures and the CPU seconds.
    """
    checked = _checked_loops(loops)
    run = _run_setup(setup, checked[0])
    started = _cpu()

    # netlist
    netlist = run["netlist"].read_text()
    absent = [cell for cell in CELLS if cell not in loop_bench.subcircuits(netlist)]
    if absent:
        raise BenchError(f"the netlist lacks {', '.join(absent)}")
    probed, devices = probed_dco(netlist)
    paths = {"header": run["header"], "netlist": run["netlist"], "probed": run["folder"] / "dco_probed.spice"}
    paths["probed"].write_text(probed)
    log(f"noise budget at {run['corner']}, N = {', '.join(str(figures['ratio']) for figures in checked)}; every "
        "figure is an estimate from simulated sensitivities and device noise")

    # The reference buffer sees only the reference, so one run serves every ratio.
    fref = checked[0]["fref_hz"]
    buffer_freq, buffer_psd, slope, trip = refbuf_noise(run, paths, fref)
    log(f"reference buffer: sine 0 to {run['vdd']:g} V at {fref / 1e6:g} MHz through "
        f"{REF_SOURCE_OHM} ohm, switching at {trip:.3f} V, first stage falls at {slope * 1e-9:.2f} V/ns")

    # The ring's device noise against phase hardly moves with the codes (note
    # "Noise: ring below its thermal bound"), so the other ratios reuse the
    # supply ratio's .noise runs with their own ISF, power and frequency.
    ratios = [figures["ratio"] for figures in checked]
    supply_ratio = SUPPLY_RATIO if SUPPLY_RATIO in ratios else ratios[0]
    rows, noise = {}, None
    for figures in sorted(checked, key=lambda figures: figures["ratio"] != supply_ratio):
        here = figures["ratio"] == supply_ratio
        if not here:
            log(f"N = {figures['ratio']}: device noise of the N = {supply_ratio} runs, at the same phases of the cycle")
        rows[figures["ratio"]], noise = ratio_budget(run, paths, devices, figures, (buffer_freq, buffer_psd), log,
                                                     sensitivity=here, plot=plot if here else None, noise=noise)
    rows = {ratio: rows[ratio] for ratio in ratios}

    worst = max(rows, key=lambda ratio: rows[ratio]["jitter_ps"])
    supply_keys = ("supply_mhz_per_mv", "ripple_jitter_ps", "ripple_tone_hz")
    result = {key: value for key, value in rows[worst].items() if key not in supply_keys}
    result.update({key: rows[supply_ratio][key] for key in supply_keys})
    result.update({"ratio": worst, "ratios": rows, "supply_ratio": supply_ratio})
    log(f"jitter with the floor, worst of N = {', '.join(map(str, ratios))}: {result['jitter_ps']:.3f} ps rms at N = {worst} "
        f"({result['jitter_unfloored_ps']:.3f} ps there without the floor)")
    result["cpu_seconds"] = _cpu() - started
    log(f"noise budget CPU: {result['cpu_seconds']:.0f} s")
    return result


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def draw(freq, spectra, total, f0_hz, corner, png, free=None, bound=None):
    """Generated PNG: phase noise of each source through the loop, and the
    total; free and bound add the free-running DCO and the ring's thermal
    bound as timing densities."""
    figure, axes = plt.subplots(figsize=(6.0, 4.0))
    for name, title in SOURCES:
        axes.semilogx(freq, phase_noise_dbc(np.maximum(spectra[name], 1e-60), f0_hz), linewidth=1, label=title)
    axes.semilogx(freq, phase_noise_dbc(total, f0_hz), color="black", linewidth=2, label="total")
    if free is not None:
        axes.semilogx(freq, phase_noise_dbc(free, f0_hz), color="grey", linestyle="--", linewidth=1,
                      label="DCO free-running, floored")
    if bound is not None:
        axes.semilogx(freq, phase_noise_dbc(bound, f0_hz), color="grey", linestyle=":", linewidth=1,
                      label="ring thermal bound")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-170, -40)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {f0_hz / 1e9:.2f} GHz, {corner}, estimate")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", ncol=2, fontsize="x-small")
    figure.tight_layout()
    figure.savefig(png, dpi=100, metadata=PNG_METADATA)
    plt.close(figure)
