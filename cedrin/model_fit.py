# ============================================================================
# model_fit.py  Model parameters from block simulations
# ============================================================================

import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cedrin import loop_bench as bench
from cedrin import measure

# ----------------------------------------------------------------------------
# Fit settings
# ----------------------------------------------------------------------------

LOW_TEMP     = -40.0
HIGH_TEMP    = 125.0
COARSE_CODES = 32
FINE_CODES   = 128
TARGET_HZ    = 5.0e9
WORKERS      = 2          # ngspice runs side by side
CAL_RATIO    = 16         # the shortest DIV period keeps the calibration run short
REF_LEAD     = 150e-12    # REFB ahead of DIV in the normal-mode sample, mid-span at every corner
REF_LAG      = bench.REF_LAG
TAPS         = 64
LINE_TIME    = 1.2e-9     # after the last START: 64 taps of up to 18 ps (12.5 ps at ss_w2)
END_SAMPLES  = 2          # calibration samples at the temperature ends
MAX_STEP     = "2p"       # 3 ps collapsed at -40 C, chgtol or not

# Band frequencies outside these bounds are misreads, not a ring. The top
# band of a ring with too little load runs past 20 GHz at -40 C (the fine
# unit fault reads 20.2 GHz); the plant never reaches it, since it stops
# above the divider's 7 GHz, so the fit keeps it as read.
BAND_LOW_HZ  = 1.0e9
BAND_HIGH_HZ = 50.0e9

# The DCO bench's chgtol, which keeps the step control aware of the kit
# cells' small parasitic nodes. The first divider cell's stack nodes have no
# DC path but leakage, so at -40 C the operating point also needs a shunt,
# as in the divider bench; 1 Gohm leaks under 1 nA a node.
DCO_OPTIONS  = ".options method=trap chgtol=1e-16 rshunt=1e9"

# To keep the fit near 8 minutes of CPU a corner, three tables are sampled
# and interpolated linearly. At the corner's temperature every second band
# under band 24 and every band from 24 up is run at fine 127, and the rest
# take their period from their neighbours; the ring's period is nearly
# linear in the coarse capacitance except in the top bands, where it bows
# most. Every fourth band is run at fine 0, and the rest take the ratio of
# their ends from their neighbours. The temperature ends are run on every
# eighth band, and the rest take the ratio to the corner's table. The fine
# profile is run on every eighth code.
TOP_BANDS     = tuple(range(0, 24, 2)) + tuple(range(24, COARSE_CODES))
LOW_END_BANDS = tuple(range(0, COARSE_CODES, 4)) + (COARSE_CODES - 1,)
END_BANDS     = tuple(range(0, COARSE_CODES, 8)) + (COARSE_CODES - 1,)
FINE_SAMPLES  = tuple(range(0, FINE_CODES, 8)) + (FINE_CODES - 1,)

# The divider bench's two highest ratios in two periods each, a tenth of
# its CPU, give the plant's divider limit at the corner.
DIVIDER_DECK      = "benches/divider.sp"
DIVIDER_PERIODS   = 2
DIVIDER_RATIOS    = (23, 24)
# The bench's 7.0 GHz run first, which clears the band search's highest
# reading (6.58 GHz at ss, ratio 24), then its 6.3 GHz run
DIVIDER_TRIALS_HZ = (7.0e9, 6.3e9)
DIVIDER_LOW_HZ    = 1.0e9
DIVIDER_HIGH_HZ   = 20.0e9

TIMING  = ("tdc_tap_s", "tdc_offset_s", "tdc_cal_offset_s", "refbuf_delay_s", "div_delay_s")
RECORDS = ("corner", "temp_c", "vdd", "dco_temps", "band", "fine", *TIMING, "timing", "divider_max_hz")


class FitError(bench.BenchError):
    pass


# ----------------------------------------------------------------------------
# Fit file
# ----------------------------------------------------------------------------

@dataclass
class Fit:
    corner: str
    temp_c: float
    vdd: float
    dco_temps: tuple        # low end, corner, high end
    bands: list             # bands[t][coarse] = (f at fine 0, f at fine 127), t as in dco_temps
    fine: list              # (f(K) - f(0)) / (f(127) - f(0)) for K = 0 to 127
    tdc_tap_s: float
    tdc_offset_s: float
    tdc_cal_offset_s: float
    refbuf_delay_s: float
    div_delay_s: float
    timing: dict = field(default_factory=dict)     # timing[end temperature] = values in TIMING order
    divider_max_hz: float = None

    def frequency(self, coarse, fine, temp_index=1):
        low, high = self.bands[temp_index][coarse]
        return low + self.fine[fine] * (high - low)

    def timing_at(self, temp_c):
        """TDC and delays at the corner's temperature or at a fitted end."""
        if temp_c == self.temp_c:
            return {name: getattr(self, name) for name in TIMING}
        return dict(zip(TIMING, self.timing[temp_c]))


def _finite(name, value):
    number = float(value)
    if not math.isfinite(number):
        raise FitError(f"{name} is not finite: {value!r}")
    return number


