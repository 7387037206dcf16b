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


# Every period of the short and long runs

PULSE = {"rise": 0.2e-9, "fall": 0.2e-9}
OUTPUT = {"rise": 0.26875e-9, "fall": 0.3e-9}


def halves_edges(halves, start=10e-9):
    """Rises and falls of q for a list of half periods (taps), high first."""
    rises, falls, now = [], [], start
    for index, taps in enumerate(halves):
        (rises if index % 2 == 0 else falls).append(now)
        now += taps * TAP
    return rises, falls


def strict_expectation(rises, falls):
    # high halves 1.1 ns and low halves 0.6 ns of loop delay: 40 to 42 taps a period
    replica = {edge: 0.6e-9 for edge in rises} | {edge: 0.13125e-9 for edge in falls}
    return ctrl.period_expectation(rises, falls, replica, PULSE, OUTPUT)


def test_strict_periods_pass_a_clean_run():
    rises, falls = halves_edges([24, 16, 25, 16, 24, 17, 24, 16, 24])
    ctrl.require_periods("short", [rises[1:], falls[1:]], strict_expectation(rises, falls))


@pytest.mark.parametrize("halves, rising, falling", [
    ([24, 16, 24, 16, 48, 32, 24, 16, 24, 16], "80.00", "64.00"),
    ([24, 16, 24, 16, 12, 8, 24, 16, 24, 16], "20.00", "28.00"),
])
def test_strict_periods_fail_a_doubled_or_halved_period(halves, rising, falling):
    rises, falls = halves_edges(halves)
    allowed = strict_expectation(rises, falls)
    for sequences, taps in (([rises[1:], falls[1:]], rising), ([rises[1:]], rising), ([falls[1:]], falling)):
        with pytest.raises(measure.MeasureError, match=f"{taps} taps"):
            ctrl.require_periods("long", sequences, allowed)


def test_strict_periods_fail_a_missing_edge():
    rises, falls = halves_edges([24, 16] * 5)
    del rises[2], falls[2]
    with pytest.raises(measure.MeasureError):
        ctrl.require_periods("short", [rises[1:], falls[1:]], strict_expectation(rises, falls))
    rises, falls = halves_edges([24, 16] * 5)
    del falls[2]
    with pytest.raises(measure.MeasureError):
        ctrl.require_periods("short", [rises[1:], falls[1:]], strict_expectation(rises, falls))


def test_strict_periods_fail_an_extra_edge():
    rises, falls = halves_edges([24, 16] * 5)
    extra = falls[2] + 4 * TAP
    rises, falls = sorted(rises + [extra]), sorted(falls + [extra + 4 * TAP])
    with pytest.raises(measure.MeasureError):
        ctrl.require_periods("short", [rises[1:], falls[1:]], strict_expectation(rises, falls))


def test_strict_periods_fail_a_double_select():
    rises, falls = halves_edges([24, 16] * 5)
    with pytest.raises(measure.MeasureError, match="sel"):
        ctrl.require_periods("short", [rises[1:], falls[1:]], strict_expectation(rises, falls), unselected=1)


def test_assess_raises_only_for_strict_runs():
    rises, falls = halves_edges([6, 4, 24, 16, 24, 16, 48, 32, 24, 16, 24])
    replica = {edge: 0.6e-9 for edge in rises} | {edge: 0.13125e-9 for edge in falls}
    loose = ctrl.Run("n32", 100, [1.2], needed=4)
    periods, bad, expected = ctrl.assess(loose, rises, falls, replica, PULSE, OUTPUT, 0)
    # the doubled period is one rise period and two fall periods
    assert bad == 3 and expected == [40, 41, 42]
    assert sorted(round(period / TAP) for period in periods) == [40] * 4 + [56, 64, 80]
    with pytest.raises(measure.MeasureError, match="80.00 taps"):
        ctrl.assess(ctrl.shortest_run(1.2), rises, falls, replica, PULSE, OUTPUT, 0)
    with pytest.raises(measure.MeasureError, match="80.00 taps"):
        ctrl.assess(ctrl.longest_run(1.2), rises, falls, replica, PULSE, OUTPUT, 0)


