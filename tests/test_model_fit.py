import math

import numpy as np
import pytest

from tools import model_fit
from tools.model_fit import SimulationError


def exponential_turn_on(t_on_us=1.3, tau_us=0.5, end_us=30.0, start_us=2.0):
    time = np.arange(0.0, end_us, 0.002) * 1e-6
    since = np.maximum(time * 1e6 - start_us - t_on_us, 0.0)
    return time, 1 - np.exp(-since / tau_us), start_us * 1e-6


# SIMULATOR OUTPUT

def test_figures_are_read_from_name_value_lines():
    text = "Note: run\nt_wake_us = 4.84\nerr_pct = -2.47e+00\nNo. of Data Rows : 3277\n"
    assert model_fit.parse_figures(text) == {"t_wake_us": 4.84, "err_pct": -2.47}


@pytest.mark.parametrize("line", ["t_wake_us = 4.8.4", "t_wake_us = nan", "err_pct = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(SimulationError):
        model_fit.parse_figures(line)


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="t_wake_us"):
        model_fit.require({"err_pct": 1.0}, "err_pct", "t_wake_us")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError):
        model_fit.read_waveform(tmp_path / "wake.dat")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wake.dat"
    rows = "\n".join(f"{k}e-9 {k}" for k in range(20))
    path.write_text("time v(out)\n" + rows + "\n2e-8 oops\n")
    with pytest.raises(SimulationError):
        model_fit.read_waveform(path)


def test_waveform_with_time_going_back_fails(tmp_path):
    path = tmp_path / "wake.dat"
    rows = [f"{k}e-9 {k}" for k in range(20)]
    rows[10] = "1e-9 10"
    path.write_text("time v(out)\n" + "\n".join(rows) + "\n")
    with pytest.raises(SimulationError):
        model_fit.read_waveform(path)


def test_waveform_columns(tmp_path):
    path = tmp_path / "turn_on.dat"
    rows = "\n".join(f"{k}e-9 {2 * k} {-k}" for k in range(20))
    path.write_text("time i(vexc) v(sense)\n" + rows + "\n")
    time, current, sense = model_fit.read_waveform(path, 2)
    assert current[5] == 10 and sense[5] == -5 and time[5] == pytest.approx(5e-9)


# SETTLING

def test_settling_times_of_an_exponential():
    time, share, start = exponential_turn_on()
    times = model_fit.settling_times(time, share, start, 1.0, (0.1, 0.01, 0.001)) * 1e6
    expected = [1.3 + 0.5 * math.log(1 / level) for level in (0.1, 0.01, 0.001)]
    assert times == pytest.approx(expected, abs=0.005)


def test_settling_counts_an_overshoot():
    time = np.arange(0.0, 10e-6, 1e-9)
    signal = 1 + 0.01 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * time / 2e-6)
    times = model_fit.settling_times(time, signal, 0.0, 1.0, (0.002,)) * 1e6
    # the last excursion beyond 0.2 % is a positive or negative peak after about 1.6 us
    assert 1.0 < times[0] < 2.5


def test_unsettled_signal_fails():
    time = np.arange(0.0, 10e-6, 1e-8)
    signal = 1 - np.exp(-time / 5e-6)
    with pytest.raises(SimulationError):
        model_fit.settling_times(time, signal, 0.0, 1.0, (0.001,))


def test_rising_edge_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert model_fit.rising_edge(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5)


def test_falling_signal_has_no_rising_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(SimulationError):
        model_fit.rising_edge(time, np.array([1.8, 1.8, 0.0, 0.0]), 0.9)


# TURN-ON FIT

def test_turn_on_fit_recovers_delay_and_time_constant():
    time, share, start = exponential_turn_on(t_on_us=1.3, tau_us=0.5)
    fitted = model_fit.fit_turn_on([(time, 10e-6 * share, start)])
    assert fitted["t_on"] == pytest.approx(1.3, abs=0.05)
    assert fitted["tau_on"] == pytest.approx(0.5, rel=0.05)


def test_turn_on_fit_tells_a_doubled_time_constant():
    time, share, start = exponential_turn_on(t_on_us=1.3, tau_us=1.0)
    fitted = model_fit.fit_turn_on([(time, 10e-6 * share, start)])
    assert fitted["tau_on"] == pytest.approx(1.0, rel=0.05)


