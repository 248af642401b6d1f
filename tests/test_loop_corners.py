# ============================================================================
# test_loop_corners.py  Settling criterion, spur, agreement and stand-ins
# ============================================================================

import shutil
import subprocess

import numpy as np
import pytest

from cedrin import loop_bench, loop_corners, measure, model_fit

TAP = 6.92e-12
VDD = 0.7


# ----------------------------------------------------------------------------
# Settling criterion
# ----------------------------------------------------------------------------

def test_settled_sequence_settles_where_its_window_first_fits():
    # 20 cycles at 50 ps, then 1 ps: the first window wholly at 1 ps ends at 36
    errors = np.r_[np.full(20, 50e-12), np.full(40, 1e-12)]
    end, mean, slope = loop_corners.settled_at(errors, TAP)
    assert end == 36
    assert mean == pytest.approx(1e-12) and slope == pytest.approx(0, abs=1e-18)


def test_damped_response_settles_after_its_undershoot():
    cycles = np.arange(200)
    errors = 125e-12 * np.exp(-cycles / 16) * (1 - cycles / 16)
    end, mean, slope = loop_corners.settled_at(errors, TAP)
    # the undershoot (about -17 ps near cycle 32) must have passed
    assert 60 < end < 130
    assert abs(mean) <= loop_corners.SETTLE_MEAN * TAP
    assert abs(slope) <= loop_corners.SETTLE_SLOPE * TAP


def test_drifting_error_never_settles():
    # 0.3 ps a cycle through zero: the mean passes, the slope does not
    errors = 0.3e-12 * (np.arange(200) - 100)
    assert loop_corners.settled_at(errors, TAP) is None


@pytest.mark.parametrize("sign", [1, -1])
def test_error_held_off_the_set_point_never_settles(sign):
    assert loop_corners.settled_at(np.full(100, sign * 0.6 * TAP), TAP) is None


def test_oscillation_never_settles():
    errors = 10e-12 * np.cos(np.pi * np.arange(200) / 4)
    assert loop_corners.settled_at(errors, TAP) is None


def test_run_shorter_than_the_window_never_settles():
    assert loop_corners.settled_at(np.zeros(loop_corners.SETTLE_WINDOW - 1), TAP) is None


@pytest.mark.parametrize("errors, tap", [([0.0] * 20 + [np.nan], TAP), ([0.0] * 20, 0.0), ([[0.0] * 20], TAP)])
def test_settling_refuses_garbled_input(errors, tap):
    with pytest.raises(ValueError):
        loop_corners.settled_at(errors, tap)


def test_window_slope_has_the_right_sign_and_scale():
    mean, slope = loop_corners.window_trend(2e-12 - 0.5e-12 * np.arange(16))
    assert slope == pytest.approx(-0.5e-12)
    assert mean == pytest.approx(2e-12 - 0.5e-12 * 7.5)


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def modulated_edges(amplitude, f0=5.0e9, offset=250e6, cycles=8, phase=0.3):
    """Rising edges of a carrier whose time error is amplitude * sin at offset."""
    count = np.arange(int(round(cycles * f0 / offset)) + 1)
    edges = count / f0
    for _ in range(4):
        edges = count / f0 + amplitude * np.sin(2 * np.pi * offset * edges + phase)
    return edges + 4.25e-9


def sideband_dbc(amplitude, f0=5.0e9):
    return 20 * np.log10(2 * np.pi * f0 * amplitude / 2)


@pytest.mark.parametrize("amplitude", [0.2e-12, 0.5e-12, 1.5e-12])
def test_spur_of_a_known_modulation(amplitude):
    assert loop_corners.spur_dbc(modulated_edges(amplitude), 250e6) == pytest.approx(sideband_dbc(amplitude), abs=1.0)


def test_spur_doubles_with_the_amplitude():
    small = loop_corners.spur_dbc(modulated_edges(0.5e-12), 250e6)
    large = loop_corners.spur_dbc(modulated_edges(1.0e-12), 250e6)
    assert large - small == pytest.approx(6.02, abs=0.3)


