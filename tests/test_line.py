import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402
import measure  # noqa: E402

STEP = 5e-12


def trace(function, stop=20e-9):
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    return time, [function(moment) for moment in time]


def rippled(level, ripple=0.004):
    # a 1 GHz ripple averages out over each reference period
    return lambda moment: level + ripple * math.sin(2 * math.pi * moment / 1e-9)


# settled bias
def test_settled_trace_passes():
    time, value = trace(rippled(1.0))
    worst = line.check_settled("vtail", time, value, 10e-9, 18e-9, 0.01)
    assert worst < 1e-3


def test_settled_trace_against_target():
    time, value = trace(rippled(1.0))
    assert line.check_settled("vbn", time, value, 10e-9, 18e-9, 0.01, target=1.005) < 0.01


def test_trace_off_its_target_fails():
    time, value = trace(rippled(1.0))
    with pytest.raises(measure.MeasureError):
        line.check_settled("vbn", time, value, 10e-9, 18e-9, 0.01, target=1.02)


def test_drifting_trace_fails():
    # 0.2% a nanosecond moves 1.6% over the window
    time, value = trace(lambda moment: 1.0 + 2e6 * moment)
    with pytest.raises(measure.MeasureError):
        line.check_settled("vtail", time, value, 10e-9, 18e-9, 0.01)


def test_falling_drift_fails_as_well():
    time, value = trace(lambda moment: 1.0 - 2e6 * moment)
    with pytest.raises(measure.MeasureError):
        line.check_settled("vtail", time, value, 10e-9, 18e-9, 0.01)


def test_slow_drift_within_tolerance_passes():
    time, value = trace(lambda moment: 1.0 + 5e5 * moment)
    worst = line.check_settled("vtail", time, value, 10e-9, 18e-9, 0.01)
    assert 0.002 < worst < 0.005


def test_window_means_known_values():
    time, value = trace(lambda moment: 1.0 if moment < 2e-9 else 2.0, stop=4e-9)
    means = line.window_means(time, value, 0.0, 4e-9)
    assert len(means) == 4
    assert means[0] == pytest.approx(1.0, abs=0.01)
    assert means[3] == pytest.approx(2.0, abs=0.01)


def test_window_outside_the_trace_fails():
    time, value = trace(rippled(1.0), stop=10e-9)
    with pytest.raises(measure.MeasureError):
        line.check_settled("vtail", time, value, 8e-9, 14e-9, 0.01)


def test_garbled_trace_fails():
    time, value = trace(rippled(1.0))
    with pytest.raises(measure.MeasureError):
        line.check_settled("vtail", time, value[:-10], 10e-9, 18e-9, 0.01)


def test_zero_settled_value_fails():
    time, value = trace(lambda moment: 0.0)
    with pytest.raises(measure.MeasureError):
        line.check_settled("vtail", time, value, 10e-9, 18e-9, 0.01)


# stopped control
def test_stopped_control_passes():
    time, value = trace(lambda moment: 1.1 + 1e-3 * math.exp(-moment / 1e-9))
    assert line.check_stopped("vctl", time, value, 14e-9, 18e-9, 2e-3) < 1e-4


def test_moving_control_fails():
    # 1 mV a nanosecond is 4 mV over the window
    time, value = trace(lambda moment: 0.9 + 1e6 * moment)
    with pytest.raises(measure.MeasureError):
        line.check_stopped("vctl", time, value, 14e-9, 18e-9, 2e-3)


def test_falling_control_fails():
    time, value = trace(lambda moment: 0.9 - 1e6 * moment)
    with pytest.raises(measure.MeasureError):
        line.check_stopped("vctl", time, value, 14e-9, 18e-9, 2e-3)


def test_stopped_check_without_samples_fails():
    time, value = trace(lambda moment: 1.0, stop=10e-9)
    with pytest.raises(measure.MeasureError):
        line.check_stopped("vctl", time, value, 14e-9, 18e-9, 2e-3)


# sign-off runs
def test_signoff_refuses_design_options(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.setattr(sys, "argv", ["line.py", "--behavioural", "pump"])
    with pytest.raises(measure.MeasureError):
        line.main()
