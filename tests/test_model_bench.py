# ============================================================================
# test_model_bench.py  Model bench figures, cold starts, ramps and coarse hits
# ============================================================================

import sys

import numpy as np
import pytest

from cedrin import loopgain, model_bench
from cedrin.model_bench import ModelError
from test_model_fit import sample_fit


# ----------------------------------------------------------------------------
# Bandwidth and peaking on the analytic sampled loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("alpha, ratio, latency, megahertz", [
    (0.2, 1 / 20, 0, 11.2),
    (0.2, 1 / 20, 1, 15.1),
    (0.2, 1 / 20, 2, 19.6),
    (0.125, 1 / 32, 1, 7.8),
])
def test_bandwidth_of_the_sampled_loop(alpha, ratio, latency, megahertz):
    errors = model_bench.sampled_loop_errors(alpha, ratio, latency, 2000, step=130e-12)
    bandwidth, _ = model_bench.bandwidth_peaking(errors, 130e-12)
    assert bandwidth / 1e6 == pytest.approx(megahertz, abs=0.06)


def test_peaking_of_the_planned_loop():
    errors = model_bench.sampled_loop_errors(0.125, 1 / 32, 1, 2000)
    _, peaking = model_bench.bandwidth_peaking(errors, 1.0)
    assert peaking == pytest.approx(1.4, abs=0.05)
    assert peaking == pytest.approx(loopgain.peaking(0.125, 1 / 32, 1), abs=1e-3)


def test_a_falling_step_gives_the_same_loop():
    rising = model_bench.sampled_loop_errors(0.125, 1 / 32, 1, 400, step=100e-12)
    falling = model_bench.sampled_loop_errors(0.125, 1 / 32, 1, 400, step=-100e-12)
    assert model_bench.bandwidth_peaking(falling, 100e-12) == pytest.approx(
        model_bench.bandwidth_peaking(rising, 100e-12), rel=1e-9)


def test_a_loop_that_does_not_follow_has_no_bandwidth():
    # the output phase creeps to a third of the step
    errors = 1.0 - np.linspace(0, 1 / 3, 400)
    bandwidth, _ = model_bench.bandwidth_peaking(errors, 1.0)
    assert bandwidth == 0.0


@pytest.mark.parametrize("errors, message", [
    (np.full(400, 0.5), "0.50 of the step"),
    (np.ones(10), "at least 16"),
    (np.r_[1.0, np.nan, np.zeros(398)], "not a number"),
])
def test_a_bad_response_is_refused(errors, message):
    with pytest.raises(ModelError, match=message):
        model_bench.bandwidth_peaking(errors, 1.0)


# ----------------------------------------------------------------------------
# Sampled loop fitted to a response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("alpha, ki_over_kp", [(0.125, 1 / 32), (0.16, 1 / 48), (0.1, 1 / 20)])
def test_fitted_figures_give_back_the_loop_that_made_the_response(alpha, ki_over_kp):
    response = model_bench.sampled_loop_errors(alpha, ki_over_kp, 1, model_bench.GATE_CYCLES)
    fitted = model_bench.fitted_figures(response)
    assert fitted["alpha"] == pytest.approx(alpha, rel=1e-3)
    assert fitted["ki_over_kp"] == pytest.approx(ki_over_kp, rel=1e-2)
    assert fitted["misfit"] < 1e-3
    assert fitted["bandwidth_mhz"] == pytest.approx(loopgain.bandwidth(alpha, ki_over_kp, 1) / 1e6, rel=1e-2)
    assert fitted["peaking_db"] == pytest.approx(loopgain.peaking(alpha, ki_over_kp, 1), abs=0.02)


def test_fitted_figures_sit_beside_the_transform_of_the_same_response():
    response = model_bench.sampled_loop_errors(0.125, 1 / 32, 1, model_bench.GATE_CYCLES)
    bandwidth, peaking = model_bench.bandwidth_peaking(response, 1.0)
    fitted = model_bench.fitted_figures(response)
    assert fitted["bandwidth_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.03)
    assert fitted["peaking_db"] == pytest.approx(peaking, abs=0.1)


def test_a_response_that_no_loop_fits_is_refused():
    with pytest.raises(ModelError, match="no sampled loop fits"):
        model_bench.fitted_figures(np.full(model_bench.GATE_CYCLES, np.nan))


def test_every_ratio_is_judged_and_started_cold_and_the_ramps_keep_three():
    assert model_bench.RATIOS == tuple(range(16, 25))
    assert model_bench.COLD_RATIOS == tuple(range(16, 25))
    assert model_bench.RAMP_RATIOS == (16, 20, 24)


# ----------------------------------------------------------------------------
# Worst of the ratios
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures, expected", [
    ({16: 5.0, 20: 14.5}, (16, 5.0)),
    ({16: 14.5, 20: 5.0}, (20, 5.0)),
    ({16: 4.5, 24: 15.0}, (16, 4.5)),
    ({16: 15.0, 24: 4.5}, (24, 4.5)),
    ({16: 9.0, 20: 17.0, 24: 3.0}, (20, 17.0)),
])
def test_worst_bandwidth_in_either_order(figures, expected):
    assert model_bench.worst(figures, 4.0, 16.0) == expected


