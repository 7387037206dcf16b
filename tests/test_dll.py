import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import dll  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9
WINDOW = (100e-9, 110e-9)


def edges(delay, count=130, period=PERIOD):
    return [delay + k * period for k in range(count)]


def trace(function, step=5e-12, stop=112e-9):
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    return time, [function(moment) for moment in time]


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