def test_turn_on_of_the_model_equations_is_recovered_in_the_high_range():
    time_us = np.arange(0.0, 50.0, 0.002)
    share = model_fit.turn_on(time_us, 1.5, 0.6, 1e3, high=True, t_ready=4.0, tau_range=1.2)
    start = 2e-6
    time = time_us * 1e-6 + start
    time = np.concatenate([[0.0, 1e-6], time])
    share = np.concatenate([[0.0, 0.0], share])
    fitted = model_fit.fit_turn_on([(time, 100e-6 * share, start)], high=True, t_ready=4.0)
    assert fitted["tau_range"] == pytest.approx(1.2, rel=0.05)


def test_turn_on_without_current_fails():
    time, share, start = exponential_turn_on()
    with pytest.raises(SimulationError):
        model_fit.fit_turn_on([(time, -10e-6 * share, start)])


# COUPLING FIT

def ramp_run(k_comp, v_comp, c_sense, exc_slope=0.0, tau=0.5, i_settled=10e-6):
    time_us = np.arange(20.0, 40.0, 0.002)
    sense = np.clip((time_us - 32.0) / 1.5, 0.0, 1.0) * 0.6
    drive = model_fit.softplus(sense - v_comp, model_fit.COMP_WIDTH)
    share = k_comp * model_fit.coupling_response(time_us, drive, tau_on=tau)
    slope = np.gradient(sense, time_us * 1e-6)
    current = i_settled * (1 + share + exc_slope * sense) - c_sense * slope
    return time_us * 1e-6, current, sense, 32e-6


def test_coupling_fit_recovers_gain_and_capacitance():
    run = ramp_run(k_comp=8.0, v_comp=0.9, c_sense=0.5e-12, exc_slope=-0.0013)
    fitted = model_fit.fit_coupling([run], -0.0013, 0.9)
    assert fitted["k_comp"] == pytest.approx(8.0, rel=0.02)
    assert fitted["c_sense"] == pytest.approx(0.5e-12, rel=0.02)


def test_coupling_fit_keeps_the_sign_of_the_coupling():
    run = ramp_run(k_comp=-8.0, v_comp=0.9, c_sense=0.5e-12)
    assert model_fit.fit_coupling([run], 0.0, 0.9)["k_comp"] == pytest.approx(-8.0, rel=0.02)


def test_coupling_fit_picks_the_width_that_fits():
    run = ramp_run(k_comp=8.0, v_comp=0.9, c_sense=0.5e-12)
    fitted = model_fit.fit_coupling([run], 0.0, 0.9, widths=(0.05, 0.1, 0.2))
    assert fitted["v_comp_width"] == pytest.approx(0.1)
    fitted = model_fit.fit_coupling([run], 0.0, 0.9, widths=(0.2, 0.1, 0.05))
    assert fitted["v_comp_width"] == pytest.approx(0.1)


def test_coupling_fit_without_a_ramp_fails():
    time, current, sense, t_ramp = ramp_run(8.0, 0.9, 0.5e-12)
    with pytest.raises(SimulationError):
        model_fit.fit_coupling([(time, current, np.zeros_like(sense), t_ramp)], 0.0, 0.9)


# BUFFER

def test_bandwidth_of_a_high_gain_loop_is_its_crossing():
    assert model_fit.closed_loop_bandwidth(0.5e6, 80.0) == pytest.approx(0.5e6, rel=1e-3)


def test_bandwidth_of_a_low_gain_loop():
    # a loop gain of 3 gives a closed-loop pole at sqrt(2) times the crossing
    assert model_fit.closed_loop_bandwidth(0.1e6, 20 * math.log10(3)) == pytest.approx(
        0.1e6 * math.sqrt(2), rel=1e-6)


def test_loop_without_crossing_fails():
    with pytest.raises(SimulationError):
        model_fit.closed_loop_bandwidth(0.1e6, -3.0)


# AGREEMENT

def test_difference_is_absolute_and_relative_to_the_transistors():
    assert model_fit.difference_pct(4.6, 4.0) == pytest.approx(15.0)
    assert model_fit.difference_pct(3.4, 4.0) == pytest.approx(15.0)
    assert model_fit.difference_pct(8.0, 4.0) == pytest.approx(100.0)
    assert model_fit.difference_pct(4.0, 8.0) == pytest.approx(50.0)


def test_difference_without_a_transistor_figure_fails():
    with pytest.raises(SimulationError):
        model_fit.difference_pct(4.0, 0.0)
    with pytest.raises(SimulationError):
        model_fit.difference_pct(float("nan"), 4.0)