def test_spur_ignores_a_frequency_offset_and_another_line():
    edges = modulated_edges(0.5e-12)
    # 0.2% fast, so the window is 7.98 periods, with a line at 125 MHz as well
    edges = edges[0] + (edges - edges[0]) / 1.002
    edges = edges + 2e-12 * np.sin(2 * np.pi * 125e6 * edges)
    assert loop_corners.spur_dbc(edges, 250e6) == pytest.approx(sideband_dbc(0.5e-12), abs=1.0)


def test_spur_of_an_unmodulated_carrier_is_far_down():
    assert loop_corners.spur_dbc(modulated_edges(0.0), 250e6) < -100


@pytest.mark.parametrize("edges", [np.arange(5) * 200e-12, np.arange(100) * 200e-12, np.arange(161)[::-1] * 200e-12])
def test_spur_refuses_a_bad_window(edges):
    with pytest.raises(ValueError):
        loop_corners.spur_dbc(edges, 250e6)


def whole_window_edges(periods, span=8 / 250e6):
    """Edges of a carrier whose periods hold the given shape, scaled so that
    the window is exactly span long."""
    periods = np.asarray(periods, dtype=float)
    return 4.25e-9 + np.r_[0.0, np.cumsum(periods * span / periods.sum())]


@pytest.mark.parametrize("creep", [1e-6, 5e-6, 2e-5])
def test_spur_of_a_linear_creep_of_the_period(creep):
    # Periods T (1 + g k) give a time error of g t^2 / 2T. Over a window of
    # whole offset periods, less its line, that leaves 4 q / w^2 at the
    # offset w for q t^2, so beta = g P^2 / pi, P carrier periods to one of the offset.
    edges = whole_window_edges(1 + creep * np.arange(160))
    expected = 20 * np.log10(creep * 20 ** 2 / np.pi / 2)
    assert loop_corners.spur_dbc(edges, 250e6) == pytest.approx(expected, abs=0.2)


def step_sideband_dbc(step, at, span, offset, period):
    """Sideband of a time error -step * (t - at) after time at, less its
    least-squares line, over a window of whole offset periods."""
    w, rest = 2 * np.pi * offset, span - at
    # integral of u exp(-j w u) over 0 to rest
    ramp = (np.exp(-1j * w * rest) * (1 + 1j * w * rest) - 1) / w ** 2
    line = -step * 12 / span ** 3 * (rest ** 3 / 3 + (at - span / 2) * rest ** 2 / 2)
    component = 2 / span * (-step * np.exp(-1j * w * at) * ramp - line * 1j * span / w)
    return 20 * np.log10(np.pi * abs(component) / period)


@pytest.mark.parametrize("fraction", [0.25, 0.7])
@pytest.mark.parametrize("step", [1.4e-3, 2e-4])
def test_spur_of_one_fine_code_move_in_the_window(fraction, step):
    # one fine-code move of 7 MHz at 5 GHz is 1.4e-3 of the frequency
    moved = int(fraction * 160)
    edges = whole_window_edges(np.where(np.arange(160) < moved, 1.0, 1.0 - step))
    span = edges[-1] - edges[0]
    expected = step_sideband_dbc(step, edges[moved] - edges[0], span, 250e6, span / 160)
    assert loop_corners.spur_dbc(edges, 250e6) == pytest.approx(expected, abs=0.5)


def test_spur_of_a_move_in_the_middle_of_the_window_is_far_down():
    # the error's ramp is then symmetric about the window's middle, so its line takes it all
    edges = whole_window_edges(np.where(np.arange(160) < 80, 1.0, 1.0 - 1.4e-3))
    assert loop_corners.spur_dbc(edges, 250e6) < -85


def test_spur_window_spans_the_div_edges():
    dco = 4.0e-9 + np.arange(400) * 200e-12
    div = dco[::20][1:]
    window = loop_corners.spur_window(dco, div, 0, 8)
    assert window.size == 161 and window[0] == div[0] and window[-1] == div[8]
    with pytest.raises(loop_corners.CornerError, match="needs 19"):
        loop_corners.spur_window(dco, div[:5], 10, 8)


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def test_agreement_of_two_known_sequences_in_both_orders():
    first = np.array([100.0, 60.0, 20.0, -5.0]) * 1e-12
    second = np.array([100.0, 48.0, 25.0, -3.0]) * 1e-12
    for step in (100e-12, -100e-12):
        assert loop_corners.agreement_pct(first, second, step) == pytest.approx(12.0)
        assert loop_corners.agreement_pct(second, first, step) == pytest.approx(12.0)


