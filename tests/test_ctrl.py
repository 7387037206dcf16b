import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ctrl  # noqa: E402
import measure  # noqa: E402

TAP = 62.5e-12

# A half period of 1.1 ns of loop delay is 18 taps + L = 24 (25 with a late sampler decision),
# so the period is 48 to 50 taps (3 ns).
DELAY = 1.1e-9


def edges(taps, count=6, start=10e-9, jitter=0.0):
    return [start + index * taps * TAP + (jitter if index % 2 else 0.0) for index in range(count)]


def expected(start, end):
    return ctrl.allowed_taps(DELAY, DELAY)


def test_half_period_rule():
    assert ctrl.half_taps(1.1e-9) == {24, 25}
    # 1.0 ns is exactly 16 taps: 16 + 6, or one more
    assert ctrl.half_taps(1.0e-9) == {22, 23}
    # just above a boundary the delay may be overestimated, so one less is allowed as well
    assert ctrl.half_taps(1.005e-9) == {22, 23, 24}
    assert ctrl.half_taps(1.01e-9) == {23, 24}
    assert ctrl.allowed_taps(1.1e-9, 0.72e-9) == {24 + 18, 24 + 19, 25 + 19}


def test_clean_periods_count_nothing():
    assert ctrl.count_glitches(edges(48), expected) == 0


def test_one_tap_more_near_a_boundary_is_allowed():
    near = ctrl.allowed_taps(1.0e-9, 1.1e-9)
    assert ctrl.count_glitches(edges(47), lambda start, end: near) == 0
    assert ctrl.count_glitches(edges(45), lambda start, end: near) == 5


def test_doubled_period_counts():
    assert ctrl.count_glitches(edges(96, count=3), expected) == 2
    lost = edges(48, count=7)
    del lost[3]
    assert ctrl.count_glitches(lost, expected) == 1


def test_halved_period_counts():
    assert ctrl.count_glitches(edges(24, count=5), expected) == 4
    doubled = sorted(edges(48, count=5) + [edges(48, count=5)[2] + 24 * TAP])
    assert ctrl.count_glitches(doubled, expected) == 2


def test_period_off_the_grid_counts():
    assert ctrl.count_glitches(edges(48, jitter=20e-12), expected) == 5


def test_missing_edges_fail():
    with pytest.raises(measure.MeasureError):
        ctrl.count_glitches([10e-9], expected)
    with pytest.raises(measure.MeasureError):
        ctrl.count_glitches([], expected)


def test_expectation_does_not_follow_the_periods():
    # every period equal, so a mean-based check would pass; against the rule they are all wrong
    assert ctrl.count_glitches(edges(64), expected) == 5
    assert ctrl.count_glitches(edges(40), expected) == 5


def test_staircase_spans_a_tap():
    slope, delay = -0.8, 1.0e-9
    levels = ctrl.staircase(1.2, delay, slope)
    assert len(levels) == ctrl.STAIR_STEPS
    assert levels[0] == 1.2 and levels[-1] < levels[0]
    assert abs(slope * delay * (levels[-1] - levels[0])) >= 2 * TAP
    rising = ctrl.staircase(0.9, delay, slope)
    assert rising[-1] > rising[0] >= 0.9


def test_design_options_refused_under_signoff(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent")
    monkeypatch.setattr(sys, "argv", ["ctrl.py", "--behavioural", "replica"])
    with pytest.raises(SystemExit) as error:
        ctrl.main()
    assert error.value.code != 0
    assert "refused" in capsys.readouterr().err