def test_end_of_range_runs_count_glitches_instead_of_stopping():
    rises, falls = halves_edges([6, 4, 24, 16, 24, 16, 48, 32, 24, 16, 24])
    replica = {edge: 0.6e-9 for edge in rises} | {edge: 0.13125e-9 for edge in falls}
    for run in (ctrl.shortest_run(0.9, strict=False), ctrl.longest_run(0.9, strict=False)):
        _, bad, _ = ctrl.assess(run, rises, falls, replica, PULSE, OUTPUT, 0)
        assert bad == 3


def test_assess_needs_its_periods():
    rises, falls = halves_edges([6, 4, 24, 16, 24])
    replica = {edge: 0.6e-9 for edge in rises} | {edge: 0.13125e-9 for edge in falls}
    with pytest.raises(measure.MeasureError, match="needed"):
        ctrl.assess(ctrl.shortest_run(1.2), rises, falls, replica, PULSE, OUTPUT, 0)
    periods, bad, _ = ctrl.assess(ctrl.longest_run(1.2), rises, falls, replica, PULSE, OUTPUT, 0)
    assert len(periods) == 1 and bad == 0


# Tile supplies

def test_nominal_middle_codes_run_with_the_lower_end():
    assert ctrl.tile_supplies(1.2, 1.2) == []
    assert ctrl.tile_supplies(0.9, 1.2) == [0.9, 1.2]
    assert ctrl.tile_supplies(1.26, 1.2) == [1.26]


def test_basis_jobs():
    assert ctrl.basis_jobs(1.2, []) == [(0, 1.2, ctrl.SHORT_WINDOW), (511, 1.2, ctrl.TOP_WINDOW)]
    alone = ctrl.basis_jobs(1.26, [1.26])
    assert alone[0] == (0, 1.26, ctrl.SHORT_WINDOW) and alone[-1] == (511, 1.26, ctrl.TOP_WINDOW)
    assert len(alone) == 13
    both = ctrl.basis_jobs(0.9, [0.9, 1.2])
    assert len(both) == 26 == len({(code, level) for code, level, _ in both})
    for level, probe in ((0.9, 0.95), (1.2, 1.15)):
        codes = {code for code, supply, _ in both if supply == level}
        assert codes == {0, 511} | {1 << bit for bit in range(9)}
        assert {code for code, supply, _ in both if supply == probe} == {0, 128}


def test_glitch_figure_sums_every_supply():
    for counts, total in (({0.9: 2, 1.2: 3}, 5), ({0.9: 0, 1.2: 3}, 3), ({0.9: 3, 1.2: 0}, 3)):
        figure, detail = ctrl.glitch_lines(counts)
        assert figure == f"glitches = {total}"
        assert f"{counts[0.9]} at 0.9 V" in detail and f"{counts[1.2]} at 1.2 V" in detail
    assert ctrl.glitch_lines({1.26: 1})[0] == "glitches = 1"


def replica_alone(level, zero=0.5e-9, excess=1.25, drop=0.1):
    """Replica-alone delays with bit b adding 10 ps times 2^b, loads that add a quarter more at the
    top code, and a delay that falls by drop at the probe supply."""
    probe = ctrl.probe_level(level)
    alone = {(1 << bit, level): (zero + 10e-12 * (1 << bit),) * 2 for bit in range(9)}
    alone[(0, level)] = (zero, zero)
    alone[(511, level)] = (zero + excess * 5110e-12,) * 2
    alone[(0, probe)] = (zero, zero)
    alone[(128, probe)] = ((zero + 1280e-12) * (1 - drop),) * 2
    return alone


def test_replica_fit_known_answer():
    fit = ctrl.ReplicaFit(replica_alone(1.2), 1.2)
    assert fit.weights[0] == pytest.approx(12.5e-12) and fit.weights[8] == pytest.approx(3200e-12)
    assert fit.predicted(3) == pytest.approx(0.5e-9 + 37.5e-12)
    # 10% shorter 50 mV below: a slope of +2 per volt
    assert fit.slope == pytest.approx(2.0)
    rising = ctrl.ReplicaFit(replica_alone(0.9), 0.9)
    assert rising.slope == pytest.approx(-2.0)