def check_fit(fit):
    """Stop on a fit that the model could not use."""
    if not re.fullmatch(r"[A-Za-z0-9_]+", fit.corner or ""):
        raise FitError(f"corner name {fit.corner!r} is not a plain word")
    low, middle, high = (_finite("dco_temps", value) for value in fit.dco_temps)
    if not low <= middle <= high or low == high:
        raise FitError(f"dco_temps {fit.dco_temps} are not in rising order")
    if middle != _finite("temp_c", fit.temp_c):
        raise FitError(f"the corner's temperature {fit.temp_c} is not the middle of dco_temps {fit.dco_temps}")
    if not 0.3 < _finite("vdd", fit.vdd) < 1.5:
        raise FitError(f"vdd {fit.vdd} V is outside any ASAP7 supply")
    if len(fit.bands) != 3 or any(len(table) != COARSE_CODES for table in fit.bands):
        raise FitError(f"the band table needs {COARSE_CODES} bands at each of 3 temperatures")
    for index, table in enumerate(fit.bands):
        for coarse, (bottom, top) in enumerate(table):
            bottom, top = _finite("band", bottom), _finite("band", top)
            if not BAND_LOW_HZ < bottom < top < BAND_HIGH_HZ:
                raise FitError(f"band {coarse} at {fit.dco_temps[index]} C runs from {bottom:.6g} to {top:.6g} Hz")
    if len(fit.fine) != FINE_CODES:
        raise FitError(f"the fine profile has {len(fit.fine)} codes, not {FINE_CODES}")
    fractions = [_finite("fine", value) for value in fit.fine]
    if fractions[0] != 0 or fractions[-1] != 1:
        raise FitError("the fine profile must run from exactly 0 at code 0 to 1 at code 127")
    if any(later <= earlier for earlier, later in zip(fractions, fractions[1:])):
        raise FitError("the fine profile does not rise with every code")
    ends = sorted({temp for temp in (low, high) if temp != middle})
    if fit.timing and sorted(fit.timing) != ends:
        raise FitError(f"timing is given at {sorted(fit.timing)} C, where it is needed at every end, "
                       f"{', '.join(f'{temp:g}' for temp in ends)} C, or at none")
    for temp in [middle, *fit.timing]:
        values = fit.timing_at(temp)
        if len(values) != len(TIMING):
            raise FitError(f"timing at {temp:g} C has {len(values)} values, not {len(TIMING)}")
        where = f" at {temp:g} C"
        if not 0.5e-12 < _finite("tdc_tap_s", values["tdc_tap_s"]) < 50e-12:
            raise FitError(f"TDC tap {values['tdc_tap_s']} s{where} is outside 0.5 to 50 ps")
        for name in ("tdc_offset_s", "tdc_cal_offset_s"):
            if abs(_finite(name, values[name])) > 1e-9:
                raise FitError(f"{name} {values[name]} s{where} is over 1 ns")
        for name in ("refbuf_delay_s", "div_delay_s"):
            if not 0 < _finite(name, values[name]) < 1e-9:
                raise FitError(f"{name} {values[name]} s{where} is outside 0 to 1 ns")
    if fit.divider_max_hz is not None and not DIVIDER_LOW_HZ <= _finite("divider_max_hz", fit.divider_max_hz) <= DIVIDER_HIGH_HZ:
        raise FitError(f"divider limit {fit.divider_max_hz} Hz is outside 1 to 20 GHz")