def test_worst_is_the_largest_in_either_order():
    assert model_fit.worst({"5k": 3.0, "60k": 9.0}) == ("60k", 9.0)
    assert model_fit.worst({"60k": 9.0, "5k": 3.0}) == ("60k", 9.0)
    assert model_fit.worst({"5k": 9.0, "60k": 3.0}) == ("5k", 9.0)


def test_worst_of_nothing_fails():
    with pytest.raises(SimulationError):
        model_fit.worst({})


@pytest.mark.parametrize("text,value", [("500", 500.0), ("5k", 5e3), ("60k", 60e3),
                                        ("1.5meg", 1.5e6)])
def test_resistances(text, value):
    assert model_fit.ohms(text) == value


def test_garbled_resistance_fails():
    with pytest.raises(SimulationError):
        model_fit.ohms("5 kOhm")


# SWEEP

def test_sweep_error_against_the_ideal_level():
    from tools import model_sweep
    assert model_sweep.error_pct(303.0, 0, 30e3) == pytest.approx(1.0)
    assert model_sweep.error_pct(297.0, 1, 3e3) == pytest.approx(-1.0)
    assert model_sweep.error_pct(300.0, 1, 30e3) == pytest.approx(-90.0)


def test_sweep_without_fitted_runs_fails(tmp_path):
    from tools import model_sweep
    with pytest.raises(SimulationError):
        model_sweep.fitted_runs(tmp_path)
    folder = tmp_path / "tt_high_range_0"
    folder.mkdir()
    (folder / "parameters.json").write_text('{"high_range": 0, "parameters": {}}')
    with pytest.raises(SimulationError):
        model_sweep.fitted_runs(tmp_path)


# BUFFER OFFSET DURING THE WAKE

def test_offset_deviation_is_taken_from_the_final_offset():
    time = np.linspace(0.0, 10e-6, 1001)
    sense = np.full_like(time, 0.05)
    out = sense + 1.5e-3 - 4e-3 * np.exp(-time / 1e-6)
    deviation = model_fit.offset_deviation(time, sense, out)
    assert deviation[0] == pytest.approx(-4e-3 + 4e-3 * math.exp(-9.5), abs=1e-6)
    assert deviation[-1] == pytest.approx(0.0, abs=1e-6)


def test_lead_undoes_a_one_pole_lag():
    time_us = np.arange(0.0, 10.0, 0.01)
    tau_us = 0.3
    target = np.where(time_us < 4.0, -4e-3, 0.0)
    out = np.zeros_like(time_us)
    for k in range(1, time_us.size):
        out[k] = out[k - 1] + 0.01 / tau_us * (target[k - 1] - out[k - 1])
    lead = model_fit.loop_lead(time_us, out, 1e6 / (2 * math.pi * tau_us))
    assert np.max(np.abs(lead - target)[(time_us > 1.5) & (np.abs(time_us - 4.0) > 0.1)]) < 0.2e-3
    doubled = model_fit.loop_lead(time_us, out, 1e6 / (2 * math.pi * 2 * tau_us))
    assert np.max(np.abs(doubled - target)[time_us > 4.1]) > 1e-3


def test_lead_without_bandwidth_fails():
    with pytest.raises(SimulationError):
        model_fit.loop_lead(np.arange(10.0), np.zeros(10), 0.0)


def test_follow_start_is_where_the_last_curve_enters_the_band():
    early = np.array([9e-3, 6e-3, 1e-3, 0, 0, 0, 0, 0])
    late = np.array([-9e-3, -8e-3, -7e-3, -6e-3, 2e-3, 0, 0, 0])
    assert model_fit.follow_start([early, late]) == 4
    assert model_fit.follow_start([late, early]) == 4


def test_follow_start_fails_when_out_never_follows():
    with pytest.raises(SimulationError):
        model_fit.follow_start([np.array([0, 0, 1e-3, 6e-3])])


def test_knots_reproduce_a_piecewise_linear_offset():
    time_us = np.arange(0.0, 20.0, 0.01)
    low = np.interp(time_us, [0, 2, 4.5, 5, 20], [-2e-3, -2e-3, -4e-3, 0, 0])
    high = np.interp(time_us, [0, 3, 4.5, 5.5, 20], [1e-3, 1e-3, 3e-3, 0, 0])
    knots, (table_low, table_high), error = model_fit.offset_knots(time_us, [low, high], count=8)
    assert len(knots) == 8 and np.all(np.diff(knots) > 0)
    assert error < 1e-5
    middle = np.arange(0.0, 20.0, 0.137)
    assert np.allclose(model_fit.interpolate_knots(middle, knots, table_low),
                       np.interp(middle, time_us, low), atol=1e-5)
    assert np.allclose(model_fit.interpolate_knots(middle, knots, table_high),
                       np.interp(middle, time_us, high), atol=1e-5)


