# ============================================================================
# test_loop_bench.py  Netlist and bus helpers of the loop bench
# ============================================================================

import numpy as np
import pytest

from cedrin import loop_bench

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
