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


# wavefronts along the chain
PERIOD = 1e-9
END = 40e-9


def chain(cell_delay, taps=17, first=0.5e-9, stop=END + 5e-9, dead_from=None):
    """Edge times of every tap of a line with equal cells, launched once a period."""
    launches = [first + index * PERIOD for index in range(int(stop / PERIOD))]
    edges = [[launch + tap * cell_delay for launch in launches] for tap in range(taps)]
    if dead_from is not None:
        edges = [tap_edges if tap < dead_from else [] for tap, tap_edges in enumerate(edges)]
    return edges


def test_line_delay_known_value():
    start, delay = line.line_window("delay", chain(0.09e-9), END)
    assert delay == pytest.approx(1.44e-9, abs=1e-14)
    assert start == pytest.approx(END - line.NARROWEST * PERIOD)


def test_fast_line_known_value():
    start, delay = line.line_window("delay", chain(0.04e-9), END)
    assert delay == pytest.approx(0.64e-9, abs=1e-14)


def test_slow_line_widens_the_window():
    # 3.2 ns: the narrowest window holds one whole wavefront, one period more holds two
    start, delay = line.line_window("delay", chain(0.2e-9), END)
    assert delay == pytest.approx(3.2e-9, abs=1e-14)
    assert start == pytest.approx(END - (line.NARROWEST + 1) * PERIOD)


def test_line_longer_than_four_periods_is_not_aliased():
    # four cells take 1.2 ns here, so following every fourth tap would land on the wavefront before
    start, delay = line.line_window("delay", chain(0.3e-9), END)
    assert delay == pytest.approx(4.8e-9, abs=1e-14)


def test_wavefront_must_arrive_before_the_end():
    delays, furthest = line.follow_wavefronts(chain(0.09e-9), END - 2 * PERIOD, END)
    assert len(delays) == 1
    assert furthest == 16


def test_dead_line_fails_with_the_furthest_tap():
    with pytest.raises(measure.MeasureError, match="furthest tap reached was P12"):
        line.line_window("delay_max_ns", chain(0.09e-9, dead_from=13), END)


def test_no_launch_fails():
    edges = chain(0.09e-9)
    edges[0] = []
    with pytest.raises(measure.MeasureError, match="no edge at P0"):
        line.line_window("delay", edges, END)


def test_cell_slower_than_half_a_period_fails():
    with pytest.raises(measure.MeasureError, match="furthest tap reached was P0"):
        line.line_window("delay", chain(0.55e-9), END)


def test_line_stopping_before_the_end_fails():
    # every wavefront launched in the widest window dies before P16
    cutoff = END - line.WIDEST * PERIOD
    edges = [[edge for edge in tap_edges if edge < cutoff] for tap_edges in chain(0.09e-9)]
    edges[0] = chain(0.09e-9)[0]
    with pytest.raises(measure.MeasureError, match="wavefronts launched"):
        line.line_window("delay", edges, END)


def test_swapped_tap_stops_the_chain():
    # a tap with its legs swapped crosses half a period off its neighbours
    edges = chain(0.09e-9)
    edges[8] = [edge + PERIOD / 2 for edge in edges[8]]
    with pytest.raises(measure.MeasureError, match="P7"):
        line.line_window("delay", edges, END)


def test_single_tap_fails():
    with pytest.raises(measure.MeasureError):
        line.follow_wavefronts(chain(0.09e-9)[:1], END - 4 * PERIOD, END)


# schedule
def test_each_window_stays_within_its_phase():
    # the widest window of a slow line, and the 1 ns before each end that the checks leave out
    phases = [(0.0, line.PRESET_END), (line.PRESET_END, line.UP_END), (line.UP_END, line.STOP)]
    for begin, end in phases:
        assert end - line.WIDEST * PERIOD - 1e-9 > begin


def test_deck_follows_the_schedule():
    deck = line.line_deck({"vbn": 0.7, "vpre": 0.6})
    switches = {}
    for text in deck.splitlines():
        name = text.split()[0]
        if name in ("vpreset", "vup", "vdn"):
            points = text.split("pwl(")[1].rstrip(")").split()
            levels = [(float(time.rstrip("p")) * 1e-12, level) for time, level in zip(points[::2], points[1::2])]
            switches[name] = [time for (time, level), (_, following) in zip(levels, levels[1:]) if level != following]
    assert switches["vpreset"] == [pytest.approx(line.PRESET_END)]
    assert switches["vup"] == [pytest.approx(line.PRESET_END), pytest.approx(line.UP_END)]
    assert switches["vdn"] == [pytest.approx(line.UP_END)]
    reference = next(text for text in deck.splitlines() if text.startswith("vclock "))
    assert float(reference.split()[-2].rstrip("p")) * 1e-12 > line.STOP - PERIOD