def test_knots_of_a_flat_offset_are_still_counted():
    time_us = np.arange(0.0, 5.0, 0.01)
    knots, (values,), error = model_fit.offset_knots(time_us, [np.zeros_like(time_us)], count=6)
    assert len(knots) == 6 and np.all(np.diff(knots) > 0)
    assert error == 0 and not np.any(values)


def test_knots_on_mismatched_curves_fail():
    with pytest.raises(SimulationError):
        model_fit.offset_knots(np.arange(10.0), [np.zeros(9)], count=4)


# LOOP SPEED DURING THE WAKE

def stepped_wake(tau_us, t_en=2e-6, end=13e-6, ring=()):
    """SENSE stepping by 10 mV every 0.5 us from 0.5 us after EN, and a one-pole OUT whose
    time constant is tau_us(time since EN in us). Windows listed in ring get a 10 MHz ring."""
    time = np.arange(0.0, end, 1e-9)
    since_us = (time - t_en) * 1e6
    count = np.floor(since_us / 0.5).astype(int)
    sense = 0.6 + 0.01 * ((count >= 1) & (count % 2 == 1))
    out = np.empty_like(sense)
    out[0] = sense[0]
    for i in range(1, time.size):
        decay = math.exp(-1e-9 / (tau_us(since_us[i]) * 1e-6))
        out[i] = sense[i] + (out[i - 1] - sense[i]) * decay
    for window in ring:
        inside = (count == window + 1)
        out[inside] += 5e-3 * np.sin(2 * math.pi * 10e6 * time[inside])
    return time, sense, out, t_en


def test_loop_speed_reads_a_fast_start():
    time, sense, out, t_en = stepped_wake(lambda since: 0.1 if since < 3.0 else 0.4)
    speed, settled = model_fit.loop_speed(time, sense, out, t_en)
    assert settled == pytest.approx(1 / (2 * math.pi * 0.4e-6), rel=0.05)
    # knots 0.75 to 2.75 us read the 0.1 us pole, four times the settled speed
    assert speed[:5] == pytest.approx(4.0, rel=0.1)
    assert speed[-4:] == pytest.approx(1.0, rel=0.05)


def test_loop_speed_reads_a_slow_start():
    time, sense, out, t_en = stepped_wake(lambda since: 0.4 if since < 3.0 else 0.1)
    speed, _ = model_fit.loop_speed(time, sense, out, t_en)
    assert speed[:5] == pytest.approx(model_fit.SPEED_LIMITS[0], rel=0.01)
    assert speed[-4:] == pytest.approx(1.0, rel=0.05)


def test_ringing_windows_take_the_first_good_value():
    time, sense, out, t_en = stepped_wake(lambda since: 0.1 if since < 4.0 else 0.4, ring=(0, 1, 2))
    speed, _ = model_fit.loop_speed(time, sense, out, t_en)
    assert speed[:4] == pytest.approx(speed[3], rel=1e-9)
    assert speed[3] == pytest.approx(4.0, rel=0.1)


def test_steps_at_the_wrong_times_fail():
    time, sense, out, t_en = stepped_wake(lambda since: 0.4)
    with pytest.raises(SimulationError, match="steps"):
        model_fit.loop_speed(time, sense, out, t_en + 0.1e-6)


def test_unsettled_end_fails():
    time, sense, out, t_en = stepped_wake(lambda since: 0.4, ring=(16, 17, 18, 19))
    with pytest.raises(SimulationError, match="settle"):
        model_fit.loop_speed(time, sense, out, t_en)


def test_loop_lead_takes_a_bandwidth_for_each_sample():
    time_us = np.arange(0.0, 5.0, 0.001)
    deviation = 1e-3 * np.exp(-time_us)
    single = model_fit.loop_lead(time_us, deviation, 1e6)
    each = model_fit.loop_lead(time_us, deviation, np.full(time_us.size, 1e6))
    assert each == pytest.approx(single)
    with pytest.raises(SimulationError):
        model_fit.loop_lead(time_us, deviation, np.zeros(time_us.size))