def write_fit(fit, path, notes=()):
    check_fit(fit)
    lines = [f"# {note}" for note in notes]
    lines += [
        f"corner {fit.corner}",
        f"temp_c {fit.temp_c:g}",
        f"vdd {fit.vdd:g}",
        "dco_temps " + " ".join(f"{temp:g}" for temp in fit.dco_temps),
    ]
    # one table for each distinct temperature, as the corner's may be an end
    written = set()
    for temp, table in zip(fit.dco_temps, fit.bands):
        if temp not in written:
            written.add(temp)
            lines += [f"band {temp:g} {coarse} {low:.9e} {high:.9e}" for coarse, (low, high) in enumerate(table)]
    lines += [f"fine {code} {fraction:.9f}" for code, fraction in enumerate(fit.fine)]
    for name in TIMING:
        lines.append(f"{name} {getattr(fit, name):.6e}")
    for temp in sorted(fit.timing):
        lines.append(f"timing {temp:g} " + " ".join(f"{value:.6e}" for value in fit.timing[temp]))
    if fit.divider_max_hz is not None:
        lines.append(f"divider_max_hz {fit.divider_max_hz:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path):
    """The fit file as a Fit; any unknown, missing, repeated or garbled record stops."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"cannot read fit file {path}: {error}") from None
    values, band_lines, fine, timing = {}, [], {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, fields = words[0], words[1:]
        where = f"{path}, line {number}"
        if key not in RECORDS:
            raise FitError(f"{where}: unknown record {key!r}")
        counts = {"corner": 1, "dco_temps": 3, "band": 4, "fine": 2, "timing": 1 + len(TIMING)}
        if len(fields) != counts.get(key, 1):
            raise FitError(f"{where}: {key} takes {counts.get(key, 1)} fields, got {len(fields)}")
        try:
            numbers = [float(field) for field in fields] if key != "corner" else fields
        except ValueError:
            raise FitError(f"{where}: not a number in {line.strip()!r}") from None
        if key == "band":
            band_lines.append((where, *numbers))
        elif key == "fine":
            code = int(numbers[0])
            if code != numbers[0] or code in fine or not 0 <= code < FINE_CODES:
                raise FitError(f"{where}: fine code {fields[0]} is out of range or repeated")
            fine[code] = numbers[1]
        elif key == "timing":
            if numbers[0] in timing:
                raise FitError(f"{where}: timing at {numbers[0]:g} C is repeated")
            timing[numbers[0]] = tuple(numbers[1:])
        else:
            if key in values:
                raise FitError(f"{where}: {key} is repeated")
            values[key] = numbers[0] if len(numbers) == 1 else tuple(numbers)
    missing = [key for key in RECORDS if key not in ("band", "fine", "timing", "divider_max_hz") and key not in values]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)} record")
    if len(fine) != FINE_CODES:
        raise FitError(f"{path}: {len(fine)} fine lines where {FINE_CODES} are needed")

    # one band line for each distinct temperature of dco_temps and coarse code
    found = {}
    for where, temp, coarse, low, high in band_lines:
        if temp not in values["dco_temps"] or coarse not in range(COARSE_CODES):
            raise FitError(f"{where}: band {temp:g} {coarse:g} matches no dco_temps entry or coarse code")
        if (temp, coarse) in found:
            raise FitError(f"{where}: band {temp:g} {coarse:g} is repeated")
        found[(temp, coarse)] = (low, high)
    bands = []
    for temp in values["dco_temps"]:
        missing = [coarse for coarse in range(COARSE_CODES) if (temp, coarse) not in found]
        if missing:
            raise FitError(f"{path}: no band line at {temp:g} C for coarse {missing[0]}")
        bands.append([found[(temp, coarse)] for coarse in range(COARSE_CODES)])

    fit = Fit(values["corner"], values["temp_c"], values["vdd"], values["dco_temps"], bands,
              [fine[code] for code in range(FINE_CODES)], values["tdc_tap_s"], values["tdc_offset_s"],
              values["tdc_cal_offset_s"], values["refbuf_delay_s"], values["div_delay_s"], timing,
              values.get("divider_max_hz"))
    check_fit(fit)
    return fit


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# A measure that finds no edge prints an error line, which the sessions below
# expect and handle by running longer.
MEASURE_MISS = re.compile(r"(?im)^error: measure\s+\S+\s+when.*out of interval\s*$")


CPU_SECONDS = {"ngspice": 0.0, "model": 0.0, "build": 0.0}
_ledger = threading.Lock()


def timed_run(command, cwd, stream, kind):
    """Run a command to its end and book its CPU seconds under kind."""
    process = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with _ledger:
        CPU_SECONDS[kind] += usage.ru_utime + usage.ru_stime
    return process.returncode


TRANSIENT = re.compile(r"(?m)^\.tran (\S+) (\S+) 0 (\S+) uic$")


def shorter_steps(deck):
    """The deck with MAX_STEP steps and chgtol=1e-16."""
    shorter, count = TRANSIENT.subn(lambda match: f".tran {MAX_STEP} {match[2]} 0 {MAX_STEP} uic", deck)
    if count != 1:
        raise FitError(f"a deck to run again with shorter steps needs one .tran line, it has {count}")
    return shorter.replace("\n", "\n.options chgtol=1e-16\n", 1)


def run_ngspice(setup, name, deck, retry=True):
    """Run one deck in the bench's folder and return its log, or stop."""
    folder = setup["folder"]
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        code = timed_run(["ngspice", "-b", f"{name}.sp"], folder, stream, "ngspice")
    text = log.read_text(errors="replace")
    fault = bench.FAILURES.search(MEASURE_MISS.sub("", text))
    # At ff the analog top's decks collapsed at 3 ps steps in a kit cell's
    # parasitic node, as the DCO sessions did at -40 C; 2 ps steps with the
    # DCO bench's chgtol ran clean, so a collapsed run is repeated with them.
    if retry and fault and "too small" in fault[0].lower() and TRANSIENT.search(deck):
        shorter = shorter_steps(deck)
        print(f"# ngspice run {name}: time step too small, run again with {MAX_STEP} steps and chgtol=1e-16", flush=True)
        return run_ngspice(setup, name + "_short_steps", shorter, False)
    if code != 0 or fault:
        raise FitError(f"ngspice run {name} failed ({fault[0].strip() if fault else 'exit code ' + str(code)}); see {log}")
    # ASAP7 can abort with exit code 0, so the analysis must be seen to end
    if "Total analysis time" not in text:
        raise FitError(f"ngspice run {name} ended before its analysis did; see {log}")
    return text


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header_at(setup, temp_c):
    """A copy of the corner's header at another temperature. Only the .temp
    line moves, so process, supply and capacitor scale stay the corner's."""
    text = setup["header"].read_text()
    found = re.findall(r"(?im)^\s*\.temp\s+\S+\s*$", text)
    if len(found) != 1:
        raise FitError(f"the header {setup['header']} holds {len(found)} .temp lines, not one")
    path = setup["folder"] / f"header_{temp_c:g}c.spice"
    path.write_text(re.sub(r"(?im)^\s*\.temp\s+\S+\s*$", f".temp {temp_c:g}", text))
    return path


def preamble(setup, title, header=None):
    lines = bench.preamble(setup, title)
    if header is not None:
        lines[1] = f".include {header}"
    return lines


def code_drivers():
    lines = [f"VLC{k} LC{k} 0 0" for k in range(5)] + [f"VLF{k} LF{k} 0 0" for k in range(7)]
    lines += bench.code_driver_instances()
    return lines + [f"Cw_C{k} C{k} 0 {{cwire}}" for k in range(5)] + [f"Cw_F{k} F{k} 0 {{cwire}}" for k in range(7)]


def dco_session(setup, codes, name, temp_c):
    """One ngspice session that runs the DCO at every (coarse, fine) pair,
    each from its own operating point, and echoes its frequency."""
    vdd = setup["vdd"]
    header = header_at(setup, temp_c)
    lines = preamble(setup, f"DCO codes at {temp_c:g} C", header) + code_drivers()
    lines += [
        "Xdco VDD 0 C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 OUTDIV OUTCLK dco",
        # next stages: the first divider cell and both retime flops on
        # OUT_DIV, the output driver and its load on OUT_CLK
        "Xcell0 VDD 0 OUTDIV 0 0 MOD0 OUT0 div23 size=2",
        "Xretime VDD 0 OUTDIV 0 DIVA retime",
        "Xlate VDD 0 OUTDIV DIVA DIVB retime",
        "Xoutdrv VDD 0 OUTCLK CLK_OUT outdrv",
        "Cload CLK_OUT 0 100f",
        *(f"Cw_{net} {net} 0 {{cwire}}" for net in ("OUTDIV", "OUTCLK", "MOD0", "OUT0", "DIVA", "DIVB")),
        ".ic v(xdco.n1)=0",
        DCO_OPTIONS,
        ".control",
        "set noaskquit",
        f"set vmid = {vdd / 2:g}",
        f"set tmax = {MAX_STEP}",
        "save xdco.n1",
        "setplot new",
        "set results = $curplot",
        "compose coarse_list values " + " ".join(str(coarse) for coarse, _ in codes),
        "compose fine_list values " + " ".join(str(fine) for _, fine in codes),
        f"let runs = {len(codes)}",
        "let index = 0",
        "let fguess = 7.5e9",
        "while index < runs",
        "  let code = coarse_list[index]",
        "  let coarse = code",
        "  let k = 0",
        "  while k < 5",
        f"    let bit = (code - 2*floor(code/2))*{vdd:g}",
        "    alter vlc$&k dc = $&bit",
        "    let code = floor(code/2)",
        "    let k = k + 1",
        "  end",
        "  let code = fine_list[index]",
        "  let fine = code",
        "  let k = 0",
        "  while k < 7",
        f"    let bit = (code - 2*floor(code/2))*{vdd:g}",
        "    alter vlf$&k dc = $&bit",
        "    let code = floor(code/2)",
        "    let k = k + 1",
        "  end",
        # the period between the second and third rising edges of n1, as
        # the DCO bench reads it; a run that ends too soon is made longer
        "  let freq = -1",
        "  let stretch = 1",
        "  while freq < 0",
        "    let tstop = 3.1*stretch/fguess",
        "    set tstops = \"$&tstop\"",
        "    tran 1p $tstops 0 $tmax",
        "    let ta = -1",
        "    let tb = -1",
        "    meas tran ta when v(xdco.n1)=$vmid rise=2",
        "    meas tran tb when v(xdco.n1)=$vmid rise=3",
        "    set tastr = \"$&ta\"",
        "    set tbstr = \"$&tb\"",
        "    set runplot = $curplot",
        "    setplot $results",
        "    destroy $runplot",
        "    let ta = $tastr",
        "    let tb = $tbstr",
        "    if tb > ta",
        "      let freq = 1/(tb - ta)",
        "    else",
        "      let stretch = stretch*2",
        "      if stretch > 8",
        "        let freq = 0",
        "      end",
        "    end",
        "  end",
        "  echo \"dco_run $&coarse $&fine $&freq\"",
        "  if freq > 0",
        "    let fguess = freq",
        "  end",
        "  let index = index + 1",
        "end",
        "rusage all",
        ".endc",
        ".end",
    ]
    text = run_ngspice(setup, name, "\n".join(lines) + "\n")
    # the header's .temp must reach every analysis
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if temps != {temp_c}:
        raise FitError(f"ngspice run {name} ran at {sorted(temps)} C where {temp_c:g} C was asked for")
    found = {}
    for coarse, fine, frequency in re.findall(r"(?m)^dco_run\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        found[(int(float(coarse)), int(float(fine)))] = float(frequency)
    for code in codes:
        if found.get(code, 0) <= 0:
            raise FitError(f"ngspice run {name}: no oscillation read at coarse {code[0]} fine {code[1]}")
    return found


def top_ports():
    """Port names of the analog top, from its own .subckt line."""
    text = (bench.ROOT / "spice" / "cedrin.sp").read_text()
    for line in bench.folded(text):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "cedrin":
            return [word for word in words[2:] if "=" not in word]
    raise FitError("spice/cedrin.sp holds no .subckt cedrin")


def divider_edges(setup, coarse, fine, ratio, stop):
    """DIV rising edges of the DCO and divider alone after the start-up
    transient, at fixed codes."""
    setup = dict(setup, ratio=ratio)
    deck = bench.dco_deck(setup, coarse, fine, stop)
    deck = [line for line in deck if not line.startswith(".meas")]
    deck += [".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
             "wrdata divider.dat v(DIV)", ".endc", ".end"]
    run_ngspice(setup, "divider", "\n".join(deck) + "\n")
    time_axis, vectors = bench.waveforms(setup["folder"] / "divider.dat", ["v(div)"])
    edges = measure.crossings(time_axis, vectors["v(div)"], setup["vdd"] / 2, "rise")
    # DIV can rise once in the start-up transient, before the divider counts
    return edges[edges > 0.5e-9]


def calibration_deck(setup, coarse, fine, first_div, period, header=None, data="calibration.dat", samples=3):
    """The analog top at fixed codes through three DIV edges: REFB to DIV in
    normal mode, then calibration with STOP_CAL from DIV and from DIV_LATE.
    Each select moves while both of its inputs are low, so no mode change
    starts the line or clocks the samplers. With two samples the run ends
    before DIV_LATE is selected."""
    vdd = setup["vdd"]
    ports = top_ports()
    if "LLATE" not in ports:
        raise FitError("the analog top has no LLATE input, so STOP_CAL can't follow DIV_LATE")
    ref_edge = first_div - REF_LEAD - REF_LAG
    cal_on = first_div + 0.75 * period
    late_on = first_div + 1.75 * period
    if samples not in (2, 3):
        raise FitError(f"the calibration deck takes 2 or 3 samples, not {samples}")
    stop = first_div + (samples - 1) * period + LINE_TIME
    if samples == 2:
        late_on = stop + period
    net = {"VSS": "0"}
    lines = preamble(setup, "TDC calibration in the analog top", header)
    lines += [f"V{name}{k} {name}{k} 0 {vdd * bit:g}"
              for name, value, width in (("LC", coarse, 5), ("LF", fine, 7), ("LP", CAL_RATIO - 16, 4))
              for k, bit in enumerate(bench.bits(value, width))]
    lines += [
        f"Vref REF_SRC 0 pwl(0 0 {ref_edge:.6e} 0 {ref_edge + 60e-12:.6e} {vdd:g} "
        f"{ref_edge + 1e-9:.6e} {vdd:g} {ref_edge + 1.06e-9:.6e} 0)",
        "Rref REF_SRC REF_IN 100",
        f"VLCAL LCAL 0 pwl(0 0 {cal_on:.6e} 0 {cal_on + 15e-12:.6e} {vdd:g})",
        f"VLLATE LLATE 0 pwl(0 0 {late_on:.6e} 0 {late_on + 15e-12:.6e} {vdd:g})",
        "Xtop " + " ".join(net.get(port, port) for port in ports) + " cedrin",
        "Cload CLK_OUT 0 100f",
        *bench.start(setup, "xtop.", (coarse, fine)),
        bench.transient(f"{stop:.6e}"),
    ]
    saved = ["v(REF_IN)", "v(xtop.refb)", "v(xtop.div)", "v(xtop.divlate)", "v(xtop.outdiv)", "v(xtop.xtdc.clk)"]
    saved += [f"v(xtop.xtdc.tap{k})" for k in range(TAPS)] + [f"v(Q{k})" for k in range(TAPS)]
    lines += [".save " + " ".join(saved), ".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", (ref_edge, cal_on, late_on)


def line_sample(time_axis, vectors, start, clock, vdd):
    """Tap delay and fractional code of one TDC sample: a straight line
    through every tap's first crossing after the START edge, and the
    sampling clock's place on it."""
    crossings = []
    for k in range(TAPS):
        wave = vectors[f"v(xtop.xtdc.tap{k})"]
        times = np.concatenate([measure.crossings(time_axis, wave, vdd / 2, edge) for edge in measure.EDGES])
        times = np.sort(times[times > start])
        if times.size == 0:
            raise FitError(f"TDC tap {k} never switched after the START edge at {start * 1e9:.3f} ns")
        crossings.append(times[0])
    crossings = np.array(crossings)
    tap, intercept = np.polyfit(np.arange(TAPS), crossings, 1)
    if tap <= 0:
        raise FitError("the TDC line does not run from tap 0 to tap 63")
    spread = np.max(np.abs(crossings - (intercept + tap * np.arange(TAPS))))
    return tap, (clock - intercept) / tap, spread


def sampler_shift(samples, log):
    """Where the samplers decide, in taps from the clock's crossing. Each
    sample bounds it, since code = floor(fraction + shift)."""
    low = max(sample["code"] - sample["fraction"] for sample in samples)
    high = min(sample["code"] + 1 - sample["fraction"] for sample in samples)
    if low < high:
        return 0.5 * (low + high)
    log(f"the samples bound the sampler's shift to no common range ({low:.2f} to {high:.2f}); their mean is used")
    return float(np.mean([sample["code"] + 0.5 - sample["fraction"] for sample in samples]))


def analyse_calibration(setup, times, log, data="calibration.dat", where="", count=3):
    """Tap, offsets and block delays from the calibration run; with two
    samples, without the DIV_LATE figures."""
    vdd = setup["vdd"]
    needed = ["v(ref_in)", "v(xtop.refb)", "v(xtop.div)", "v(xtop.divlate)", "v(xtop.outdiv)", "v(xtop.xtdc.clk)"]
    needed += [f"v(xtop.xtdc.tap{k})" for k in range(TAPS)] + [f"v(q{k})" for k in range(TAPS)]
    time_axis, vectors = bench.waveforms(setup["folder"] / data, needed)
    ref_edge, cal_on, late_on = times

    def rising(name):
        return measure.crossings(time_axis, vectors[name], vdd / 2, "rise")

    ref_in, refb = rising("v(ref_in)"), rising("v(xtop.refb)")
    div, late, dco, clock = rising("v(xtop.div)"), rising("v(xtop.divlate)"), rising("v(xtop.outdiv)"), rising("v(xtop.xtdc.clk)")
    div = div[div > 0.5e-9]
    if ref_in.size != 1 or refb.size != 1:
        raise FitError(f"the calibration run holds {ref_in.size} REF_IN and {refb.size} REFB rising edges, not one")
    if div.size != count:
        raise FitError(f"the calibration run holds {div.size} DIV edges after the start-up, not {count}")
    if not div[0] < cal_on < div[1] or (count == 3 and not div[1] < late_on < div[2]):
        raise FitError("a select moved outside its window between DIV edges")

    # one DIV edge a sample: normal mode, then STOP_CAL from DIV and from DIV_LATE
    samples = []
    for index, (edge, start) in enumerate(zip(div, (refb[0], *div[1:]))):
        stop_edge = edge if index < 2 else late[late > edge][0]
        sampled = clock[clock > stop_edge - 20e-12]
        if sampled.size == 0:
            raise FitError(f"the TDC was not clocked after the STOP edge at {stop_edge * 1e9:.3f} ns")
        tap, fraction, spread = line_sample(time_axis, vectors, start, sampled[0], vdd)
        code = int(bench.tdc_codes(time_axis, vectors, np.array([sampled[0] + 0.3e-9]), vdd)[0])
        samples.append({"tap": tap, "fraction": fraction, "code": code, "delay": stop_edge - start, "spread": spread})
    names = ("normal mode, REFB to DIV", "calibration, STOP_CAL from DIV", "calibration, STOP_CAL from DIV_LATE")
    for name, sample in zip(names, samples):
        log(f"TDC{where} {name}: {sample['delay'] * 1e12:.1f} ps, code {sample['code']}, fractional code "
            f"{sample['fraction']:.2f}, tap {sample['tap'] * 1e12:.3f} ps (taps within {sample['spread'] * 1e12:.1f} ps of the line)")
    if not all(1 <= sample["code"] <= TAPS - 1 for sample in samples):
        raise FitError("a calibration sample lies outside the TDC's span")

    shift = sampler_shift(samples, log)
    tap = float(np.mean([sample["tap"] for sample in samples]))
    normal, offset_run = samples[:2]
    last_dco = np.array([dco[dco < edge][-1] for edge in div])
    result = {
        "tdc_tap_s": tap,
        "tdc_offset_s": normal["delay"] - (normal["fraction"] + shift) * tap,
        "tdc_cal_offset_s": -(offset_run["fraction"] + shift) * tap,
        "refbuf_delay_s": float(refb[0] - ref_in[0]),
        "div_delay_s": float(np.mean(div - last_dco)),
    }
    if count == 2:
        return result

    # period of the DCO across the DIV_LATE sample
    late_run = samples[2]
    window = dco[(dco > div[2] - 2e-9) & (dco < div[2] + 0.3e-9)]
    dco_period = float(np.mean(np.diff(window)))
    return dict(result, dco_period_s=dco_period, cal_tap_s=dco_period / (late_run["fraction"] - offset_run["fraction"]),
                cal_codes=(offset_run["code"], late_run["code"]), late_delay_s=late_run["delay"] - dco_period)


def calibrate(setup, coarse, fine, band, log):
    """TDC and delays from the analog top, placed by a run of the DCO and
    divider alone that finds the first DIV edge."""
    estimate = band[0] + (band[1] - band[0]) * fine / (FINE_CODES - 1)
    edges = divider_edges(setup, coarse, fine, CAL_RATIO, 1.3e-9 + 18 / estimate)
    if edges.size == 0:
        raise FitError("DIV did not rise after the start-up transient")
    deck, times = calibration_deck(setup, coarse, fine, float(edges[0]), CAL_RATIO / estimate)
    run_ngspice(setup, "calibration", deck)
    return dict(analyse_calibration(setup, times, log), first_div_s=float(edges[0]))


def calibrate_at(setup, coarse, fine, temp_c, first_div, frequency, log):
    """The calibration deck at a temperature end, to the end of its second
    sample: the DIV_LATE sample only checks the tap, and a third of the
    run's CPU goes to it. The first DIV edge is the corner's, scaled by the
    DCO period at the end, so no divider run places it. A misplaced edge
    moves the normal-mode sample within a span of over 150 ps either way,
    and the analysis stops on a sample outside it."""
    name = f"calibration_{temp_c:g}c"
    deck, times = calibration_deck(setup, coarse, fine, first_div, CAL_RATIO / frequency,
                                   header_at(setup, temp_c), f"{name}.dat", END_SAMPLES)
    text = run_ngspice(setup, name, deck)
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if temps != {temp_c}:
        raise FitError(f"ngspice run {name} ran at {sorted(temps)} C where {temp_c:g} C was asked for")
    return analyse_calibration(setup, times, log, f"{name}.dat", f" at {temp_c:g} C", END_SAMPLES)


# ----------------------------------------------------------------------------
# Divider limit
# ----------------------------------------------------------------------------

def divider_deck(setup, frequency):
    """The divider bench's deck at the corner, cut to DIVIDER_RATIOS and
    DIVIDER_PERIODS, with its input at frequency."""
    text = (bench.ROOT / DIVIDER_DECK).read_text()
    edits = (
        (r"(?m)^\.include \.\./spice/divider\.sp$", f".include {bench.ROOT / 'spice' / 'divider.sp'}"),
        (r"(?m)^\.param fin=\S+ ", f".param fin={frequency:.6g} "),
        (r"(?m)^\.param periods=\S+ ", f".param periods={DIVIDER_PERIODS} "),
        (r"(?m)^compose pbase_list values \S+ ", f"compose pbase_list values {DIVIDER_RATIOS[0] - 16} "),
        (r"(?m)^compose steps_list values \S+ ", f"compose steps_list values {len(DIVIDER_RATIOS)} "),
    )
    for pattern, replacement in edits:
        text, count = re.subn(pattern, lambda _: replacement, text)
        if count != 1:
            raise FitError(f"{DIVIDER_DECK} has {count} lines for the edit {replacement!r}, not one")
    # The corner's parameters follow the deck's own, as in a bench run
    header = setup["header"].read_text()
    corner = [line for line in header.splitlines() if line.lower().startswith(".param")]
    body = text.splitlines()[1:]
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    lines = [f"* Divider limit at {setup['corner']}, {frequency / 1e9:g} GHz", f".include {setup['header']}",
             f".include {setup['cells']}", *body[:end], *corner, ".end"]
    return "\n".join(lines) + "\n"


def divider_counts(setup, frequency, log):
    """Whether the divider counts every ratio of the run right at frequency."""
    text = run_ngspice(setup, f"divider_{frequency / 1e9:g}ghz", divider_deck(setup, frequency))
    figures = {}
    for name in ("wrong_ratios", "ratios_tested", "late_errors"):
        found = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
        if not found:
            raise FitError(f"the divider run at {frequency / 1e9:g} GHz printed no {name}")
        figures[name] = float(found[1])
    if figures["ratios_tested"] != len(DIVIDER_RATIOS):
        raise FitError(f"the divider run at {frequency / 1e9:g} GHz tested {figures['ratios_tested']:g} ratios, "
                       f"not {len(DIVIDER_RATIOS)}")
    if figures["wrong_ratios"] or figures["late_errors"]:
        log(f"divider miscounts at {frequency / 1e9:g} GHz ({figures['wrong_ratios']:g} wrong ratios, "
            f"{figures['late_errors']:g} late errors)")
        return False
    return True


def divider_limit(setup, log):
    """The first of DIVIDER_TRIALS_HZ at which the divider counts every
    ratio of the run at the corner; the plant takes it as its divider limit."""
    for frequency in DIVIDER_TRIALS_HZ:
        if divider_counts(setup, frequency, log):
            log(f"divider counts ratios {', '.join(map(str, DIVIDER_RATIOS))} at {frequency / 1e9:g} GHz, "
                f"{DIVIDER_PERIODS} periods each; the plant's divider limit is {frequency / 1e9:g} GHz")
            return frequency
    trials = ", ".join(f"{frequency / 1e9:g}" for frequency in DIVIDER_TRIALS_HZ)
    raise FitError(f"the divider miscounts at every trial frequency ({trials} GHz), so the plant has no divider limit")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def by_frequency(codes):
    """Highest frequency first, so each run's guess is the last reading."""
    return sorted(codes, key=lambda code: (-code[0], -code[1]))


def band_for(table, target=TARGET_HZ):
    """The band whose fine range holds the target nearest its middle, or,
    where no band holds it, the band whose range ends nearest it."""
    def miss(coarse):
        low, high = table[coarse]
        return max(low - target, target - high, 0.0), abs(target - 0.5 * (low + high))
    return min(range(len(table)), key=miss)


def end_table(corner_table, measured, bands=END_BANDS):
    """A temperature end's band table: the measured bands, and for the rest
    the corner's table times the ratio interpolated between measured bands."""
    table = []
    for coarse in range(COARSE_CODES):
        pair = []
        for index, fine in enumerate((0, FINE_CODES - 1)):
            ratios = [measured[(band, fine)] / corner_table[band][index] for band in bands]
            pair.append(corner_table[coarse][index] * float(np.interp(coarse, bands, ratios)))
        table.append(tuple(pair))
    return table


def corner_table(readings, low_bands=LOW_END_BANDS, top_bands=TOP_BANDS):
    """The corner's band table from some bands' tops and bottoms. A band
    whose top was not run takes its period at fine 127 interpolated between
    its neighbours; the bottoms take the ratio of bottom to top interpolated
    between the bands run at fine 0."""
    periods = [1 / readings[(band, FINE_CODES - 1)] for band in top_bands]
    tops = [readings.get((coarse, FINE_CODES - 1)) or 1 / float(np.interp(coarse, top_bands, periods))
            for coarse in range(COARSE_CODES)]
    ratios = [readings[(band, 0)] / tops[band] for band in low_bands]
    return [(tops[coarse] * float(np.interp(coarse, low_bands, ratios)), tops[coarse]) for coarse in range(COARSE_CODES)]


def fine_profile(readings, samples=FINE_SAMPLES):
    """Normalised fine profile, linear between the measured codes."""
    low, high = readings[0], readings[FINE_CODES - 1]
    fractions = [(readings[code] - low) / (high - low) for code in samples]
    profile = list(np.interp(np.arange(FINE_CODES), samples, fractions))
    profile[0], profile[-1] = 0.0, 1.0
    return profile


def fit_corner(setup, log, low_bands=LOW_END_BANDS, end_bands=END_BANDS, fine_samples=FINE_SAMPLES,
               top_bands=TOP_BANDS):
    """Every model parameter at the setup's corner."""
    corner_temp = float(setup["temp"])
    ends = [temp for temp in (LOW_TEMP, HIGH_TEMP) if temp != corner_temp]
    all_bands = [(coarse, FINE_CODES - 1) for coarse in top_bands] + [(coarse, 0) for coarse in low_bands]
    end_codes = [(coarse, fine) for coarse in end_bands for fine in (0, FINE_CODES - 1)]

    with ThreadPoolExecutor(WORKERS) as pool:
        # band table at the corner, and the temperature ends beside it
        corner_run = pool.submit(dco_session, setup, by_frequency(all_bands), "dco_bands", corner_temp)
        end_runs = {temp: pool.submit(dco_session, setup, by_frequency(end_codes), f"dco_bands_{temp:g}c", temp)
                    for temp in ends}
        readings = corner_run.result()
        table = corner_table(readings, low_bands, top_bands)
        coarse = band_for(table)
        low, high = table[coarse]
        log(f"5.0 GHz band at {corner_temp:g} C: coarse {coarse}, {low / 1e9:.4f} to {high / 1e9:.4f} GHz"
            + ("" if low <= TARGET_HZ <= high else "; no band holds 5.0 GHz, so this is the nearest"))

        # fine profile, the analog top in calibration and the divider limit
        inner = [(coarse, fine) for fine in fine_samples if fine not in (0, FINE_CODES - 1)]
        middle = FINE_CODES // 2
        tdc_run = pool.submit(calibrate, setup, coarse, middle, table[coarse], log)
        inner += [(coarse, fine) for fine in (0, FINE_CODES - 1) if (coarse, fine) not in readings]
        fine_run = pool.submit(dco_session, setup, by_frequency(inner), "dco_fine", corner_temp)
        divider_run = pool.submit(divider_limit, setup, log)
        tdc = tdc_run.result()
        fine_readings = {**readings, **fine_run.result()}
        ends_measured = {temp: run.result() for temp, run in end_runs.items()}

        # The fine profile's band gets its measured bottom, so that the profile
        # and the band's ends agree.
        table[coarse] = (fine_readings[(coarse, 0)], fine_readings[(coarse, FINE_CODES - 1)])
        profile = fine_profile({fine: fine_readings[(coarse, fine)] for fine in fine_samples}, fine_samples)
        tables = {corner_temp: table}
        for temp, measured in ends_measured.items():
            tables[temp] = end_table(table, measured, end_bands)

        # the calibration deck at each end, at the corner's codes
        def middle_hz(temp):
            low, high = tables[temp][coarse]
            return low + profile[middle] * (high - low)

        corner_hz = middle_hz(corner_temp)
        end_hz = {temp: middle_hz(temp) for temp in ends}
        end_tdc_runs = {temp: pool.submit(calibrate_at, setup, coarse, middle, temp,
                                          tdc["first_div_s"] * corner_hz / end_hz[temp], end_hz[temp], log)
                        for temp in ends}
        end_tdc = {temp: run.result() for temp, run in end_tdc_runs.items()}
        divider_max_hz = divider_run.result()

    dco_temps = (LOW_TEMP, corner_temp, HIGH_TEMP)
    for temp in sorted(tables):
        low, high = tables[temp][coarse]
        log(f"DCO coarse {coarse} at {temp:g} C: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    for temp in sorted([corner_temp, *ends]):
        values = end_tdc.get(temp, tdc)
        log(f"TDC and delays at {temp:g} C: tap {values['tdc_tap_s'] * 1e12:.3f} ps, offset {values['tdc_offset_s'] * 1e12:.1f} ps, "
            f"calibration offset {values['tdc_cal_offset_s'] * 1e12:.1f} ps, reference buffer {values['refbuf_delay_s'] * 1e12:.1f} ps, "
            f"divider {values['div_delay_s'] * 1e12:.1f} ps")

    timing = {temp: tuple(values[name] for name in TIMING) for temp, values in end_tdc.items()}
    fit = Fit(setup["corner"], corner_temp, setup["vdd"], dco_temps, [tables[temp] for temp in dco_temps], profile,
              tdc["tdc_tap_s"], tdc["tdc_offset_s"], tdc["tdc_cal_offset_s"], tdc["refbuf_delay_s"], tdc["div_delay_s"],
              timing, divider_max_hz)
    check_fit(fit)
    notes = [
        f"Cedrin model fit at corner {setup['corner']}, written by cedrin.model_fit from the corner's own block runs.",
        f"Band table at {corner_temp:g} C: bands " + " ".join(str(band) for band in top_bands)
        + " run at fine 127, the rest of fine 127 from the period interpolated between them; bands "
        + " ".join(str(band) for band in low_bands)
        + " at fine 0, the rest of fine 0 from the ratio of the ends interpolated between them.",
        "At the temperature ends bands " + " ".join(str(band) for band in end_bands)
        + " were run, the rest scaled by the ratio to the corner's table interpolated between them.",
        "Fine profile: codes " + " ".join(str(code) for code in fine_samples) + f" run in band {coarse}, the rest interpolated.",
        f"TDC and delays: analog top at coarse {coarse} fine {middle}, ratio {CAL_RATIO}, one sample in normal mode and two in calibration"
        f" at {corner_temp:g} C; for the timing lines the same deck at " + " and ".join(f"{temp:g}" for temp in ends)
        + " C to the end of its STOP_CAL sample from DIV, placed by the corner's first DIV edge.",
        f"Divider limit: the divider bench's deck at {divider_max_hz / 1e9:g} GHz, ratios "
        + " and ".join(map(str, DIVIDER_RATIOS)) + f", {DIVIDER_PERIODS} periods each, counted right.",
    ]
    return fit, notes, dict(tdc, coarse=coarse)
