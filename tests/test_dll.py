import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import dll  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9
TAP = PERIOD / 16
WINDOW = (100e-9, 110e-9)


def edges(delay, count=130, period=PERIOD):
    return [delay + k * period for k in range(count)]


def trace(function, step=5e-12, stop=112e-9):
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    return time, [function(moment) for moment in time]


def phases(shifts=None, count=130, start=0.3e-9):
    """Rising edges of P1 .. P16, one tap apart; shifts maps (phase, cycle) to an extra delay."""
    shifts = shifts or {}
    return [[start + m * PERIOD + (k - 1) * TAP + shifts.get((k, m), 0.0) for m in range(count)]
            for k in range(1, 17)]


def every_cycle(phase, delay, count=130):
    return {(phase, m): delay for m in range(count)}


def waves(vctl, vbn=lambda moment: 0.8):
    time, control = trace(vctl)
    _, bias = trace(vbn)
    return {"time": time, "v(vctl)": control, "v(xdll.vbn)": bias}


# static phase error
def test_late_last_tap_is_positive():
    error = dll.static_error(edges(0.2e-9), edges(0.2e-9 + 3e-12), "test", WINDOW)
    assert error == pytest.approx(3e-12, abs=1e-15)


def test_early_last_tap_is_negative():
    error = dll.static_error(edges(0.2e-9), edges(0.2e-9 - 4e-12), "test", WINDOW)
    assert error == pytest.approx(-4e-12, abs=1e-15)


def test_moving_phase_error_fails():
    # 0.5 ps a cycle moves the second half of the window 2.5 ps from the first
    late = [0.2e-9 + k * (PERIOD + 0.5e-12) - 50e-12 for k in range(130)]
    with pytest.raises(measure.MeasureError):
        dll.static_error(edges(0.2e-9), late, "test", WINDOW)


def test_static_error_without_edges_fails():
    with pytest.raises(measure.MeasureError):
        dll.static_error(edges(0.2e-9, count=50), edges(0.21e-9, count=50), "test", WINDOW)


# converter delay
def test_converter_delay_known_answer():
    assert dll.converter_delay(edges(0.3e-9), edges(0.3e-9 + 105e-12), WINDOW) == pytest.approx(105e-12, abs=1e-15)


def test_converter_delay_does_not_take_an_earlier_edge():
    # an output 100 ps before the crossing is 900 ps after the one before it, outside the pairing
    with pytest.raises(measure.MeasureError):
        dll.converter_delay(edges(0.3e-9), edges(0.2e-9), WINDOW)


def test_missing_converter_edge_fails():
    output = [edge for edge in edges(0.4e-9) if abs(edge - 105.4e-9) > 1e-12]
    with pytest.raises(measure.MeasureError):
        dll.converter_delay(edges(0.3e-9), output, WINDOW)


# wrap interval
def test_wrap_interval_known_answer():
    assert dll.wrap_interval(edges(0.9375e-9), edges(1.0e-9 + 2e-12), WINDOW) == pytest.approx(64.5e-12, abs=1e-15)


def test_wrap_with_a_missing_first_phase_fails():
    first = [edge for edge in edges(1.0e-9) if abs(edge - 104.0e-9) > 1e-12]
    with pytest.raises(measure.MeasureError):
        dll.wrap_interval(edges(0.9375e-9), first, WINDOW)


# edge counts
def test_full_phases_pass():
    dll.check_edges([("P1", edges(0.1e-9)), ("P2", edges(0.16e-9))], WINDOW)


def test_phase_with_missing_edges_fails():
    gapped = [edge for edge in edges(0.1e-9) if not 103e-9 < edge < 106e-9]
    with pytest.raises(measure.MeasureError):
        dll.check_edges([("P1", edges(0.1e-9)), ("P2", gapped)], WINDOW)


def test_dead_phase_fails():
    with pytest.raises(measure.MeasureError):
        dll.check_edges([("P1", [])], WINDOW)


# settling
def test_still_control_passes():
    dll.check_settled(waves(lambda moment: 0.6), WINDOW)