@pytest.mark.parametrize("figures, expected", [
    ({16: 1.2, 20: 2.1}, (20, 2.1)),
    ({16: 2.1, 20: 1.2}, (16, 2.1)),
])
def test_worst_peaking_in_either_order(figures, expected):
    assert model_bench.worst(figures, high=3.0) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        model_bench.worst({}, 4.0, 16.0)


@pytest.mark.parametrize("figures, expected", [
    ({"cold_16_25c": 12.2, "cold_24_125c": 16.4}, ("cold_24_125c", 16.4)),
    ({"cold_16_25c": 16.4, "cold_24_125c": 12.2}, ("cold_16_25c", 16.4)),
    ({16: -0.5, 20: -0.1}, (20, -0.1)),
])
def test_largest_in_either_order(figures, expected):
    assert model_bench.largest(figures) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(ModelError, match="no figure"):
        model_bench.largest({})


# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------

def write_cycles(path, errors, step_at):
    lines = ["cycle,time_s,phase_error_s,tdc_code,fine,coarse,lock"]
    for cycle, error in enumerate(errors, 1):
        lines.append(f"{cycle},{cycle * 4e-9:.6e},{error:.6e},32,64,22,{int(cycle > 3)}")
    path.write_text("\n".join(lines) + "\n")


def test_step_errors_start_at_the_sample_that_carries_the_step(tmp_path):
    response = model_bench.sampled_loop_errors(0.125, 1 / 32, 1, 300, step=-120e-12)
    errors = np.r_[np.full(20, 2e-12), 2e-12 + response]
    write_cycles(tmp_path / "step.csv", errors, 20)
    cycles = model_bench.read_cycles(tmp_path / "step.csv")
    picked = model_bench.step_errors(cycles, 20, 120e-12)
    assert picked[0] == pytest.approx(-120e-12, rel=1e-6)
    assert picked.size == 300
    bandwidth, peaking = model_bench.bandwidth_peaking(picked, 120e-12)
    assert bandwidth / 1e6 == pytest.approx(7.8, abs=0.1)


def test_read_cycles_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "step.csv"
    path.write_text("cycle,time_s,phase_error_s,lock\n1,4e-9,1.0e-12,0\n2,8e-9,x,0\n")
    with pytest.raises(ModelError, match="not a number"):
        model_bench.read_cycles(path)
    path.write_text("cycle,time_s,lock\n1,4e-9,0\n")
    with pytest.raises(ModelError, match="lacks a column"):
        model_bench.read_cycles(path)
    with pytest.raises(ModelError, match="cannot read"):
        model_bench.read_cycles(tmp_path / "nowhere.csv")


def test_parse_figures():
    text = "lock_cycle = 1716\n- Verilator: $finish at 10us\nslips = 0\n"
    assert model_bench.parse_figures(text) == {"lock_cycle": 1716.0, "slips": 0.0}
    with pytest.raises(ModelError, match="not a number"):
        model_bench.parse_figures("lock_us = 3.2us\n")


# ----------------------------------------------------------------------------
# Presets from the fit
# ----------------------------------------------------------------------------

def test_preset_gains_follow_the_fine_step_and_tap():
    fit = sample_fit()
    kp, ki, kdco = model_bench.preset_gains(fit)
    coarse, _ = model_bench.presets(fit, 20)
    low, high = fit.bands[1][coarse]
    assert kdco == pytest.approx((high - low) / 127)
    expected = 0.125 * 250e6 * 5e9 * 6.92e-12 / kdco
    assert kp == ki == round(256 * expected)


def test_presets_land_nearest_the_target():
    fit = sample_fit()
    coarse, fine = model_bench.presets(fit, 20)
    assert abs(fit.frequency(coarse, fine) - 5.0e9) < (fit.bands[1][coarse][1] - fit.bands[1][coarse][0]) / 127


