# ============================================================================
# test_loop_bench.py  Loop and power bench helpers and analysis
# ============================================================================

import re

import numpy as np
import pytest

from cedrin import loop_bench, measure, power_bench

NETLIST = """
.subckt inv A Y VDD VSS
Nn Y A VSS VSS nmos_lvt nfin=1 l=20n
Np Y A VDD VDD pmos_lvt nfin=2 l=20n
.ends inv
.subckt pair A Y VDD VSS
X1 A mid VDD VSS inv
X2 mid Y VDD VSS inv
Cw mid VSS {cwire}
.ends pair
.subckt top A Y VDD VSS
X1 A b VDD VSS pair
X2 b c VDD VSS pair params: size=2
X3 c Y VDD VSS
+ inv
Nextra Y A VSS VSS nmos_lvt nfin=1 l=20n
.ends top
"""


# ----------------------------------------------------------------------------
# Device count
# ----------------------------------------------------------------------------

def test_device_count_expands_instances():
    assert loop_bench.device_count(NETLIST, "inv") == 2
    assert loop_bench.device_count(NETLIST, "pair") == 4
    # two pairs, one inverter on a continuation line, one device
    assert loop_bench.device_count(NETLIST, "top") == 11


def test_device_count_refuses_a_missing_top():
    with pytest.raises(loop_bench.BenchError, match="no subcircuit"):
        loop_bench.device_count(NETLIST, "nowhere")


def test_without_drops_only_the_named_subcircuits():
    text = loop_bench.without(NETLIST, {"pair"})
    assert set(loop_bench.subcircuits(text)) == {"inv", "top"}
    assert "Cw mid" not in text


# ----------------------------------------------------------------------------
# Buses read from waveforms
# ----------------------------------------------------------------------------

def bus_vectors(prefix, values, vdd=0.7):
    """Two time points; each bit holds its level from the value at both."""
    time = np.array([0.0, 1e-9])
    vectors = {}
    for k in range(7):
        level = vdd * ((values >> k) & 1)
        vectors[f"v({prefix}{k})"] = np.array([level, level], dtype=float)
    return time, vectors


def test_word_reads_bits_least_significant_first():
    time, vectors = bus_vectors("lf", 0b1000110)
    assert loop_bench.word(time, vectors, "lf", 7, [0.5e-9], 0.7)[0] == 70


def test_tdc_codes_undo_the_odd_inversion():
    time = np.array([0.0, 1e-9])
    vdd = 0.7
    for passed in (0, 1, 32, 63, 64):
        vectors = {}
        for k in range(64):
            thermometer = k < passed
            level = thermometer ^ bool(k % 2)
            vectors[f"v(q{k})"] = np.full(2, vdd * level)
        assert loop_bench.tdc_codes(time, vectors, [0.5e-9], vdd)[0] == passed


def test_tdc_codes_count_a_bubble_as_its_ones():
    time = np.array([0.0, 1e-9])
    vectors = {}
    for k in range(64):
        thermometer = k < 30 and k != 10
        vectors[f"v(q{k})"] = np.full(2, 0.7 * (thermometer ^ bool(k % 2)))
    assert loop_bench.tdc_codes(time, vectors, [0.5e-9], 0.7)[0] == 29


def test_environment_refuses_a_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(loop_bench.BenchError, match="through signoff"):
        loop_bench.environment()


# ----------------------------------------------------------------------------
# Step limit of a repeated run
# ----------------------------------------------------------------------------