def test_drifting_control_fails():
    # 0.5 mV a nanosecond is about 4 mV over the window
    with pytest.raises(measure.MeasureError):
        dll.check_settled(waves(lambda moment: 0.6 + 0.5e6 * moment), WINDOW)


def test_falling_control_fails():
    with pytest.raises(measure.MeasureError):
        dll.check_settled(waves(lambda moment: 0.6 - 0.5e6 * moment), WINDOW)


def test_drifting_bias_fails():
    with pytest.raises(measure.MeasureError):
        dll.check_settled(waves(lambda moment: 0.6, vbn=lambda moment: 0.8 + 0.5e6 * moment), WINDOW)


def test_missing_control_trace_fails():
    broken = waves(lambda moment: 0.6)
    del broken["v(vctl)"]
    with pytest.raises(measure.MeasureError):
        dll.check_settled(broken, WINDOW)


# averaging
def test_average_weights_time_not_samples():
    # dense samples on the low half must not pull the mean down
    time = [k * 1e-12 for k in range(501)] + [500e-12 + k * 100e-12 for k in range(1, 6)]
    value = [0.0] * 501 + [1.0] * 5
    assert dll.average(time, value, 0.0, 1e-9) == pytest.approx(0.45, abs=0.06)


def test_average_outside_the_run_fails():
    time, value = trace(lambda moment: 0.6, stop=50e-9)
    with pytest.raises(measure.MeasureError):
        dll.average(time, value, 100e-9, 110e-9)


# interval figure
def test_ideal_phases_give_no_error():
    worst, worst_mean, moved = dll.interval_figure(phases(), WINDOW)
    assert worst == pytest.approx(0.0, abs=1e-15)
    assert moved == pytest.approx(0.0, abs=1e-15)


def test_late_phase_in_every_cycle_known_answer():
    # P9 4 ps late makes P8 to P9 4 ps long and P9 to P10 4 ps short
    worst, worst_mean, _ = dll.interval_figure(phases(every_cycle(9, 4e-12)), WINDOW)
    assert worst == pytest.approx(4e-12, abs=1e-15)
    assert worst_mean == pytest.approx(4e-12, abs=1e-15)


def test_wrap_interval_counts():
    # P16 5 ps early leaves the wrap to the next P1 5 ps long
    worst, _, _ = dll.interval_figure(phases(every_cycle(16, -5e-12)), WINDOW)
    assert worst == pytest.approx(5e-12, abs=1e-15)


def test_single_cycle_is_the_figure():
    # one interval 12 ps long in one cycle of ten, not 1.2 ps on the mean
    worst, worst_mean, _ = dll.interval_figure(phases({(5, 104): 12e-12}), WINDOW)
    assert worst == pytest.approx(12e-12, abs=1e-15)
    assert worst_mean < 2e-12


@pytest.mark.parametrize("first, second", [(12e-12, -7e-12), (-7e-12, 12e-12)])
def test_worst_single_interval_in_either_order(first, second):
    shifts = {(5, 102): first, (11, 106): second}
    worst, _, _ = dll.interval_figure(phases(shifts), WINDOW)
    assert worst == pytest.approx(12e-12, abs=1e-15)


def test_missing_phase_edge_fails():
    edges = phases()
    edges[6] = [edge for edge in edges[6] if abs(edge - (105.3e-9 + 6 * TAP)) > 1e-12]
    with pytest.raises(measure.MeasureError):
        dll.interval_figure(edges, WINDOW)


def test_dead_phase_in_the_figure_fails():
    edges = phases()
    edges[11] = []
    with pytest.raises(measure.MeasureError):
        dll.interval_figure(edges, WINDOW)


def test_drifting_phase_fails():
    # P9 drifts 0.5 ps a cycle, so its intervals move about 2.5 ps from one half of the window to the other
    shifts = {(9, m): 0.5e-12 * m for m in range(130)}
    with pytest.raises(measure.MeasureError):
        dll.interval_figure(phases(shifts), WINDOW)