def test_steps_of_either_sign_average_to_the_same_response():
    rising = model_bench.sampled_loop_errors(0.125, 1 / 32, 1, 300, step=120e-12)
    # the model's error falls when the reference steps later, so its sign is free
    falling = -model_bench.sampled_loop_errors(0.125, 1 / 32, 1, 300, step=120e-12)
    assert model_bench.normalised(rising, 120e-12)[0] == pytest.approx(1.0)
    assert model_bench.normalised(falling, -120e-12) == pytest.approx(model_bench.normalised(rising, 120e-12))
    average = np.mean([model_bench.normalised(rising, 120e-12), model_bench.normalised(falling, 120e-12)], axis=0)
    assert model_bench.bandwidth_peaking(average, 1.0)[0] / 1e6 == pytest.approx(7.8, abs=0.06)


def test_fitted_loop_recovers_the_gains():
    response = model_bench.sampled_loop_errors(0.14, 1 / 28, 1, 200)
    alpha, ratio, misfit = model_bench.fitted_loop(response)
    assert alpha == pytest.approx(0.14, rel=1e-3)
    assert ratio == pytest.approx(1 / 28, rel=1e-3)
    assert misfit < 1e-4


# ----------------------------------------------------------------------------
# Model runs that fail
# ----------------------------------------------------------------------------

def fake_model(tmp_path, lines, code):
    printed = tmp_path / "printed.txt"
    printed.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "model"
    binary.write_text(f"#!/bin/sh\ncat {printed}\nexit {code}\n")
    binary.chmod(0o755)
    return {"folder": tmp_path, "fit_path": tmp_path / "none.fit"}, binary


OVERRUN = ["model assertion at 8.010 ns: DCO at 7.9003 GHz, above the divider's 7.00 GHz",
           "lock_cycle = -1", "cal_fail = 1", "cycles = 664", "assertion_failures = 62"]


def test_a_loop_that_overruns_the_divider_is_a_failed_loop_where_allowed(tmp_path):
    setup, binary = fake_model(tmp_path, OVERRUN, 1)
    figures = model_bench.run_model(setup, binary, "cold_16", [], loop_may_fail=True)
    assert figures["loop_failures"] == 62
    assert "above the divider" in figures["loop_failure"]
    assert "62 model assertions failed" in model_bench.failed_loop(figures, "cold_16")


def test_a_loop_that_overruns_the_divider_stops_the_bench_elsewhere(tmp_path):
    setup, binary = fake_model(tmp_path, OVERRUN, 1)
    with pytest.raises(ModelError, match="failed"):
        model_bench.run_model(setup, binary, "step_16_preset_0", [])


def test_a_run_cut_short_always_stops_the_bench(tmp_path):
    setup, binary = fake_model(tmp_path, ["lock_cycle = -1"], 1)
    with pytest.raises(ModelError, match="failed"):
        model_bench.run_model(setup, binary, "cold_16", [], loop_may_fail=True)


def test_slips_alone_are_figures(tmp_path):
    setup, binary = fake_model(tmp_path, ["slips = 2", "cycles = 900", "assertion_failures = 2"], 1)
    figures = model_bench.run_model(setup, binary, "ramp", [])
    assert figures["slips"] == 2 and model_bench.failed_loop(figures, "ramp") is None


def test_a_loop_that_fails_with_both_gains_reads_no_bandwidth(monkeypatch):
    calls = []

    def runs(setup, binary, ratio, gains, cold, log):
        calls.append(cold)
        if cold:
            return None
        raise model_bench.ResponseError("97 model assertions failed")

    monkeypatch.setattr(model_bench, "step_runs", runs)
    said = []
    assert model_bench.step_case({}, None, 16, (1, 1), said.append) == (0.0, None)
    assert calls == [True, False]
    assert "preset gains the model's loop gives no step response" in said[-1]


# ----------------------------------------------------------------------------
# Cold starts held in lock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner_c, expected", [
    (25.0, (25.0, -40.0, 125.0)),
    (125.0, (125.0, 25.0, -40.0)),
    (-40.0, (-40.0, 25.0, 125.0)),
])
def test_cold_temperatures_start_at_the_corner(corner_c, expected):
    assert model_bench.cold_temperatures(corner_c) == expected


def test_cold_temperatures_need_a_number():
    with pytest.raises(ModelError, match="not a number"):
        model_bench.cold_temperatures(float("nan"))