def test_collapsed_run_is_repeated_with_the_shorter_step(tmp_path, monkeypatch):
    decks = []

    def fake_run(argv, cwd, stdout, stderr):
        deck = (cwd / argv[-1]).read_text()
        decks.append(deck)
        stdout.write("doAnalyses: TRAN:  Timestep too small\n" if len(decks) == 1 else "Total analysis time (seconds) = 1\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(loop_bench.subprocess, "run", fake_run)
    deck = "* deck\nR1 a 0 1k\n" + loop_bench.transient("5n") + "\n.end\n"
    text = loop_bench.ngspice({"folder": tmp_path}, "run", deck)
    assert "Total analysis time" in text
    assert decks[1] == deck.replace(".tran 3p 5n 0 3p uic", ".tran 2p 5n 0 2p uic")
    assert (tmp_path / "run_short_steps.sp").is_file()


def test_collapsed_run_without_a_tran_line_stops(tmp_path, monkeypatch):
    def fake_run(argv, cwd, stdout, stderr):
        stdout.write("doAnalyses: TRAN:  Timestep too small\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(loop_bench.subprocess, "run", fake_run)
    with pytest.raises(loop_bench.BenchError, match="no .tran line"):
        loop_bench.ngspice({"folder": tmp_path}, "run", "* deck\n.tran 1p 5n\n.end\n")


# ----------------------------------------------------------------------------
# Synthetic lock runs
# ----------------------------------------------------------------------------
# An event model of the loop, written as the waveforms that the bench saves.
# The DCO runs at ratio * 250 MHz plus preset_error codes at the preset code,
# the divider retimes every ratio-th DCO edge, the TDC floors the REFB to DIV
# delay into taps, and the logic latches the word while clk_fb is high and
# applies the PI update and shows the word's code on the next rising edge.

VDD       = 0.7
TREF      = 4e-9
TAP       = 6.9e-12
OFFSET    = -17e-12
SET_POINT = OFFSET + 32 * TAP
KDCO      = 3.6e6
GAINS     = (0.3, 0.3 / 32)
PRESET    = 64
EDGE      = 10e-12
RETIME    = 30e-12
BUFFER    = 20e-12


class Signal:
    """A logic level with 10 ps edges, as piecewise-linear points."""

    def __init__(self, level=0):
        self.level = level
        self.points = [(0.0, VDD * level)]

    def set(self, time, level):
        if level != self.level:
            self.points += [(time - EDGE / 2, VDD * self.level), (time + EDGE / 2, VDD * level)]
            self.level = level

    @staticmethod
    def bus(width, value):
        return [Signal((value >> k) & 1) for k in range(width)]


def set_bus(bus, time, value):
    for k, bit in enumerate(bus):
        bit.set(time, (value >> k) & 1)


def synthetic_loop(folder, ratio=20, cycles=31, start=125e-12, preset_error=0.3, dco_sign=1,
                   integrator_sign=1, proportional_sign=1, counts=None, startup_code=32, first_dco=20e-12, drop=()):
    target = ratio / TREF
    counts = counts or {}
    fine, integrator, sample, run, lock = PRESET, float(PRESET), None, 0, 0

    def frequency(code):
        return target + KDCO * (preset_error + dco_sign * (code - PRESET))

    # the first counted DIV edge, ratio DCO cycles after the start-up edge
    first_counted = first_dco + ratio / frequency(PRESET) + RETIME
    refb = first_counted - SET_POINT - start + TREF * np.arange(-1, cycles + 2)
    refb = refb[refb > 0.1e-9]
    stop = first_counted + cycles * TREF

    dco, div, div_index, changes, words = [first_dco], [], [], [], []
    pending = []
    count_target, counted = 0, 0
    while dco[-1] < stop + TREF:
        edge = dco[-1]
        while pending and pending[0][0] <= edge:
            fine = pending.pop(0)[1]
        if counted == count_target:
            # DIV edge: update from the last word, then this edge's word
            time = edge + RETIME
            div.append(time)
            div_index.append(len(dco) - 1)
            if sample is not None:
                error = sample - 32
                integrator = min(127.0, max(0.0, integrator + integrator_sign * GAINS[1] * error))
                code = int(min(127, max(0, np.floor(integrator + proportional_sign * GAINS[0] * error + 0.5))))
                run = run + 1 if abs(error) < 4 else 0
                lock = int(lock or run >= 8)
                pending.append((time + 2 * BUFFER, code))
                changes.append((time + 2 * BUFFER, code, lock))
            before = refb[refb <= time]
            sample = (int(np.clip(np.floor((time - before[-1] - OFFSET) / TAP), 0, 64)) if before.size
                      else startup_code)
            words.append(sample)
            count_target = counts.get(len(div) - 2, ratio)
            counted = 0
        dco.append(edge + 1 / frequency(fine))
        counted += 1
    dco = np.array(dco)

    # waveforms
    signals = {name: Signal() for name in ("v(REF_IN)", "v(xtop.refb)", "v(xtop.div)", "v(xtop.outdiv)",
                                           "v(CLK_FB)", "v(lock)", "v(lol)")}
    lf, code_bus = Signal.bus(7, PRESET), Signal.bus(7, 32)
    for rise in refb:
        for name, shift in (("v(REF_IN)", -46e-12), ("v(xtop.refb)", 0.0)):
            signals[name].set(rise + shift, 1)
            signals[name].set(rise + shift + TREF / 2, 0)
    for k in range(len(dco) - 1):
        signals["v(xtop.outdiv)"].set(dco[k], 1)
        signals["v(xtop.outdiv)"].set((dco[k] + dco[k + 1]) / 2, 0)
    for k, (time, index, word) in enumerate(zip(div, div_index, words)):
        fall = dco[min(index + 8, len(dco) - 1)] + RETIME
        signals["v(xtop.div)"].set(time, 1)
        signals["v(xtop.div)"].set(fall, 0)
        signals["v(CLK_FB)"].set(time + BUFFER, 1)
        signals["v(CLK_FB)"].set(fall + BUFFER, 0)
        # the port is registered on the next rising edge, as the codes are
        if k + 1 < len(div):
            set_bus(code_bus, div[k + 1] + 2 * BUFFER, word)
    for time, code, lock_level in changes:
        set_bus(lf, time, code)
        signals["v(lock)"].set(time, lock_level)
    signals.update({f"v(LF{k})": bit for k, bit in enumerate(lf)})
    signals.update({f"v(code{k})": bit for k, bit in enumerate(code_bus)})

    names = [name for name in signals if name not in drop]
    grid = np.unique(np.concatenate([[point[0] for point in signals[name].points] for name in names] + [[stop]]))
    grid = grid[grid <= stop]
    columns = [grid] + [np.interp(grid, *zip(*signals[name].points)) for name in names]
    np.savetxt(folder / "loop.dat", np.column_stack(columns), fmt="%.12e",
               header=" ".join(["time"] + names), comments="")

    # what the analysis must find
    div = np.array(div)
    counted = (div > TREF / 4) & (div <= stop)

    def latest(values, edge):
        return next((value for time, value in reversed(values) if time <= edge), values[0][1])

    lock_steps = [(0.0, 0)] + [(time, level) for time, _, level in changes]
    fine_steps = [(0.0, PRESET)] + [(time, code) for time, code, _ in changes]
    return {"div": div[counted], "delays": div[counted] - refb[np.searchsorted(refb, div[counted]) - 1],
            "lock": np.array([latest(lock_steps, edge) for edge in div[counted]]),
            "fine": np.array([latest(fine_steps, edge + TREF / 2) for edge in div[counted]]),
            "words": np.array(words)[counted], "dco": dco, "target": target,
            "periods": int(np.sum(div[counted][1:] < dco[dco <= stop][-1]))}


def analysed(folder, ratio=20, **options):
    truth = synthetic_loop(folder, ratio=ratio, **options)
    lines = []
    result = loop_bench.analyse({"folder": folder, "vdd": VDD, "ratio": ratio}, TAP, SET_POINT, GAINS, lines.append)
    return result, truth, lines


def moves(codes):
    return int(np.count_nonzero(np.diff(codes)))


# ----------------------------------------------------------------------------
# Analysis of a lock run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [16, 20, 24])
@pytest.mark.parametrize("start", [125e-12, -125e-12])
def test_analysis_of_a_correct_loop(tmp_path, ratio, start):
    result, truth, lines = analysed(tmp_path, ratio=ratio, start=start)
    periods = truth["periods"]
    held = measure.held_cycles(truth["delays"], SET_POINT, 4 * TAP, truth["lock"])
    assert held >= 8
    assert result["held"] == held
    span = truth["dco"][(truth["dco"] >= truth["div"][-held]) & (truth["dco"] <= truth["div"][-1])]
    assert result["frequency"] == pytest.approx((len(span) - 1) / (span[-1] - span[0]), rel=1e-9)
    assert result["frequency"] == pytest.approx(truth["target"], rel=1e-3)
    assert result["start_error"] == pytest.approx(start, abs=1e-15)
    assert result["first_code"] == int(np.floor((SET_POINT + start - OFFSET) / TAP)) == truth["words"][0]
    assert result["checked"] == periods
    assert result["count_errors"] == 0
    assert result["sign_errors"] == 0
    # every move against the DCO period, and every move after the first
    # period whose word the logic showed against the PI update
    read = [int(row.split(",")[4]) for row in (tmp_path / "loop_cycles.csv").read_text().splitlines()[1:]]
    shown = min(periods, sum(code >= 0 for code in read))
    integrator_fired = GAINS[1] * abs(np.sum(truth["words"][1:shown - 1] - 32)) >= 1
    assert result["sign_checks"] == moves(truth["fine"][:periods]) + moves(truth["fine"][1:shown]) + integrator_fired
    assert moves(truth["fine"][:periods]) >= 5


def test_analysis_table_follows_the_cycles(tmp_path):
    result, truth, _ = analysed(tmp_path)
    rows = (tmp_path / "loop_cycles.csv").read_text().splitlines()
    assert rows[0] == "time_ns,delay_ps,fine_code,lock,code,count"
    first = rows[1].split(",")
    assert float(first[0]) == pytest.approx(truth["div"][0] * 1e9, abs=1e-4)
    assert float(first[1]) == pytest.approx(125.0, abs=0.01)
    assert [int(row.split(",")[2]) for row in rows[1:]] == list(truth["fine"])
    # the run can end before the logic shows the last two words
    read = [int(row.split(",")[4]) for row in rows[1:]]
    shown = read.index(-1) if -1 in read else len(read)
    assert shown >= len(read) - 2
    assert read[:shown] == list(truth["words"][:shown]) and set(read[shown:]) <= {-1}


def test_word_read_before_the_first_edge_is_not_the_first_code(tmp_path):
    # an empty TDC word read on the start-up DIV edge kicks the code down
    result, truth, _ = analysed(tmp_path, startup_code=0)
    assert truth["fine"][0] < PRESET
    assert result["first_code"] == truth["words"][0] == 50
    assert result["sign_errors"] == 0


def test_start_up_div_edge_after_a_ref_edge_is_not_counted(tmp_path):
    result, truth, _ = analysed(tmp_path, first_dco=0.5e-9)
    assert 0.5e-9 < truth["div"][0] - TREF
    assert result["start_error"] == pytest.approx(125e-12, abs=1e-15)
    assert result["first_code"] == 50
    assert result["checked"] == truth["periods"]


def test_dco_of_the_wrong_sign_gives_sign_errors(tmp_path):
    result, truth, lines = analysed(tmp_path, dco_sign=-1, cycles=12)
    fine_moves = moves(truth["fine"][:result["checked"]])
    assert fine_moves >= 5
    assert result["sign_errors"] == fine_moves
    assert sum("DCO period" in line for line in lines) == fine_moves


def test_integrator_of_the_wrong_sign_gives_sign_errors(tmp_path):
    result, _, lines = analysed(tmp_path, integrator_sign=-1)
    against = sum("where the PI update" in line for line in lines)
    assert against >= 1
    assert result["sign_errors"] == 1 + against
    assert any("integrator moved against" in line for line in lines)
    # the same run with the right sign
    right, _, _ = analysed(tmp_path)
    assert right["sign_errors"] == 0


def test_proportional_path_of_the_wrong_sign_gives_sign_errors(tmp_path):
    # The DCO is right and the integrator check does not fire in eight
    # cycles, so the PI update check alone sees it
    result, truth, lines = analysed(tmp_path, proportional_sign=-1, cycles=8)
    assert moves(truth["fine"][:result["checked"]]) >= 3
    assert not any("DCO period" in line for line in lines)
    assert any("integrator check not fired" in line for line in lines)
    against = sum("where the PI update" in line for line in lines)
    assert against > 0
    assert result["sign_errors"] == against


def test_cycle_of_21_counts_is_a_count_error(tmp_path):
    # the long period follows a rise of the fine code, so the sign check must
    # compare DCO periods rather than DIV periods
    result, truth, lines = analysed(tmp_path, counts={1: 21})
    assert truth["fine"][1] > truth["fine"][0]
    assert result["count_errors"] == 1
    assert result["sign_errors"] == 0
    assert "cycle 1: 21 DCO cycles where the ratio is 20" in lines


def test_missing_vector_fails(tmp_path):
    with pytest.raises(loop_bench.BenchError, match=r"lacks v\(clk_fb\)"):
        analysed(tmp_path, drop=("v(CLK_FB)",))
    with pytest.raises(loop_bench.BenchError, match=r"lacks v\(lf3\)"):
        analysed(tmp_path, drop=("v(LF3)",))


def test_clk_fb_that_stays_low_fails(tmp_path):
    synthetic_loop(tmp_path)
    path = tmp_path / "loop.dat"
    header, *rows = path.read_text().splitlines()
    table = np.loadtxt(rows)
    table[:, header.split().index("v(CLK_FB)")] = 0.0
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")
    with pytest.raises(loop_bench.BenchError, match="clk_fb does not fall once in every DIV period"):
        loop_bench.analyse({"folder": tmp_path, "vdd": VDD, "ratio": 20}, TAP, SET_POINT, GAINS, print)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        loop_bench.analyse({"folder": tmp_path, "vdd": VDD, "ratio": 20}, TAP, SET_POINT, GAINS, print)


def test_run_without_a_sign_check_fails(tmp_path, capsys):
    result, _, _ = analysed(tmp_path, start=1e-12, preset_error=0)
    assert result["sign_checks"] == 0
    with pytest.raises(loop_bench.BenchError, match="no sign check fired"):
        loop_bench.report(result, True)
    printed = capsys.readouterr().out
    assert "sign_checks = 0\n" in printed and "transistor_lock_cycles = " in printed


def test_report_prints_the_transistor_rows(tmp_path, capsys):
    result, _, _ = analysed(tmp_path, start=-125e-12)
    loop_bench.report(result, False)
    printed = capsys.readouterr().out
    assert f"cycles_checked = {result['checked']}\n" in printed
    assert f"sign_checks = {result['sign_checks']}\n" in printed
    # the lock rows come from the settling run, never from this one
    assert "transistor_lock_cycles" not in printed and "lock_cycles" not in printed
    assert "start_error_ps" not in printed and "freq_ghz" not in printed


# ----------------------------------------------------------------------------
# DCO code search
# ----------------------------------------------------------------------------
# The ngspice runs are replaced by a DCO whose band middles step 204 MHz from
# 3.75 GHz at coarse 16, with 3.64 MHz a fine code. A reading fails, as a
# failed measure does in ngspice, when its edges fall after the run's end.

def synthetic_dco(coarse, fine):
    return 3.75e9 + 204e6 * (coarse - 16) + 3.64e6 * (fine - 64)


def fake_readings(runs, dco=synthetic_dco):
    def ngspice(setup, name, deck, retry=True):
        coarse, fine = map(int, re.search(r"DCO at coarse (\d+) fine (\d+)", deck).groups())
        frequency = dco(coarse, fine)
        stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", deck)[1])
        times = {}
        for label, rise, delay in re.findall(r"(?m)^\.meas tran (\w+) when v\(\S+\)=\S+ rise=(\d+)(?: td=(\S+))?$", deck):
            # rising edges at (k + 1/2) periods, counted after the delay
            skipped = max(0, int(np.floor(float(delay or 0) * frequency - 0.5)) + 1)
            times[label] = (skipped + int(rise) - 0.5) / frequency
            if times[label] > stop:
                raise loop_bench.BenchError(f"ngspice run {name} failed (measure {label} out of interval)")
        span = int(re.search(r"param='(\d+)/\(last-first\)'", deck)[1])
        runs.append((name, stop))
        return f"first = {times['first']:e}\nlast = {times['last']:e}\nfreq = {span / (times['last'] - times['first']):.9e}\n"
    return ngspice


@pytest.mark.parametrize("ratio", [16, 20, 24])
def test_code_search_finds_the_nearest_codes(monkeypatch, ratio):
    runs = []
    monkeypatch.setattr(loop_bench, "ngspice", fake_readings(runs))
    target = ratio * 250e6
    setup = {"vdd": VDD, "ratio": ratio, "stand_ins": [], "header": "h", "cells": "c", "levels": [], "netlist": loop_bench.ROOT / "spice" / "dco.sp", "banks": []}
    coarse, fine, kdco, frequency = loop_bench.find_codes(setup, lambda text: None, target)
    assert coarse == min(range(32), key=lambda code: abs(synthetic_dco(code, 64) - target))
    assert fine == min(range(128), key=lambda code: abs(synthetic_dco(coarse, code) - target))
    assert kdco == pytest.approx(3.64e6, rel=1e-6)
    assert frequency == pytest.approx(synthetic_dco(coarse, fine), rel=1e-6)
    assert any(name.endswith("_settled") for name, _ in runs)


def curved_dco(coarse, fine):
    # the fine gain falls along the band, from 4.5 MHz a code at fine 0 to 3.5 at 127
    return synthetic_dco(coarse, 64) + 4.0e6 * (fine - 64) - 3.94e3 * (fine - 64) ** 2


def test_fine_gain_is_read_at_the_preset(monkeypatch):
    runs = []
    monkeypatch.setattr(loop_bench, "ngspice", fake_readings(runs, curved_dco))
    setup = {"vdd": VDD, "ratio": 20, "stand_ins": [], "header": "h", "cells": "c", "levels": [], "netlist": loop_bench.ROOT / "spice" / "dco.sp", "banks": [], "floors": {}}
    coarse, fine, secant, _ = loop_bench.find_codes(setup, lambda text: None, 5.0e9)
    runs.clear()
    kdco = loop_bench.fine_gain(setup, lambda text: None, coarse, fine, 5.0e9)
    # a central difference of a quadratic is its slope at the middle
    assert kdco == pytest.approx(4.0e6 - 2 * 3.94e3 * (fine - 64), rel=1e-6)
    assert abs(kdco - secant) > 0.01 * kdco
    assert [name for name, _ in runs] == [f"dco_c{coarse}_f{fine - 4}_settled", f"dco_c{coarse}_f{fine + 4}_settled"]


def test_fine_gain_keeps_inside_the_bank(monkeypatch):
    runs = []
    monkeypatch.setattr(loop_bench, "ngspice", fake_readings(runs))
    setup = {"vdd": VDD, "ratio": 20, "stand_ins": [], "header": "h", "cells": "c", "levels": [], "netlist": loop_bench.ROOT / "spice" / "dco.sp", "banks": [], "floors": {}}
    assert loop_bench.fine_gain(setup, lambda text: None, 22, 125, 5.0e9) == pytest.approx(3.64e6, rel=1e-6)
    assert [name for name, _ in runs] == ["dco_c22_f121_settled", "dco_c22_f127_settled"]


def period_dco(coarse, fine):
    # period linear in the coarse code, as identical cells give, bowed at the top
    period = 430e-12 - 9.0e-12 * coarse + 0.02e-12 * coarse ** 2
    return 1 / period + 3.64e6 * (fine - 64)


@pytest.mark.parametrize("target", [4.0e9, 5.0e9, 6.0e9])
def test_code_search_reads_few_bands(monkeypatch, target):
    runs = []
    monkeypatch.setattr(loop_bench, "ngspice", fake_readings(runs, period_dco))
    setup = {"vdd": VDD, "ratio": 20, "stand_ins": [], "header": "h", "cells": "c", "levels": [], "netlist": loop_bench.ROOT / "spice" / "dco.sp", "banks": []}
    coarse, fine, _, _ = loop_bench.find_codes(setup, lambda text: None, target)
    assert coarse == min(range(32), key=lambda code: abs(period_dco(code, 64) - target))
    bands = [name for name, _ in runs if name.endswith("_f64")]
    assert len(bands) <= 4
    # bands after the first two run shorter than the first two
    stops = dict(runs)
    assert all(stops[name] < stops["dco_c16_f64"] for name in bands[2:])


def test_code_search_reads_a_slow_guess_again_at_the_floor(monkeypatch):
    # a ring that never reaches the target: the secant from bands 16 and 24
    # names band 31, whose short run ends before its edges, so it is read
    # again at the bench's floor, and the target lies above every band
    def slow(coarse, fine):
        return 2.0e9 + 0.025e9 * coarse + 3.64e6 * (fine - 64)

    runs = []
    monkeypatch.setattr(loop_bench, "ngspice", fake_readings(runs, slow))
    setup = {"vdd": VDD, "ratio": 20, "stand_ins": [], "header": "h", "cells": "c", "levels": [], "netlist": loop_bench.ROOT / "spice" / "dco.sp", "banks": []}
    with pytest.raises(loop_bench.BenchError, match="outside band 31"):
        loop_bench.find_codes(setup, lambda text: None, 5.0e9)
    # the fake ngspice records only runs that measured; the short one failed
    stops = [stop for name, stop in runs if name == "dco_c31_f64"]
    assert stops == [pytest.approx((loop_bench.QUICK_EDGES[1] + 1) / (loop_bench.QUICK_FLOOR * 5.0e9))]


def test_settled_reading_at_4_ghz_fits_its_run():
    # the old window, edges 15 to 24 of a 5 ns run, needs 5.9 ns at 4.0 GHz
    stop, measures = loop_bench.dco_reading(4.0e9, settled=True)
    last = loop_bench.SETTLE + (loop_bench.SETTLED_SPAN + 1) / 4.0e9
    assert last < stop < 7e-9
    assert f"td={loop_bench.SETTLE:.6e}" in measures[0]


def test_quick_reading_fits_a_ring_at_the_floor():
    for target in (4.0e9, 6.0e9):
        stop, _ = loop_bench.dco_reading(target, settled=False)
        assert (loop_bench.QUICK_EDGES[1] - 0.5) / (loop_bench.QUICK_FLOOR * target) < stop


# ----------------------------------------------------------------------------
# Settings, ports and bench output
# ----------------------------------------------------------------------------

def test_loop_settings_defaults_and_overrides(monkeypatch):
    monkeypatch.delenv("CEDRIN_LOOP_RATIO", raising=False)
    monkeypatch.delenv("CEDRIN_LOOP_START_PS", raising=False)
    assert loop_bench.loop_settings() == {"ratio": 20, "start_error": pytest.approx(125e-12)}
    monkeypatch.setenv("CEDRIN_LOOP_RATIO", "24")
    monkeypatch.setenv("CEDRIN_LOOP_START_PS", "-140")
    assert loop_bench.loop_settings() == {"ratio": 24, "start_error": pytest.approx(-140e-12)}


@pytest.mark.parametrize("name, value, message", [
    ("CEDRIN_LOOP_RATIO", "25", "outside 16 to 24"),
    ("CEDRIN_LOOP_RATIO", "15", "outside 16 to 24"),
    ("CEDRIN_LOOP_RATIO", "20.5", "not a whole number"),
    ("CEDRIN_LOOP_START_PS", "250", "outside -200 to 200"),
    ("CEDRIN_LOOP_START_PS", "-201", "outside -200 to 200"),
    ("CEDRIN_LOOP_START_PS", "nan", "outside"),
    ("CEDRIN_LOOP_START_PS", "125ps", "not a number"),
])
def test_loop_settings_refusals(monkeypatch, name, value, message):
    monkeypatch.setenv(name, value)
    with pytest.raises(loop_bench.BenchError, match=message):
        loop_bench.loop_settings()


def test_llate_follows_lcal_on_the_analog_top():
    ports = loop_bench.top_instance()[0].split()
    assert ports[ports.index("LCAL") + 1] == "LLATE"
    assert len(ports) == 1 + 24 + 64 + 1
    assert "VLLATE LLATE 0 0" in loop_bench.static_codes(22, 71, VDD, 20)


def test_cosim_outputs_hold_tdc_late_most_significant_first():
    lines = loop_bench.cosim_lines({"vdd": VDD, "cosim": "logic.so"})
    logic = next(line for line in lines if line.startswith("Alogic"))
    bridge = next(line for line in lines if line.startswith("Aout"))
    outputs = logic.split("] [")[1].rstrip("] logic").split()
    analog = bridge.split("] [")[1].rstrip("] logic_out").split()
    assert len(outputs) == len(analog) == 28
    assert (outputs[0], analog[0]) == ("dlate", "LLATE")
    assert analog[1:8] == [f"code{k}" for k in reversed(range(7))]
    assert analog[-5:] == [f"LC{k}" for k in reversed(range(5))]


@pytest.mark.parametrize("ratio", [16, 20, 24])
def test_gain_registers_give_the_wanted_gain(ratio):
    scale = round(256 * 20 / ratio) / 256
    kp_register, ki_register, (kp, ki) = loop_bench.gain_registers(0.3, ratio)
    assert kp == pytest.approx(kp_register * scale / 256)
    assert abs(kp - 0.3) <= scale / 512
    assert ki == pytest.approx(kp / 32, rel=0.02)


def test_time_points_refuses_a_log_without_them():
    assert loop_bench.time_points("Transient timepoints = 43302\n") == 43302
    with pytest.raises(loop_bench.BenchError, match="time points"):
        loop_bench.time_points("Total analysis time (seconds) = 1\n")


def test_ngspice_cpu_is_summed(tmp_path, monkeypatch):
    usage = iter([(1.0, 0.5), (3.0, 0.75), (3.0, 0.75), (4.5, 1.0)])

    def getrusage(who):
        user, system = next(usage)
        return type("Usage", (), {"ru_utime": user, "ru_stime": system})()

    def fake_run(argv, cwd, stdout, stderr):
        stdout.write("Total analysis time (seconds) = 1\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(loop_bench.resource, "getrusage", getrusage)
    monkeypatch.setattr(loop_bench.subprocess, "run", fake_run)
    setup = {"folder": tmp_path, "cpu": 0.0}
    for name in ("one", "two"):
        loop_bench.ngspice(setup, name, "* deck\n.end\n")
    assert setup["cpu"] == pytest.approx(2.25 + 1.75)


def signoff_environment(monkeypatch, tmp_path, corner):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", corner), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("CEDRIN_BEHAVIOURAL", raising=False)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_loop_bench_runs_the_corner_flow(monkeypatch, tmp_path, capsys, corner):
    signoff_environment(monkeypatch, tmp_path, corner)
    from cedrin import loop_corners

    seen = {}

    def corner_bench(setup, log):
        seen.update(setup)
        log("corner flow")
        return 0

    monkeypatch.setattr(loop_corners, "corner_bench", corner_bench)
    assert loop_bench.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert seen["corner"] == corner and seen["ratio"] == loop_bench.RATIO
    assert printed == ["# corner flow", "bench_cpu_seconds = 0"]
    assert (tmp_path / "loop_progress.log").read_text() == "corner flow\n"


def test_failed_bench_still_prints_its_cpu(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, "tt")
    monkeypatch.setenv("CEDRIN_LOOP_RATIO", "30")
    with pytest.raises(SystemExit) as stopped:
        loop_bench.run(loop_bench.main, "loop")
    assert stopped.value.code == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1] == "bench_cpu_seconds = 0"
    assert captured.err.strip() == "loop bench stopped: CEDRIN_LOOP_RATIO=30 lies outside 16 to 24"


@pytest.mark.parametrize("frequency", [6.0e9, 6.0299e9, 5.9701e9])
def test_power_bench_frequency_inside_half_a_percent(frequency):
    power_bench.check_frequency(frequency)


@pytest.mark.parametrize("frequency", [6.031e9, 5.969e9, 3.0e9, 12.0e9])
def test_power_bench_frequency_outside_half_a_percent_fails(frequency):
    with pytest.raises(loop_bench.BenchError, match="more than 0.5% from 6.0 GHz"):
        power_bench.check_frequency(frequency)


def test_power_deck_counts_periods_inside_its_window():
    setup = {"vdd": VDD, "header": "h", "cells": "c", "levels": [], "stand_ins": [], "netlist": loop_bench.ROOT / "spice" / "dco.sp", "banks": []}
    deck = power_bench.power_deck(setup, 25, 78)
    assert f"rise={1 + power_bench.PERIODS} td=2.500000e-09" in deck
    # the counted periods end inside the supply window even 10% slow
    assert power_bench.PERIODS / (0.9 * 6.0e9) < power_bench.WINDOW


def test_process_picks_the_runs(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert loop_bench.process({"corner": "tt_w2"}) == "tt"
    assert loop_bench.process({"corner": "ss"}) == "ss"
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert loop_bench.process({"corner": "crossing"}) == "ff"
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.process({"corner": "tt"})


def test_bank_cells_start_where_they_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((loop_bench.ROOT / "spice" / "dco.sp").read_text())
    cells = loop_bench.bank_cells(netlist.read_text())
    assert len(cells) == 3 * 31
    assert {cell["node"] for cell in cells} == {"n1", "n2", "n3"}
    assert sum(cell["port"] == "C4" for cell in cells) == 3 * 16
    setup = {"stand_ins": [], "netlist": netlist, "vdd": 0.7}
    lines = loop_bench.start(setup, "xtop.", (1, 2))
    levels = {net: float(value) for net, value in re.findall(r"\.ic v\(xtop\.xdco\.(\w+)\)=(-?[0-9.]+)", "\n".join(lines))}
    for node in ("n1", "n2", "n3"):
        levels.pop(node, None)
    # coarse bit 0 is one cell a node; the open one on n2 starts with its node high
    assert sorted(net for net, value in levels.items() if value != 0) == ["cb2_0"]
    assert levels["cb2_0"] == pytest.approx(0.7)
    assert len(levels) == 3 * 31
    assert not any("xdco.cb2" in line for line in loop_bench.start(setup, "xtop."))


def test_bank_cells_refuse_a_garbled_dco():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.bank_cells(".subckt other A\n.ends\n")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.bank_cells(".subckt dco VDD VSS\nCx n2 in1 {big*cscale}\nNx in1 F0 VSS VSS nmos_lvt\n.ends\n")


def test_start_sets_code_and_ratio_lines_at_their_driven_levels(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((loop_bench.ROOT / "spice" / "dco.sp").read_text())
    setup = {"stand_ins": [], "netlist": netlist, "vdd": 0.7}
    text = "\n".join(loop_bench.start(setup, "xtop.", (1, 2), 20))
    # a code bit that is set drives its line low through the inverting driver
    assert "v(xtop.C0)=0 " in text and "v(xtop.C1)=0.7 " in text
    assert "v(xtop.F0)=0.7 " in text and "v(xtop.F1)=0 " in text
    # ratio 20 sets P2 alone
    assert "v(xtop.P2)=0.7" in text and "v(xtop.PN2)=0 " in text and "v(xtop.P0)=0 " in text
    assert "xtop.P0" not in "\n".join(loop_bench.start(setup, "xtop.", (1, 2)))