def test_slow_drift_passes_and_is_reported():
    shifts = {(9, m): 0.1e-12 * m for m in range(130)}
    _, _, moved = dll.interval_figure(phases(shifts), WINDOW)
    assert moved == pytest.approx(0.5e-12, abs=0.11e-12)


# logic's preset
def test_release_known_answer():
    time, preset = trace(lambda moment: 1.2 if moment < 27.0e-9 else 0.0)
    assert dll.preset_release(time, preset, 0.6) == pytest.approx(27.0e-9, abs=5e-12)


def test_preset_never_released_fails():
    time, preset = trace(lambda moment: 1.2)
    with pytest.raises(measure.MeasureError):
        dll.preset_release(time, preset, 0.6)


def test_second_preset_fails():
    time, preset = trace(lambda moment: 0.0 if 27e-9 <= moment < 60e-9 else 1.2)
    with pytest.raises(measure.MeasureError):
        dll.preset_release(time, preset, 0.6)


# first comparison
def test_low_and_high_pulses():
    time, upb = trace(lambda moment: 0.0 if 30.1e-9 <= moment < 30.25e-9 else 1.2, stop=32e-9)
    assert dll.pulses(time, upb, 0.6, 29e-9, "low") == [pytest.approx((30.1e-9, 30.25e-9), abs=5e-12)]
    assert dll.pulses(time, upb, 0.6, 29e-9, "high") == []


def test_first_comparison_balance_known_answer():
    up = [(30.10e-9, 30.25e-9), (31.1e-9, 31.2e-9)]
    down = [(30.12e-9, 30.22e-9), (31.1e-9, 31.2e-9)]
    first, balance = dll.first_correction(up, down)
    assert first == pytest.approx(30.10e-9)
    assert balance == pytest.approx(50e-12, abs=1e-15)


def test_first_comparison_with_down_alone():
    first, balance = dll.first_correction([], [(30.12e-9, 30.32e-9)])
    assert first == pytest.approx(30.12e-9)
    assert balance == pytest.approx(-200e-12, abs=1e-15)


def test_no_pump_pulse_fails():
    with pytest.raises(measure.MeasureError):
        dll.first_correction([], [])


def test_late_feedback_needs_up():
    errors = [(29.3e-9, 180e-12), (30.3e-9, 180e-12)]
    assert dll.check_first_correction(errors, 30.5e-9, 150e-12) == pytest.approx(180e-12)
    with pytest.raises(measure.MeasureError):
        dll.check_first_correction(errors, 30.5e-9, -150e-12)


def test_early_feedback_needs_down():
    errors = [(29.3e-9, -200e-12), (30.3e-9, -200e-12)]
    assert dll.check_first_correction(errors, 30.5e-9, -180e-12) == pytest.approx(-200e-12)
    with pytest.raises(measure.MeasureError):
        dll.check_first_correction(errors, 30.5e-9, 180e-12)


def test_comparison_without_error_sample_fails():
    with pytest.raises(measure.MeasureError):
        dll.check_first_correction([(20.3e-9, 50e-12)], 30.5e-9, 40e-12)


# preset calibration
def test_first_step_along_the_guessed_slope():
    level = dll.next_level([(0.62, 0.98e-9)], 0.80e-9)
    assert level == pytest.approx(0.62 + 0.18e-9 / dll.LINE_SLOPE_GUESS, abs=1e-9)


def test_slow_target_lowers_the_pull():
    assert dll.next_level([(0.62, 0.98e-9)], 1.20e-9) < 0.62


def test_secant_known_answer():
    # 1 ns/V through (0.6 V, 1.0 ns) and (0.7 V, 0.9 ns)
    assert dll.next_level([(0.6, 1.0e-9), (0.7, 0.9e-9)], 0.8e-9) == pytest.approx(0.8, abs=1e-9)
    assert dll.next_level([(0.7, 0.9e-9), (0.6, 1.0e-9)], 1.2e-9) == pytest.approx(0.4, abs=1e-9)


def test_line_that_does_not_move_fails():
    with pytest.raises(measure.MeasureError):
        dll.next_level([(0.6, 1.0e-9), (0.7, 1.0e-9)], 0.8e-9)


