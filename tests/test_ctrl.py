import math
import pathlib
import re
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


# In-loop expectation

def loop_edges(high_taps, low_taps, count=4, start=10e-9):
    """Rises and falls of q for halves of high_taps and low_taps."""
    rises, falls, now = [], [], start
    for _ in range(count):
        rises.append(now)
        now += high_taps * TAP
        falls.append(now)
        now += low_taps * TAP
    return rises, falls


def test_period_expectation_takes_each_half_from_its_own_delays():
    rises, falls = loop_edges(24, 16)
    replica = {edge: 0.6e-9 for edge in rises} | {edge: 0.13125e-9 for edge in falls}
    pulse = {"rise": 0.2e-9, "fall": 0.2e-9}
    output = {"rise": 0.26875e-9, "fall": 0.3e-9}
    allowed = ctrl.period_expectation(rises, falls, replica, pulse, output)
    # high half 0.6 + 0.2 + 0.3 (falling output) = 1.1 ns, low half 0.13125 + 0.2 + 0.26875 = 0.6 ns
    assert allowed(rises[0], rises[1]) == ctrl.allowed_taps(1.1e-9, 0.6e-9) == {40, 41, 42}
    assert allowed(falls[0], falls[1]) == ctrl.allowed_taps(0.6e-9, 1.1e-9)
    assert ctrl.count_glitches(rises, allowed) == 0
    # output delays taken by the wrong sense put each half on the other side of a tap boundary
    swapped = ctrl.period_expectation(rises, falls, replica, pulse, {"rise": 0.3e-9, "fall": 0.26875e-9})
    assert swapped(rises[0], rises[1]) == {39, 40, 41, 42, 43}


def test_period_expectation_fails_without_an_arrival():
    rises, falls = loop_edges(24, 20)
    replica = {edge: 0.6e-9 for edge in rises}
    allowed = ctrl.period_expectation(rises, falls, replica, {"rise": 0.2e-9, "fall": 0.2e-9},
                                      {"rise": 0.1e-9, "fall": 0.3e-9})
    with pytest.raises(measure.MeasureError):
        allowed(rises[0], rises[1])
    with pytest.raises(measure.MeasureError):
        allowed(rises[0], rises[2])


def waves(signals, stop=20e-9, step=1e-12):
    """Piecewise constant waves sampled every step; signals maps a node to its (time, level) changes."""
    count = int(stop / step)
    time = [index * step for index in range(count)]
    table = {"time": time}
    for node, changes in signals.items():
        table[node] = [next((level for when, level in reversed(changes) if when <= now), 0.0) for now in time]
    return table


def test_replica_delays_pair_each_q_edge_with_its_own_arrival():
    table = waves({"v(q)": [(2e-9, 1.2), (5e-9, 0.0), (8e-9, 1.2)],
                   "v(xctrl.rs)": [(2.6e-9, 1.2), (5.45e-9, 0.0)]}, stop=10e-9)
    delays = ctrl.replica_delays(table, [2e-9, 8e-9], [5e-9], 0.6)
    assert delays[2e-9] == pytest.approx(0.6e-9, abs=2e-12)
    assert delays[5e-9] == pytest.approx(0.45e-9, abs=2e-12)
    # the last rise has no arrival before the run ends
    assert 8e-9 not in delays


# Replica basis

def test_segment_delays_known_answer():
    jobs = [(0, 1.2, 3e-9), (128, 1.2, 8e-9)]
    starts, stop = ctrl.basis_timeline(jobs)
    assert starts == [0.0, 9e-9] and stop == pytest.approx(33e-9)
    q = {"rise": [3e-9, 17e-9], "fall": [6e-9, 25e-9]}
    rs = {"rise": [3.5e-9, 19e-9], "fall": [6.7e-9, 28e-9]}
    delays = ctrl.segment_delays(q, rs, starts, jobs)
    assert delays[0] == pytest.approx((0.5e-9, 0.7e-9))
    assert delays[1] == pytest.approx((2e-9, 3e-9))


def test_segment_delays_fail_on_missing_or_late_edges():
    jobs = [(0, 1.2, 3e-9)]
    starts, _ = ctrl.basis_timeline(jobs)
    with pytest.raises(measure.MeasureError):
        ctrl.segment_delays({"rise": [3e-9], "fall": []}, {"rise": [3.5e-9], "fall": []}, starts, jobs)
    with pytest.raises(measure.MeasureError):
        ctrl.segment_delays({"rise": [3e-9], "fall": [6e-9]}, {"rise": [6.5e-9], "fall": [6.7e-9]}, starts, jobs)
    with pytest.raises(measure.MeasureError):
        ctrl.segment_delays({"rise": [3e-9, 3.1e-9], "fall": [6e-9]}, {"rise": [3.5e-9], "fall": [6.7e-9]},
                            starts, jobs)