def test_middle_runs_at_the_nominal_supply_carry_its_level():
    fit = ctrl.ReplicaFit(replica_alone(1.2), 1.2)
    runs = ctrl.middle_runs(fit, 0.3e-9, "_1.2v")
    assert [run.label for run in runs] == ["n24_steps_1.2v", "n32_1.2v", "n40_1.2v"]
    assert all(run.levels[0] == 1.2 and not run.strict for run in runs)
    assert len(runs[0].levels) == ctrl.STAIR_STEPS and runs[0].levels[-1] < 1.2
    assert runs[0].code < runs[1].code < runs[2].code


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


# Mux group node peak

def group_nodes(kicks, rail=1.26):
    """Mux group nodes held at the rail, with kicks[group] a list of (time, level) steps."""
    return waves({f"v(xctrl.xmux.dyn{group})": [(0.0, rail)] + kicks.get(group, []) for group in range(1, 5)},
                 stop=10e-9, step=5e-12)


def test_mux_peak_known_answer():
    table = group_nodes({2: [(2.0025e-9, 1.30), (2.1e-9, 1.26)], 4: [(7.0025e-9, 1.35), (7.1e-9, 1.26)]})
    level, node, when = ctrl.mux_peak(table)
    assert level == pytest.approx(1.35) and node == "v(xctrl.xmux.dyn4)" and when == pytest.approx(7.005e-9, abs=1e-12)
    table = group_nodes({1: [(2.0025e-9, 1.35), (2.1e-9, 1.26)], 3: [(7.0025e-9, 1.30), (7.1e-9, 1.26)]})
    level, node, when = ctrl.mux_peak(table)
    assert level == pytest.approx(1.35) and node == "v(xctrl.xmux.dyn1)" and when == pytest.approx(2.005e-9, abs=1e-12)
    # an evaluated group falls to ground and is never the peak
    table = group_nodes({1: [(2e-9, 0.0), (2.5e-9, 1.26)], 2: [(2.05e-9, 1.27), (2.5e-9, 1.26)]})
    assert ctrl.mux_peak(table)[:2] == (pytest.approx(1.27), "v(xctrl.xmux.dyn2)")


def test_mux_peak_reports_a_node_over_the_device_limit():
    # two 5 ps samples of 1.42 V, 0.16 V over a 1.26 V rail
    table = group_nodes({3: [(4.0025e-9, 1.42), (4.0125e-9, 1.26)]})
    level, node, _ = ctrl.mux_peak(table)
    assert node == "v(xctrl.xmux.dyn3)" and level == pytest.approx(1.42) and level > 1.32


def test_mux_peak_needs_every_group_node():
    table = group_nodes({})
    del table["v(xctrl.xmux.dyn2)"]
    with pytest.raises(measure.MeasureError, match="dyn2"):
        ctrl.mux_peak(table)
    table = group_nodes({})
    table["v(xctrl.xmux.dyn4)"] = table["v(xctrl.xmux.dyn4)"][:-1]
    with pytest.raises(measure.MeasureError, match="dyn4"):
        ctrl.mux_peak(table)
    table = group_nodes({})
    table["v(xctrl.xmux.dyn1)"][100] = math.nan
    with pytest.raises(measure.MeasureError, match="dyn1"):
        ctrl.mux_peak(table)


# Tile clock enable

def enable_waves(changes):
    return waves({"v(xctrl.xbuf.en_q)": changes}, stop=12e-9, step=5e-12)


RISES = [1.6e-9, 5.2e-9, 8.8e-9]


def test_tile_enable_held_through_the_run():
    ctrl.tile_enable(enable_waves([(0.0, 1.2)]), RISES, 0.6)


@pytest.mark.parametrize("changes", [
    [],                                  # never enabled
    [(3.45e-9, 1.2)],                    # enabled on the first fall only
    [(0.0, 1.2), (4e-9, 0.0)],           # dropped during the run
    [(0.0, 1.2), (4e-9, 0.0), (4.5e-9, 1.2)],
])
def test_tile_enable_fails_any_other_state(changes):
    with pytest.raises(measure.MeasureError):
        ctrl.tile_enable(enable_waves(changes), RISES, 0.6)


def test_tile_enable_needs_its_waveform():
    with pytest.raises(measure.MeasureError, match="en_q"):
        ctrl.tile_enable({"time": [0.0, 1e-9]}, RISES, 0.6)


class Recorder:
    vlogic = 1.14

    def __init__(self):
        self.decks = {}

    def run(self, name, body):
        self.decks[name] = body

    def waves(self, name):
        return {}