@pytest.mark.parametrize("first, second, step", [
    ([1.0, 2.0], [1.0], 1.0),
    ([], [], 1.0),
    ([1.0, np.nan], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
])
def test_agreement_refuses_a_missing_or_garbled_input(first, second, step):
    with pytest.raises(ValueError):
        loop_corners.agreement_pct(first, second, step)


def test_sequences_align_on_the_first_update():
    errors = np.array([125.0, 125.5, 110.0, 95.0])
    assert list(loop_corners.from_first_update(errors, [71, 71, 77, 76], 71)) == [125.5, 110.0, 95.0]
    with pytest.raises(loop_corners.CornerError, match="never moved"):
        loop_corners.from_first_update(errors, [71] * 4, 71)


def test_step_response_is_the_stepped_run_less_its_twin():
    # both runs drift by 1.3 ps a cycle; only the step is left
    drift = -1.3e-12 * np.arange(8)
    response = np.array([0.0, 0.0, 0.0, -59.0, -50.0, -40.0, -31.0, -23.0]) * 1e-12
    difference = loop_corners.step_difference(drift + response, drift, 3, 60e-12)
    assert difference * 1e12 == pytest.approx([-59.0, -50.0, -40.0, -31.0, -23.0], abs=1e-9)
    # a step of the other sign in the waveform is refused
    with pytest.raises(loop_corners.CornerError, match="moved by"):
        loop_corners.step_difference(drift - response, drift, 3, 60e-12)


def test_twins_that_differ_ahead_of_the_step_are_refused():
    twin = np.zeros(6)
    stepped = np.array([0.0, 0.5, 0.0, -60.0, -50.0, -40.0]) * 1e-12
    with pytest.raises(loop_corners.CornerError, match="did not start from the same state"):
        loop_corners.step_difference(stepped, twin, 3, 60e-12)
    with pytest.raises(loop_corners.CornerError, match="where the step is at 6"):
        loop_corners.step_difference(stepped, twin, 6, 60e-12)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(loop_corners.CornerError, match="cannot read"):
        loop_corners.read_table(tmp_path / "none.csv", ("delay_ps",))
    table = tmp_path / "cycles.csv"
    table.write_text("time_ns,fine_code\n1.0,71\n")
    with pytest.raises(loop_corners.CornerError, match="lacks a column"):
        loop_corners.read_table(table, ("delay_ps",))
    table.write_text("delay_ps\n1.0\nabc\n")
    with pytest.raises(loop_corners.CornerError, match="not a number"):
        loop_corners.read_table(table, ("delay_ps",))


# ----------------------------------------------------------------------------
# Fits from the bench's readings
# ----------------------------------------------------------------------------

def test_event_dco_runs_through_the_reading():
    low, high = loop_corners.event_dco(71, 5.0e9, 3.578e6)
    assert low + 71 * (high - low) / 127 == pytest.approx(5.0e9)
    assert (high - low) / 127 == pytest.approx(3.578e6)
    with pytest.raises(loop_corners.CornerError):
        loop_corners.event_dco(71, 5.0e9, -3.578e6)


@pytest.mark.parametrize("offset, start, stop", [(-14e-12, 1e-12, 15e-12), (5e-12, 6e-12, 1e-12)])
def test_tdc_delays_carry_the_offset_on_the_right_input(offset, start, stop):
    assert loop_corners.tdc_delays(offset) == pytest.approx((start, stop))


@pytest.mark.parametrize("first_rise", [0.25e-9, 1.9e-9, 2.5e-9, 3.99e-9])
def test_reference_phase_places_the_first_rise(first_rise):
    # d_osc at 50% duty rises at (0.5 - p) T for p <= 0.5 and (1.5 - p) T otherwise
    fraction = loop_corners.reference_phase(first_rise) / 360
    rise = (0.5 - fraction if fraction <= 0.5 else 1.5 - fraction) * loop_bench.TREF
    assert rise == pytest.approx(first_rise)


@pytest.mark.parametrize("corner, temp, coarse", [("tt", 25.0, 22), ("ss", 125.0, 29), ("ff", -40.0, 9),
                                                  ("ss", 125.0, 31), ("ff", -40.0, 0)])
def test_model_fit_holds_the_measured_band(tmp_path, corner, temp, coarse):
    setup = {"corner": corner, "temp_c": temp, "vdd": VDD}
    path = tmp_path / "fit.txt"
    loop_corners.write_model_fit(setup, (coarse, 71, 3.578e6, 5.0003e9), (TAP, -14.2e-12), path)
    fit = model_fit.read_fit(path)
    assert fit.frequency(coarse, 71) == pytest.approx(5.0003e9)
    assert fit.frequency(coarse, 72) - fit.frequency(coarse, 71) == pytest.approx(3.578e6)
    assert fit.tdc_tap_s == pytest.approx(TAP) and fit.tdc_offset_s == pytest.approx(-14.2e-12)
    assert fit.dco_temps[1] == temp
    # the model's plant asserts a DCO under 7.0 GHz in whatever band it runs
    assert max(high for _, high in fit.bands[1]) < 7.0e9


def test_corner_temperature_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=0.665\n")
    assert loop_corners.corner_temperature(header) == 125.0
    header.write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(loop_corners.CornerError, match="no .temp"):
        loop_corners.corner_temperature(header)


# ----------------------------------------------------------------------------
# Settling analysis on synthetic waveforms
# ----------------------------------------------------------------------------

def square(time_axis, rises, high):
    level = np.zeros_like(time_axis)
    for rise in rises:
        level[(time_axis >= rise) & (time_axis < rise + high)] = VDD
    return level


def settling_waves(errors, set_point=210e-12, coarse=22, moved_at=None, ratio=20):
    cycles = len(errors)
    refb = 1.5e-9 + np.arange(cycles) * loop_bench.TREF
    div = refb + set_point + np.asarray(errors)
    edges = np.sort(np.r_[refb, refb + 2e-9, div, div + 1.6e-9])
    time_axis = np.unique(np.r_[0.0, edges - 0.5e-12, edges + 0.5e-12, refb[-1] + 3.9e-9])
    vectors = {"v(refb)": square(time_axis, refb, 2e-9), "v(div)": square(time_axis, div, 1.6e-9),
               "v(lock)": np.where(time_axis > refb[20], VDD, 0.0), "v(lcal)": np.zeros_like(time_axis)}
    for k in range(7):
        vectors[f"v(lf{k})"] = np.full_like(time_axis, VDD * ((71 >> k) & 1))
    for k in range(5):
        bit = np.full_like(time_axis, VDD * ((coarse >> k) & 1))
        if moved_at is not None:
            bit[time_axis > div[moved_at]] = VDD * (((coarse + 1) >> k) & 1)
        vectors[f"v(lc{k})"] = bit
    return time_axis, vectors


def test_settling_analysis_of_a_settled_run(tmp_path):
    errors = np.r_[np.full(30, 110e-12), np.full(40, 1e-12)]
    setup = {"vdd": VDD, "ratio": 20, "folder": tmp_path}
    result = loop_corners.settling_analysis(setup, settling_waves(errors), 210e-12, TAP, 22, print)
    assert result["settled"] == 46 and result["cycles"] == 70
    assert result["start_error"] == pytest.approx(110e-12, abs=1e-13)
    # lock from cycle 20, within 4 taps from cycle 30, counted back from the last cycle
    assert result["held"] == 70 - 30
    assert result["frequency"] == pytest.approx(20 * loop_bench.FREF_HZ, rel=1e-6)
    assert result["fine"] == 71
    assert (tmp_path / "settle_cycles.csv").read_text().count("\n") == 71


def test_settling_analysis_refuses_a_loss_of_lock_after_settling(tmp_path):
    # settled after 46 cycles, then one cycle 5 taps late near the end
    errors = np.r_[np.full(30, 110e-12), np.full(40, 1e-12)]
    errors[64] = 5 * TAP
    setup = {"vdd": VDD, "ratio": 20, "folder": tmp_path}
    with pytest.raises(loop_corners.CornerError, match="left the lock window after settling: cycle 64 of 70"):
        loop_corners.settling_analysis(setup, settling_waves(errors), 210e-12, TAP, 22, print)
    # the table still holds every cycle
    assert (tmp_path / "settle_cycles.csv").read_text().count("\n") == 71


def test_settled_run_that_loses_its_lock_flag_holds_only_its_last_cycles(tmp_path):
    errors = np.r_[np.full(30, 110e-12), np.full(40, 1e-12)]
    time_axis, vectors = settling_waves(errors)
    refb = 1.5e-9 + np.arange(70) * loop_bench.TREF
    # lock falls over cycle 60 alone
    vectors["v(lock)"][(time_axis > refb[60]) & (time_axis < refb[61])] = 0.0
    setup = {"vdd": VDD, "ratio": 20, "folder": tmp_path}
    result = loop_corners.settling_analysis(setup, (time_axis, vectors), 210e-12, TAP, 22, print)
    assert result["held"] == 70 - 61


def test_settling_analysis_refuses_a_run_that_never_settles(tmp_path):
    errors = 0.3e-12 * (np.arange(80) - 40)
    setup = {"vdd": VDD, "ratio": 20, "folder": tmp_path}
    with pytest.raises(loop_corners.CornerError, match="did not settle in 80 cycles"):
        loop_corners.settling_analysis(setup, settling_waves(errors), 210e-12, TAP, 22, print)


def test_settling_analysis_refuses_a_coarse_step(tmp_path):
    errors = np.full(60, 1e-12)
    setup = {"vdd": VDD, "ratio": 20, "folder": tmp_path}
    with pytest.raises(loop_corners.CornerError, match="coarse code left 22"):
        loop_corners.settling_analysis(setup, settling_waves(errors, moved_at=30), 210e-12, TAP, 22, print)


# ----------------------------------------------------------------------------
# Event-driven stand-ins in ngspice
# ----------------------------------------------------------------------------

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_deck(folder, lines):
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def event_tdc_deck(start_delay, stop_delay, step):
    """The event-driven TDC with START at 1 ns and STOP 150 ps later, its
    word bridged to analog nodes Q0..Q63 and written to q.dat."""
    word = " ".join(f"dq{k}" for k in range(64))
    analog = " ".join(f"Q{k}" for k in range(64))
    return ["* event TDC", f".include {loop_bench.ROOT / 'model' / 'spice' / 'tdc_event.sp'}",
            "Vstart START 0 pulse(0 0.7 1n 1p 1p 2n 4n)", "Vstop STOP 0 pulse(0 0.7 1.15n 1p 1p 1n 4n)",
            "Ain [START STOP] [dstart dstop] bridge_in",
            ".model bridge_in adc_bridge (in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)",
            f"Xtdc dstart dstop {word} tdc_event tap={TAP:.4e} start_delay={start_delay:.4e} stop_delay={stop_delay:.4e}",
            f"Aout [{word}] [{analog}] bridge_out",
            ".model bridge_out dac_bridge (out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15 t_rise=1p t_fall=1p)",
            f".tran {step} 1.5n 0 {step} uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata q.dat " + " ".join(f"v(Q{k})" for k in range(64)), ".endc", ".end"]


@needs_ngspice
@pytest.mark.parametrize("offset", [-14e-12, 8e-12])
def test_event_tdc_codes_follow_the_fitted_offset(tmp_path, offset):
    # STOP 150 ps after START: the code is floor((150 ps - offset) / tap)
    start_delay, stop_delay = loop_corners.tdc_delays(offset)
    run_deck(tmp_path, event_tdc_deck(start_delay, stop_delay, "10p"))
    time_axis, vectors = measure.read_wrdata(tmp_path / "q.dat")
    vectors = {name.lower(): values for name, values in vectors.items()}
    code = loop_bench.tdc_codes(time_axis, vectors, [1.4e-9], VDD)[0]
    assert code == int(np.floor((150e-12 - offset) / TAP))


@needs_ngspice
def test_event_tdc_word_follows_the_clk_fb_buffer(tmp_path):
    # The logic's sample latch opens on clk_fb's rising edge, so the word must
    # change after DIV's clock buffer has passed that edge on
    run_deck(tmp_path, event_tdc_deck(1e-12, 1e-12, "1p"))
    time_axis, vectors = measure.read_wrdata(tmp_path / "q.dat")
    after = time_axis > 1.1e-9
    changes = []
    for values in vectors.values():
        high = values[after] > 0.35
        moved = np.nonzero(high != high[0])[0]
        if moved.size:
            changes.append(time_axis[after][moved[0]])
    assert changes, "no bit of the word changed after STOP"
    assert min(changes) - 1.15e-9 > loop_corners.CLOCK_DELAY


@needs_ngspice
def test_event_dco_and_divider_give_the_fitted_period(tmp_path):
    low, high = loop_corners.event_dco(71, 5.0e9, 3.578e6)
    setup = {"ratio": 20, "header": tmp_path / "header.spice"}
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    lines = ["* event DCO and divider", f".include {setup['header']}", "Vdd VDD 0 {vdd}",
             *loop_corners.event_blocks(setup, (low, high))[:2],
             f"Xdco VDD 0 LF0 LF1 LF2 LF3 LF4 LF5 LF6 ddco dco_event f0={low:.9e} f127={high:.9e}",
             "Xdivider ddco ddiv ddiv_late divider_event n=20",
             *[f"VLF{k} LF{k} 0 {0.7 * ((71 >> k) & 1):g}" for k in range(7)],
             "Arec [ddiv ddiv_late] [DIV LATE] record", loop_corners.record_model(VDD),
             ".tran 50p 20n 0 50p uic",
             ".meas tran first when v(DIV)=0.35 rise=1", ".meas tran last when v(DIV)=0.35 rise=4",
             ".meas tran late when v(LATE)=0.35 rise=1", ".end"]
    text = run_deck(tmp_path, lines)
    first, last, late = (loop_bench.measured(text, name) for name in ("first", "last", "late"))
    assert (last - first) / 3 == pytest.approx(20 / 5.0e9, rel=1e-6)
    assert late - first == pytest.approx(1 / 5.0e9, rel=1e-3)
    # no DIV edge ahead of the start-up window
    assert first > loop_bench.START_UP


# ----------------------------------------------------------------------------
# Locked runs
# ----------------------------------------------------------------------------

def reference_rises(line):
    values = np.array(line[line.index("(") + 1:line.rindex(")")].split(), dtype=float)
    times, levels = values[0::2], values[1::2]
    # a rise starts where the level leaves 0 for VDD
    return np.array([times[n] for n in range(len(times) - 1) if levels[n] == 0 and levels[n + 1] > 0])


@pytest.mark.parametrize("step", [60e-12, -60e-12])
def test_stepped_reference_moves_the_chosen_edges(step):
    line = loop_corners.stepped_reference(VDD, 1.3e-9, 9, step, 20)
    rises = reference_rises(line)
    expected = 1.3e-9 + np.arange(20) * loop_bench.TREF + np.where(np.arange(20) >= 9, step, 0.0)
    assert rises == pytest.approx(expected, abs=1e-15)


def test_locked_deck_carries_the_stepped_reference():
    setup = {"vdd": VDD, "header": "h", "cells": "c", "levels": [], "stand_ins": [], "cosim": "logic.so"}
    deck = loop_corners.locked_deck(setup, 1.3e-9, 9, 80e-9)
    lines = [line for line in deck.splitlines() if line.startswith("Vref ")]
    assert len(lines) == 1 and "pwl(" in lines[0]
    assert reference_rises(lines[0])[9] == pytest.approx(1.3e-9 + 9 * loop_bench.TREF + loop_corners.REF_STEP)


def test_spur_window_lies_inside_the_unstepped_run():
    # the locked runs end 0.6 of a period after DIV edge STEP_SAMPLE + STEP_CYCLES - 1
    last = loop_corners.STEP_SAMPLE + loop_corners.STEP_CYCLES - 1
    assert loop_corners.SPUR_FIRST >= 2
    assert loop_corners.SPUR_FIRST + loop_corners.SPUR_CYCLES <= last


def test_unstepped_deck_differs_only_in_its_step_and_file_names():
    setup = {"vdd": VDD, "header": "h", "cells": "c", "levels": [], "stand_ins": [], "cosim": "logic.so"}
    stepped = loop_corners.locked_deck(setup, 1.3e-9, 1, 46e-9).splitlines()
    unstepped = loop_corners.locked_deck(setup, 1.3e-9, 1, 46e-9, step=0.0, stem="loop_unstepped").splitlines()
    differing = [(a, b) for a, b in zip(stepped, unstepped) if a != b]
    assert len(stepped) == len(unstepped) and len(differing) == 2
    (ref, ref_twin), (data, data_twin) = differing
    assert ref.startswith("Vref ") and reference_rises(ref_twin) == pytest.approx(
        1.3e-9 + np.arange(len(reference_rises(ref_twin))) * loop_bench.TREF, abs=1e-15)
    assert data.startswith("wrdata loop.dat ") and data_twin.startswith("wrdata loop_unstepped.dat ")


def fake_model(monkeypatch, tmp_path, drift=-1.3e-12, step_cycle=30, unstepped_cycle=30):
    """Model cases whose tables drift by drift a cycle; the stepped case's
    error falls by 60 ps on the first sample after its step and decays."""
    cycles = np.arange(20, 50)
    calls = []

    def run_model(setup, binary, name, arguments):
        calls.append((name, arguments))
        stepped = "+step_ps=60.000" in arguments
        at = step_cycle if stepped else unstepped_cycle
        response = np.where(cycles > at, -60e-12 * 0.8 ** np.maximum(cycles - at - 1, 0), 0.0) if stepped else 0.0
        (tmp_path / f"model_{name}.log").write_text(f"step_cycle = {at}\n")
        return {"cycle": cycles.astype(float), "phase_error_s": drift * cycles + response,
                "fine": np.full(cycles.size, 71.0), "lock": np.ones(cycles.size)}

    monkeypatch.setattr(loop_corners, "run_model", run_model)
    return {"ratio": 20, "folder": tmp_path}, calls


def test_model_step_is_the_stepped_case_less_its_twin(monkeypatch, tmp_path):
    setup, calls = fake_model(monkeypatch, tmp_path)
    response = loop_corners.model_step(setup, tmp_path / "cedrin_model", (22, 71), 71, (53, 53))
    assert response[:3] * 1e12 == pytest.approx([-60.0, -48.0, -38.4])
    # the twins share every argument but the step
    (_, stepped), (_, unstepped) = calls
    assert [word for word in stepped if "step_ps" not in word] == [word for word in unstepped if "step_ps" not in word]
    assert "+step_ps=0" in unstepped


def test_model_twins_that_step_at_different_cycles_are_refused(monkeypatch, tmp_path):
    setup, _ = fake_model(monkeypatch, tmp_path, unstepped_cycle=31)
    with pytest.raises(loop_corners.CornerError, match="step at cycles 30 and 31"):
        loop_corners.model_step(setup, tmp_path / "cedrin_model", (22, 71), 71, (53, 53))


# ----------------------------------------------------------------------------
# Corner flow with its runs replaced
# ----------------------------------------------------------------------------

def fake_flow(monkeypatch, tmp_path, corner):
    """The bench's corner flow with every run replaced by a known result."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    steps = np.array([0.0, -60.0, -60.0, -50.0, -41.0, -33.0, -26.0, -20.0, -15.0, -11.0, -8.0, -6.0]) * 1e-12
    start = np.array([125.0, 125.0, 110.0, 95.0] + [80.0 - 3 * n for n in range(40)]) * 1e-12
    whole = {"held": 11, "start_error": 125e-12, "checked": 30, "count_errors": 0, "sign_checks": 7,
             "sign_errors": 0, "first_code": 50, "cpu": 1900.0, "errors": start, "fine": np.r_[71, [77] * 43]}
    locked = {**whole, "errors": steps, "unstepped": np.zeros_like(steps), "step_sample": 1,
              "run_cpu": (950.0, 950.0)}
    if corner == "ss":
        locked["spur"] = -60.0
    settle = {"settled": 84, "held": 156, "cycles": 240, "start_error": 120.2e-12, "frequency": 4.9998e9, "fine": 71,
              "mean": -2.8e-12, "slope": 0.1e-12, "cpu": 1.1}
    monkeypatch.setattr(loop_bench, "prepare", lambda setup, log: 1214)
    monkeypatch.setattr(loop_bench, "find_codes", lambda setup, log, target: (22, 71, 3.7e6, 5.0e9))
    monkeypatch.setattr(loop_bench, "fine_gain", lambda setup, log, coarse, fine, target: 3.578e6)
    monkeypatch.setattr(loop_bench, "tdc_fit", lambda setup, log: (TAP, -14.2e-12))
    monkeypatch.setattr(loop_bench, "build_cosim", lambda setup, presets: tmp_path / "logic.so")
    monkeypatch.setattr(loop_corners, "settling_run", lambda setup, codes, tdc, log: settle)
    monkeypatch.setattr(loop_corners, "build_model", lambda setup: tmp_path / "cedrin_model")
    monkeypatch.setattr(loop_corners, "whole_run", lambda setup, codes, tdc, gains, log: whole)
    monkeypatch.setattr(loop_corners, "locked_run", lambda *arguments: locked)
    # the model differs from the transistors by 6 ps at its worst cycle
    monkeypatch.setattr(loop_corners, "model_start", lambda *arguments: start - 6e-12 * (np.arange(44) == 5))
    monkeypatch.setattr(loop_corners, "model_step", lambda *arguments: steps[1:] + 6e-12 * (np.arange(11) == 4))
    return {"corner": corner, "header": header, "folder": tmp_path, "ratio": 20, "start_error": 125e-12,
            "vdd": VDD, "cpu": 0.0}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_corner_flow_prints_every_row_once_with_its_run(monkeypatch, tmp_path, capsys, corner):
    setup = fake_flow(monkeypatch, tmp_path, corner)
    assert loop_corners.corner_bench(setup, lambda text: None) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))
    names = [line.split(" = ")[0] for line in lines if " = " in line and not line.startswith("#")]
    assert len(names) == len(set(names))
    assert figures["lock_cycles"] == "156" and figures["start_error_ps"] == "120.20"
    assert figures["kdco_mhz"] == "3.5780" and figures["settle_run_cycles"] == "240"
    assert figures["freq_ghz"] == "4.99980" and figures["cycles_checked"] == "30"
    assert ("transistor_lock_cycles" in figures) == (corner == "tt")
    assert ("ref_spur_dbc" in figures) == (corner == "ss")
    # 6 ps of the 125 ps start error at tt, of the 60 ps step elsewhere
    assert float(figures["step_error_pct"]) == pytest.approx(4.8 if corner == "tt" else 10.0, abs=0.01)
    runs = [line for line in lines if line.startswith("# lock_cycles")]
    assert len(runs) == 1 and f"settling run at {corner}" in runs[0]


def test_corner_flow_fails_when_the_model_is_short(monkeypatch, tmp_path):
    setup = fake_flow(monkeypatch, tmp_path, "ff")
    monkeypatch.setattr(loop_corners, "model_step", lambda *arguments: np.zeros(5))
    with pytest.raises(loop_corners.CornerError, match="where 10 are needed"):
        loop_corners.corner_bench(setup, lambda text: None)


def test_a_run_that_counted_another_dco_edge_first_is_placed_again():
    placed, said = [], []

    def run(first_div):
        placed.append(first_div)
        if len(placed) == 1:
            raise loop_corners.Misplaced(4.2592e-9)
        return {"placed": first_div}

    assert loop_corners.placed_run("locked run", 4.4540e-9, run, said.append) == {"placed": 4.2592e-9}
    assert placed == [4.4540e-9, 4.2592e-9]
    assert "-194.8 ps" in said[0]


def test_a_run_placed_twice_wrong_stops_the_bench():
    def run(first_div):
        raise loop_corners.Misplaced(first_div - 2e-10)

    with pytest.raises(loop_corners.CornerError, match="not where REF was placed"):
        loop_corners.placed_run("locked run", 4.4540e-9, run, lambda text: None)


def test_corner_flow_builds_the_logic_in_tracking_from_its_presets(monkeypatch, tmp_path):
    setup = fake_flow(monkeypatch, tmp_path, "tt")
    built = []
    monkeypatch.setattr(loop_bench, "build_cosim", lambda setup, presets: built.append(presets) or tmp_path / "logic.so")
    assert loop_corners.corner_bench(setup, lambda text: None) == 0
    assert built and built[0]["RESET_STATE"] == 6
    assert (built[0]["RESET_COARSE"], built[0]["RESET_FINE"], built[0]["RESET_RATIO"]) == (22, 71, 20)