HELD = {"lock_us": 14.37, "held_us": 50.004, "lock_losses": 0, "lock_at_end": 1, "slips": 0, "coarse_steps": 1,
        "coarse_hit_steps": 1, "coarse_hit_taps": 1.25, "cycles": 16061, "assertion_failures": 0}


def test_a_held_cold_start_gives_its_lock_time():
    assert model_bench.cold_outcome(HELD, "cold_20_25c") == (14.37, [])


@pytest.mark.parametrize("changes, reason", [
    ({"lock_losses": 2, "first_loss_us": 19.75}, "lost lock 2 times after its first lock, the first at 19.75 us"),
    ({"lock_losses": 1}, "lost lock 1 time after its first lock"),
    ({"slips": 201}, "201 cycle slips after lock"),
    ({"cal_fail": 1, "cal_fail_us": 30.5}, "cal_fail at 30.50 us after its first lock"),
    ({"held_us": 20.0}, "lock held for 20.00 us, not 50 us"),
    ({"loop_failures": 3, "loop_failure": "DCO at 7.9 GHz"}, "model assertion 'DCO at 7.9 GHz'"),
])
def test_a_cold_start_that_does_not_hold_lock_fails(changes, reason):
    lock_us, reasons = model_bench.cold_outcome({**HELD, **changes}, "cold_18_125c")
    assert lock_us is None
    assert reasons == [reason]


@pytest.mark.parametrize("figures, reason", [
    ({"cal_fail": 1, "cal_fail_us": 16.2, "slips": 0}, "cal_fail at 16.20 us"),
    ({"watchdog_cycles": 25000, "slips": 0}, "watchdog, no lock in 100 us"),
])
def test_a_cold_start_without_lock_fails(figures, reason):
    assert model_bench.cold_outcome({**figures, "cycles": 25100, "assertion_failures": 0}, "cold_23_-40c") == \
        (None, [reason])


@pytest.mark.parametrize("missing", ["held_us", "lock_losses", "slips"])
def test_a_cold_start_missing_a_figure_stops_the_bench(missing):
    figures = {key: value for key, value in HELD.items() if key != missing}
    with pytest.raises(ModelError, match=f"cold_20_25c printed no {missing}"):
        model_bench.cold_outcome(figures, "cold_20_25c")


def test_a_cold_start_with_neither_lock_nor_cause_stops_the_bench():
    with pytest.raises(ModelError, match="printed no watchdog_cycles"):
        model_bench.cold_outcome({"slips": 0, "cycles": 900, "assertion_failures": 0}, "cold_16_25c")


# ----------------------------------------------------------------------------
# Ramps at three ratios
# ----------------------------------------------------------------------------

def test_ramp_figures_take_the_peak_over_the_ramp():
    figures = {"slips": 0, "peak_error_ui": 0.03, "ramp_peak_error_ui": 0.02, "lock_losses": 1}
    assert model_bench.ramp_figures(figures, "ramp_16") == {"slips": 0, "peak_error_ui": 0.02, "lock_losses": 1}


@pytest.mark.parametrize("missing", ["slips", "lock_losses", "ramp_peak_error_ui"])
def test_ramp_figures_missing_a_figure_stop_the_bench(missing):
    figures = {key: value for key, value in {"slips": 0, "ramp_peak_error_ui": 0.02, "lock_losses": 0}.items()
               if key != missing}
    with pytest.raises(ModelError, match="ramp_24 printed no"):
        model_bench.ramp_figures(figures, "ramp_24")


@pytest.mark.parametrize("peaks, ratio", [((0.011, 0.029, 0.014), 20), ((0.029, 0.011, 0.014), 16),
                                          ((0.011, 0.014, 0.029), 24)])
def test_ramp_totals_sum_the_counts_and_keep_the_worst_peak(peaks, ratio):
    rows = {n: {"slips": slips, "peak_error_ui": peak, "lock_losses": losses}
            for n, peak, slips, losses in zip((16, 20, 24), peaks, (0, 2, 1), (1, 0, 3))}
    assert model_bench.ramp_totals(rows) == {"slips": 3, "peak_error_ui": 0.029, "lock_losses": 4, "peak_ratio": ratio}


def test_ramp_totals_of_nothing_fail():
    with pytest.raises(ModelError, match="no ramp figures"):
        model_bench.ramp_totals({})


# ----------------------------------------------------------------------------
# Coarse-step phase hit
# ----------------------------------------------------------------------------