def test_staircase_moves():
    run = ctrl.Run("steps", 3, [1.2, 1.15, 1.1], hold=2e-9)
    rises = [1.1e-9, 3.5e-9, 5.5e-9, 7.5e-9]
    falls = [2.3e-9, 4.5e-9, 6.5e-9]
    replica = {edge: 0.5e-9 for edge in rises + falls} | {5.5e-9: 0.6e-9, 6.5e-9: 0.58e-9, 7.5e-9: 0.62e-9}
    rise, fall = ctrl.staircase_moves(run, rises, falls, replica)
    assert rise == pytest.approx(0.11e-9 / TAP)
    assert fall == pytest.approx(0.08e-9 / TAP)
    with pytest.raises(measure.MeasureError):
        ctrl.staircase_moves(run, rises[:2], falls[:1], replica)


# Phase sources

def sine_rise(line):
    """Mid-rail rising crossing (s, within the first period) of a 'sin(...)' source line at vlogic 1."""
    match = re.search(r"sin\(\{vlogic \* ([\d.]+)\} \{vlogic / 2\} (\S+) 0 0 (\S+)\)", line)
    offset, frequency, phase = float(match.group(1)), float(match.group(2)), math.radians(float(match.group(3)))
    # offset + 0.5 sin(2 pi f t + phase) rises through 0.5
    angle = -math.asin((offset - 0.5) / 0.5) - phase
    return (angle / (2 * math.pi) % 1) / frequency


def test_phase_sources_rise_a_tap_apart_at_their_duty():
    for duty in (0.48, 0.5, 0.52):
        lines = [line for line in ctrl.phase_sources(duty=duty).splitlines() if line.startswith("vph")]
        assert len(lines) == 16
        rises = [sine_rise(line) for line in lines]
        for k, rise in enumerate(rises, start=1):
            due = (0.5e-9 + k * TAP + 15e-12) % 1e-9
            assert rise == pytest.approx(due, abs=0.1e-12)
        offset = float(re.search(r"\{vlogic \* ([\d.]+)\}", lines[0]).group(1))
        # high for duty of the cycle: the level stays above mid-rail for that fraction
        high = 0.5 + math.asin((offset - 0.5) / 0.5) / math.pi
        assert high == pytest.approx(duty, abs=1e-4)


def controller_waves(selections, half=0.6):
    """Waveforms of a running controller: rs, tp, ck, q and the sixteen phases and sel lines, with
    selections[i] the sel lines high at the i-th ck. The relaunch rise comes first."""
    step = 1e-12
    stop = 12e-9
    time = [index * step for index in range(int(stop / step) + 1)]

    def square(rising, falling):
        return [2 * half if any(r <= t < f for r, f in zip(rising, falling)) else 0.0 for t in time]

    # q toggles every 2 ns from 1 ns; each q edge after the first has rs 1.2 ns, tp 1.5 ns and
    # ck 1.9 ns after the previous q edge
    q_edges = [1e-9 + 2e-9 * k for k in range(len(selections) + 1)]
    waves = {"time": time}
    waves["v(q)"] = square(q_edges[0::2], q_edges[1::2] + [stop + 1])
    waves["v(xctrl.rs)"] = square([e + 1.2e-9 for e in q_edges[0::2]], [e + 1.2e-9 for e in q_edges[1::2]] + [stop + 1])
    waves["v(xctrl.tp)"] = square([e + 1.5e-9 for e in q_edges], [e + 1.6e-9 for e in q_edges])
    ck = [e + 1.9e-9 for e in q_edges[:-1]]
    waves["v(xctrl.ck)"] = square(ck, [c + 0.05e-9 for c in ck])
    for k in range(16):
        rising = [c - 0.1e-9 for c in ck]
        waves[f"v(p{k + 1}c)"] = square(rising, [r + 0.5e-9 for r in rising])
        high_from = [c - 0.02e-9 for c, chosen in zip(ck, selections) if k + 1 in chosen]
        waves[f"v(xctrl.sel{k + 1})"] = square(high_from, [h + 0.06e-9 for h in high_from])
    rises = [e for e in q_edges[0::2]]
    falls = [e for e in q_edges[1::2]]
    return waves, rises, falls


def test_loop_delays_count_a_double_select():
    waves, rises, falls = controller_waves([[3], [3, 4], [5], [6]])
    pulse, output, unselected = ctrl.loop_delays(waves, rises, falls, 0.6)
    assert unselected == 1
    assert output["rise"] == pytest.approx(0.2e-9, abs=2e-12)
    assert output["fall"] == pytest.approx(0.2e-9, abs=2e-12)


def test_loop_delays_clean_run_counts_none():
    waves, rises, falls = controller_waves([[3], [4], [5], [6]])
    _, _, unselected = ctrl.loop_delays(waves, rises, falls, 0.6)
    assert unselected == 0


def test_loop_delays_with_no_edge_left_fail():
    waves, rises, falls = controller_waves([[3, 4], [], [5, 6], [1, 2]])
    with pytest.raises(measure.MeasureError):
        ctrl.loop_delays(waves, rises, falls, 0.6)