def test_controller_runs_start_from_a_held_enable_by_source_stepping():
    context = Recorder()
    ctrl.waves_of(context, "ctrl_short", "* body", 10e-9)
    lines = context.decks["ctrl_short"].splitlines()
    assert ".options gminsteps=0" in lines
    held = next(line for line in lines if line.startswith(".ic "))
    assert "v(xctrl.xbuf.en_q)=1.14" in held.split() and "v(xctrl.xbuf.en_qb)=0" in held.split()
    assert "v(xctrl.xbuf.en_q)" in next(line for line in lines if line.startswith("save "))


# Design deck cases

import cellsim  # noqa: E402

CELLS = pathlib.Path(__file__).resolve().parent.parent / "benches/cells"
CASE_DECK = "* deck\n.include corner.spice\n.param cload=13f tstart=6n\n.include case.spice\n.control\n.endc\n"


def test_case_lines_known_answer():
    assert cellsim.case_lines(CASE_DECK, []) == "* case\n"
    lines = cellsim.case_lines(CASE_DECK, ["cload=27f", "tstart=7n"]).splitlines()
    assert lines == ["* case", ".param cload=27f", ".param tstart=7n"]


@pytest.mark.parametrize("assignment", ["cload", "cload=", "=27f", "cloud=27f", "c load=27f"])
def test_case_lines_refuse_a_garbled_or_unknown_case(assignment):
    with pytest.raises(SystemExit):
        cellsim.case_lines(CASE_DECK, [assignment])


def test_case_lines_need_the_include_and_a_seeded_deck():
    with pytest.raises(SystemExit):
        cellsim.case_lines(CASE_DECK.replace(".include case.spice\n", ""), ["cload=27f"])
    with pytest.raises(SystemExit):
        cellsim.case_lines(CASE_DECK, [], seed=3)
    seeded = CASE_DECK.replace(".control\n", ".control\nsetseed $&seed\n")
    assert cellsim.case_lines(seeded, [], seed=3).splitlines() == ["* case", ".param seed=3"]


def test_design_decks_take_their_own_cases():
    core = (CELLS / "core.sp").read_text()
    mismatch = (CELLS / "cml2cmos_mismatch.sp").read_text()
    assert ".param cload=40f" in cellsim.case_lines(core, ["cload=40f", "tstart=7n", "stop=22n"])
    assert ".param samples=30" in cellsim.case_lines(mismatch, ["samples=30"], seed=1)
    with pytest.raises(SystemExit):
        cellsim.case_lines(core, [], seed=1)
    with pytest.raises(SystemExit):
        cellsim.case_lines(mismatch, ["cload=40f"], seed=1)


def test_design_decks_name_no_kit_path():
    for deck in CELLS.glob("*.sp"):
        text = deck.read_text()
        assert "/opt/pdk" not in text and "libs.tech" not in text, deck.name


def test_corner_header_with_mismatch():
    table = cellsim.design_corners()
    plain = cellsim.corner_header(table["tt"])
    assert "mos_tt\n" in plain and "_mismatch" not in plain
    hot = cellsim.corner_header(table["ss_hot"], mismatch=True)
    sections = [line.split()[-1] for line in hot.splitlines() if line.startswith(".lib")]
    assert sections == ["mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"]
    assert str(cellsim.MODELS) in hot and ".temp 125" in hot


def test_slow_cold_crossing():
    cold, hot = cellsim.design_corners()["ss_cold"], cellsim.design_corners()["ss_hot"]
    assert cold["temp"] == -40 and hot["temp"] == 125
    assert (cold["process"], cold["vdd"], cold["params"]["vlogic"], cold["hbt"]) == ("ss", 1.71, 1.14, "wcs")
    assert "ss_cold" not in cellsim.corners()


class Result:
    def __init__(self, stdout, stderr="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode


def test_failed_runs():
    assert not cellsim.failed(Result("failed_samples = 0\n", "Warning: Dynamic gmin stepping failed\n"))
    assert cellsim.failed(Result("", " meas tc failed!\n"))
    assert cellsim.failed(Result("", "Error: measure  tc  (WHEN) : out of interval\n"))
    assert cellsim.failed(Result("doAnalyses: TRAN:  Timestep too small\n"))
    assert cellsim.failed(Result("pmean = 2.9e-09\n", returncode=1))