def test_line_that_slows_with_the_pull_fails():
    with pytest.raises(measure.MeasureError):
        dll.next_level([(0.6, 1.0e-9), (0.7, 1.1e-9)], 0.8e-9)


def test_sign_taken_against_the_settled_loop():
    # the locked loop runs DN 12 ps longer than UP at +1 ps, so -1 ps of balance at +16 ps is UP
    errors = [(30.3e-9, 16e-12)]
    assert dll.check_first_correction(errors, 30.5e-9, -1e-12, 1e-12, -12e-12) == pytest.approx(16e-12)
    with pytest.raises(measure.MeasureError):
        dll.check_first_correction(errors, 30.5e-9, -20e-12, 1e-12, -12e-12)


def test_settled_balance_known_answer():
    up = [(40.1e-9 + m * PERIOD, 40.1e-9 + m * PERIOD + 200e-12) for m in range(8)]
    down = [(40.12e-9 + m * PERIOD, 40.12e-9 + m * PERIOD + 212e-12) for m in range(8)]
    assert dll.settled_balance(up, down, (40e-9, 48e-9)) == pytest.approx(-12e-12, abs=1e-15)
    assert dll.settled_balance(down, up, (40e-9, 48e-9)) == pytest.approx(12e-12, abs=1e-15)


def test_settled_balance_with_a_missing_down_pulse_fails():
    up = [(40.1e-9 + m * PERIOD, 40.3e-9 + m * PERIOD) for m in range(8)]
    down = [(40.12e-9 + m * PERIOD, 40.33e-9 + m * PERIOD) for m in range(8) if m != 3]
    with pytest.raises(measure.MeasureError):
        dll.settled_balance(up, down, (40e-9, 48e-9))


def test_settled_balance_without_pulses_fails():
    with pytest.raises(measure.MeasureError):
        dll.settled_balance([], [], (40e-9, 48e-9))


# schedule
def test_window_follows_the_release():
    start, stop = dll.window_after(30e-9)
    assert start == pytest.approx(30e-9 + dll.SETTLE)
    assert stop - start == pytest.approx(dll.WINDOW_LENGTH)


def test_run_resumes_for_the_window_after_the_release():
    text = dll.control(["v(vctl)"], 0.6, dll.SETTLE)
    assert "stop when v(preset) < 0.6" in text
    assert f"let finish = release_point + {dll.SETTLE + dll.WINDOW_LENGTH + PERIOD:.6e}" in text


def test_run_cut_before_the_window_fails():
    time, preset = trace(lambda moment: 1.2 if moment < 27e-9 else 0.0, stop=50e-9)
    with pytest.raises(measure.MeasureError):
        dll.analyse({"time": time, "v(preset)": preset}, 1.2)


def test_second_preset_is_found():
    time, preset = trace(lambda moment: 0.0 if 27e-9 <= moment < 59e-9 else 1.2, stop=70e-9)
    release, again = dll.preset_edges(time, preset, 0.6)
    assert release == pytest.approx(27e-9, abs=5e-12)
    assert again == pytest.approx(59e-9, abs=5e-12)


def test_flag_high_from_the_release():
    time, flag = trace(lambda moment: 1.2 if moment < 42.9e-9 else 0.0, stop=70e-9)
    spans = dll.flag_spans(time, flag, 0.6, 25e-9, 57e-9)
    assert spans == [pytest.approx((25e-9, 42.9e-9), abs=5e-12)]


def test_flag_spans_known_answer():
    time, flag = trace(lambda moment: 1.2 if 30e-9 <= moment < 34e-9 or moment >= 50e-9 else 0.0, stop=70e-9)
    spans = dll.flag_spans(time, flag, 0.6, 25e-9, 57e-9)
    assert spans == [pytest.approx((30e-9, 34e-9), abs=5e-12), pytest.approx((50e-9, 57e-9), abs=5e-12)]


def test_flag_never_high():
    time, flag = trace(lambda moment: 0.0, stop=70e-9)
    assert dll.flag_spans(time, flag, 0.6, 25e-9, 57e-9) == []