HIT = {"coarse_hit_steps": 2, "coarse_hit_taps": 12.774, "coarse_hit_us": 2097.46, "coarse_hit_temp_c": 28.69,
       "coarse_hit_from": 28, "coarse_hit_to": 29}


def test_coarse_hit_says_where():
    assert model_bench.coarse_hit(HIT, "ramp5_24") == {
        "taps": 12.774, "steps": 2, "where": "coarse 28 to 29 at 2097.46 us and 28.7 C"}


def test_a_run_without_coarse_steps_hits_nothing():
    assert model_bench.coarse_hit({"coarse_hit_steps": 0, "coarse_hit_taps": 0.0}, "cold_23_-40c") == {
        "taps": 0.0, "steps": 0, "where": None}


@pytest.mark.parametrize("changes, message", [
    ({"coarse_hit_taps": None}, "printed no coarse_hit_taps"),
    ({"coarse_hit_steps": None}, "printed no coarse_hit_steps"),
    ({"coarse_hit_from": None}, "printed no coarse_hit_from"),
    ({"coarse_hit_taps": float("nan")}, "coarse hit of nan"),
    ({"coarse_hit_taps": -1.0}, "coarse hit of -1.0"),
])
def test_a_missing_or_garbled_coarse_hit_stops_the_bench(changes, message):
    figures = {key: value for key, value in {**HIT, **changes}.items() if value is not None}
    with pytest.raises(ModelError, match=message):
        model_bench.coarse_hit(figures, "ramp_16")


# ----------------------------------------------------------------------------
# Ramps and cold starts through a stand-in model
# ----------------------------------------------------------------------------

STAND_IN = """#!{python}
import sys
given = dict(argument[1:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
ratio, temp = int(given["ratio"]), float(given.get("temp_c", -40))
lines = ["slips = 0", "cycles = 20000", "assertion_failures = 0", "coarse_hit_steps = 1",
         f"coarse_hit_taps = {{ratio / 4 + temp / 100:.3f}}", "coarse_hit_us = 14.5", f"coarse_hit_temp_c = {{temp}}",
         "coarse_hit_from = 10", "coarse_hit_to = 11"]
if given["case"] == "ramp":
    lines += ["lock_cycle = 3300", f"ramp_peak_error_ui = {{0.01 * (30 - ratio) / float(given['ramp_ms']):.5f}}",
              f"lock_losses = {{int(ratio == 24)}}", "coarse_steps = 4"]
elif (ratio, temp) == {failing}:
    lines += ["cal_fail = 1", "cal_fail_us = 16.2"]
else:
    lines += [f"lock_us = {{10 + ratio / 10 + temp / 100:.3f}}", "held_us = 50.004", "lock_losses = 0"]
print("\\n".join(lines))
"""


def stand_in(tmp_path, failing=None):
    binary = tmp_path / "model"
    binary.write_text(STAND_IN.format(python=sys.executable, failing=failing))
    binary.chmod(0o755)
    setup = {"folder": tmp_path, "fit_path": tmp_path / "none.fit", "fit": sample_fit(), "temp": -40.0}
    return setup, binary


def printed(text):
    return model_bench.parse_figures(text)


def test_ramps_and_cold_starts_print_the_worst_of_every_run(tmp_path, capsys):
    setup, binary = stand_in(tmp_path)
    said = []
    model_bench.ramps_and_cold_starts(setup, binary, said.append)
    figures = printed(capsys.readouterr().out)
    assert figures["cold_lock_us"] == pytest.approx(10 + 2.4 + 1.25)
    assert figures["cold_failed_runs"] == 0
    assert figures["ramp_peak_error_ui"] == pytest.approx(0.014)
    assert figures["ramp5_peak_error_ui"] == pytest.approx(0.028)
    assert figures["ramp_lock_losses"] == figures["ramp5_lock_losses"] == 1
    assert figures["ramp_slips"] == 0
    assert figures["coarse_hit_taps"] == pytest.approx(6 + 1.25)
    assert len([line for line in said if " C: lock " in line]) == 27
    assert any("worst in cold_24_125c" in line for line in said)


def test_a_cold_start_that_fails_reads_the_watchdog(tmp_path, capsys):
    setup, binary = stand_in(tmp_path, failing=(17, 25.0))
    said = []
    model_bench.ramps_and_cold_starts(setup, binary, said.append)
    figures = printed(capsys.readouterr().out)
    assert figures["cold_lock_us"] == 100.0
    assert figures["cold_failed_runs"] == 1
    assert any(line.startswith("ratio 17 at 25 C: failed (cal_fail at 16.20 us)") for line in said)

