import pathlib
import re
import sys
import types

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ctrl  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

T = 1e-9
TAP = T / 16
EDGE = 20e-12
VLOGIC = 1.2
CONVERTER = 0.1e-9

# settling run, stepped late enough that the settle below is flat to 0.01 ps
STEP_T = 100e-9
SETTLE_STOP = loop.settle_stop(STEP_T)
SETTLED, INTERVAL_WINDOW = loop.windows(STEP_T)
# reference edges at the line's input, one a nanosecond
P0 = [0.3e-9 + m * T for m in range(round(SETTLE_STOP / T) - 1)]
# the first cycle that the start charge moves
RELEASED = next(m for m, edge in enumerate(P0) if edge >= loop.CHARGE_START)
PRESET_FALL = loop.RELEASE + 0.2e-9
START = 150e-12
PRESET_ERROR = 6e-12
RUN_RISE = loop.RELEASE + 40e-9


def settling(m, start=START, residual=2e-12, factor=0.8, released=RELEASED):
    """Error of P16 against P0(m): the preset's own small error until the release, then the start
    error that the bench's charge gives and an exponential settle."""
    if m < released:
        return PRESET_ERROR
    return residual + (start - residual) * factor ** (m - released)


def expected_lock(residual=2e-12, start=START, factor=0.8, released=RELEASED):
    """Lock count and lock time of the settle above, worked out from its formula."""
    first = next(m for m in range(released, len(P0))
                 if abs(residual + (start - residual) * factor ** (m - released)) <= loop.LOCK_WINDOW)
    last = max(m for m, edge in enumerate(P0) if edge < STEP_T)
    return last - first + 1, P0[first]


def settle_factor(lock_time, residual=2e-12, start=START):
    """Per-cycle factor of a settle that first comes within the lock window at lock_time."""
    cycles = round((lock_time - P0[RELEASED]) / T) - 0.5
    return ((loop.LOCK_WINDOW - residual) / (start - residual)) ** (1 / cycles)


def ramps(rises, falls, low, high, stop):
    """Breakpoints of a trapezoid wave whose midpoints cross at the given times."""
    events = sorted([(time, high) for time in rises] + [(time, low) for time in falls])
    times, values = [0.0], [low]
    for time, level in events:
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [values[-1], level]
    times.append(stop)
    values.append(values[-1])
    return times, values


def preset(fall, stop, again=None):
    if fall >= stop:
        return [0.0, stop], [VLOGIC, VLOGIC]
    if again is not None:
        return ([0.0, fall - EDGE / 2, fall + EDGE / 2, again - EDGE / 2, again + EDGE / 2, stop],
                [VLOGIC, VLOGIC, 0.0, 0.0, VLOGIC, VLOGIC])
    return [0.0, fall - EDGE / 2, fall + EDGE / 2, stop], [VLOGIC, VLOGIC, 0.0, 0.0]


def level(rise, stop, fall=None):
    """A logic level that rises once and may fall again."""
    times, values = [0.0, rise - EDGE / 2, rise + EDGE / 2], [0.0, 0.0, VLOGIC]
    if fall is not None:
        times += [fall - EDGE / 2, fall + EDGE / 2]
        values += [VLOGIC, 0.0]
    return times + [stop], values + [values[-1]]


def clock(rises, stop, low=0.0, high=VLOGIC):
    """A wave that falls half way to its next rise (half a reference period after the last)."""
    falls = [(rise + following) / 2 for rise, following in zip(rises, rises[1:])] + [rises[-1] + T / 2]
    return ramps(rises, falls, low, high, stop)


def dll_shapes(p0, error, nodes, stop, skew=None, pfd_offset=1e-12, drop_p16=(), pfd=True):
    """P0 and P16 at the CML taps, the sixteen converted phases and the PFD inputs."""
    skew = skew or {}
    p16 = [edge + error(m) for m, edge in enumerate(p0) if m > 0 and m not in drop_p16]
    shapes = {"p0": clock(p0, stop, 0.0, 0.3), "p16": clock(p16, stop, 0.0, 0.3)}
    for k in range(1, 17):
        shapes[nodes.phases[k - 1]] = clock([edge + CONVERTER + k * TAP + skew.get(k, 0.0) for edge in p0], stop)
    if pfd:
        shapes[nodes.pfd[0]] = clock([edge + CONVERTER for edge in p0], stop)
        shapes[nodes.pfd[1]] = clock([edge + CONVERTER + pfd_offset for edge in p16], stop)
    return shapes


def sampled(shapes, nodes):
    """The shapes on one time grid, with the CML taps as differential legs."""
    grid = numpy.unique(numpy.concatenate([numpy.array(times) for times, _ in shapes.values()]))
    waves = {"time": grid.tolist()}
    for name, (times, values) in shapes.items():
        waves[name] = numpy.interp(grid, times, values).tolist()
    for tap, (positive, negative) in (("p0", nodes.cml[:2]), ("p16", nodes.cml[2:])):
        leg = waves.pop(tap)
        waves[positive] = leg
        waves[negative] = [0.3 - value for value in leg]
    return waves


def settle_waves(error=settling, skew=None, pfd_offset=1e-12, drop_p16=(), pfd=True, release=PRESET_FALL,
                 preset_again=None, flag_until=None):
    stop = SETTLE_STOP
    shapes = dll_shapes(P0, error, loop.SETTLE_NODES, stop, skew, pfd_offset, drop_p16, pfd)
    if release is not None:
        shapes[loop.PRESET] = preset(release, stop, preset_again)
    shapes["v(run)"] = level(RUN_RISE, stop)
    shapes["v(fast)"] = [0.0, stop], [0.0, 0.0]
    shapes["v(slow)"] = level(PRESET_FALL + 2e-9, stop, flag_until) if flag_until else ([0.0, stop], [0.0, 0.0])
    shapes["v(vctl)"] = [0.0, stop], [0.6, 0.6]
    return sampled(shapes, loop.SETTLE_NODES)


def context_of(tmp_path):
    return types.SimpleNamespace(folder=tmp_path, vlogic=VLOGIC, vdd=1.8)


def settle(tmp_path, waves, wanted=START):
    return dict(loop.settle_figures(context_of(tmp_path), waves, wanted, STEP_T))


@pytest.fixture(scope="module")
def good_settle():
    return settle_waves(skew={7: 4e-12})


def test_settling_run_gives_the_known_figures(tmp_path, good_settle, capsys):
    figures = loop.settle_figures(context_of(tmp_path), good_settle, START, STEP_T)
    count, _ = expected_lock()
    assert figures == [("lock_cycles", count), ("spe_ps", "2.000"), ("interval_err_ps", "4.000")]
    printed = capsys.readouterr().out
    assert "3.000 ps at the PFD inputs" in printed
    assert f"preset released at {PRESET_FALL * 1e9:.2f} ns" in printed
    assert f"start error {START * 1e12:+.1f} ps" in printed
    assert (tmp_path / "phase_error.csv").read_text().startswith("time_ns,error_ps\n")


def test_lock_count_matches_the_settle(tmp_path, good_settle):
    count, _ = expected_lock()
    # 2 + 148 * 0.8 ** k is inside 15 ps from k = 11
    last = max(m for m, edge in enumerate(P0) if edge < STEP_T)
    assert count == last - (RELEASED + 11) + 1
    assert settle(tmp_path, good_settle)["lock_cycles"] == count


def test_a_missing_preset_node_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not saved"):
        settle(tmp_path, settle_waves(release=None))


def test_a_start_error_under_100_ps_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="start error"):
        settle(tmp_path, settle_waves(error=lambda m: settling(m, start=60e-12)))


def test_a_start_error_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="start error"):
        settle(tmp_path, settle_waves(), wanted=-START)


def test_a_negative_start_error_is_acquired(tmp_path):
    waves = settle_waves(error=lambda m: settling(m, start=-START, residual=-2e-12))
    assert settle(tmp_path, waves, wanted=-START)["lock_cycles"] == expected_lock(start=-START, residual=-2e-12)[0]


def test_a_preset_released_after_the_charge_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="after the start charge"):
        settle(tmp_path, settle_waves(release=loop.CHARGE_START + 1e-9))


def test_a_lock_after_the_settled_window_starts_fails(tmp_path):
    factor = settle_factor(INTERVAL_WINDOW[0] + 3e-9)
    waves = settle_waves(error=lambda m: settling(m, factor=factor))
    assert expected_lock(factor=factor)[1] > INTERVAL_WINDOW[0]
    with pytest.raises(measure.MeasureError, match="before the first held cycle"):
        settle(tmp_path, waves)


def test_a_dead_pump_after_the_start_error_shows_no_lock(tmp_path):
    with pytest.raises(measure.MeasureError):
        settle(tmp_path, settle_waves(error=lambda m: settling(m, factor=1.0)))


def test_a_second_preset_is_printed(tmp_path, capsys):
    settle(tmp_path, settle_waves(preset_again=SETTLE_STOP - 2e-9))
    assert "presets again" in capsys.readouterr().out


def test_flags_are_printed(tmp_path, capsys):
    settle(tmp_path, settle_waves(flag_until=PRESET_FALL + 12e-9))
    assert "slow: 1 rises after the release" in capsys.readouterr().out


def test_a_preset_that_never_falls_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        settle(tmp_path, settle_waves(release=SETTLE_STOP + 1e-9))


def test_phase_error_at_the_pfd_needs_its_vectors(tmp_path):
    with pytest.raises(measure.MeasureError, match="not saved"):
        settle(tmp_path, settle_waves(pfd=False))


def test_negative_static_error_is_reported_as_its_size(tmp_path):
    figures = settle(tmp_path, settle_waves(error=lambda m: settling(m, start=-START, residual=-3e-12)),
                     wanted=-START)
    assert figures["spe_ps"] == "3.000"


def test_missing_reference_cycle_ends_the_lock_count(tmp_path):
    count, _ = expected_lock()
    dropped = RELEASED + 40
    figures = settle(tmp_path, settle_waves(drop_p16=(dropped,)))
    last = max(m for m, edge in enumerate(P0) if edge < STEP_T)
    assert figures["lock_cycles"] == last - dropped
    assert figures["lock_cycles"] < count


def test_unsaved_phase_fails(tmp_path, good_settle):
    waves = dict(good_settle)
    del waves[loop.SETTLE_NODES.phases[3]]
    with pytest.raises(measure.MeasureError, match="not saved"):
        settle(tmp_path, waves)


def test_the_settling_run_windows_follow_the_corner_step():
    step = loop.step_time("ss_hot")
    assert loop.windows(step)[0] == (step - loop.SETTLED_SPAN, step)
    assert step > loop.DEFAULT_STEP
    assert loop.step_time("tt") == loop.step_time("ff_cold") == loop.DEFAULT_STEP
    assert loop.settle_stop(100e-9) == pytest.approx(128e-9)


# readiness for the phase step
def slow_settle(amplitude, factor=0.97):
    """The settle above with a slow second mode on top of it."""
    return lambda m: settling(m) + (amplitude * factor ** (m - RELEASED) if m >= RELEASED else 0.0)


def slow_mode_left(amplitude, factor=0.97):
    """Mean of the slow mode over the static error window, which the step leaves unsettled."""
    cycles = [m - RELEASED for m, edge in enumerate(P0) if SETTLED[0] <= edge + 2e-12 < SETTLED[1]]
    return amplitude * sum(factor ** k for k in cycles) / len(cycles)


def printed_distance(output):
    return float(re.search(r"settled value \S+ ps, (\S+) ps away", output).group(1)) * 1e-12


def test_a_step_2_ps_from_the_settled_error_fails(tmp_path, capsys):
    amplitude = 2e-12 / slow_mode_left(1.0)
    with pytest.raises(measure.MeasureError, match="the step is too early"):
        settle(tmp_path, settle_waves(error=slow_settle(amplitude)))
    assert printed_distance(capsys.readouterr().out) == pytest.approx(2e-12, abs=0.1e-12)


def test_a_step_half_a_ps_from_the_settled_error_passes(tmp_path, capsys):
    amplitude = 0.5e-12 / slow_mode_left(1.0)
    settle(tmp_path, settle_waves(error=slow_settle(amplitude)))
    assert printed_distance(capsys.readouterr().out) == pytest.approx(0.5e-12, abs=0.1e-12)


def ringing(amplitude, start=60e-9, period=T):
    """Samples one a cycle that alternate about 1 ps window by window."""
    samples = []
    for m in range(40):
        when = start + m * period + 0.1e-9
        samples.append((when, 1e-12 + amplitude * (-1) ** (m // loop.READY_CYCLES)))
    return samples


def test_ringing_is_judged_by_its_spread():
    settled, distance = loop.step_readiness(ringing(0.4e-12), 100e-9)
    assert distance == pytest.approx(0.8e-12)
    with pytest.raises(measure.MeasureError, match="too early"):
        loop.step_readiness(ringing(0.6e-12), 100e-9)


def test_a_drift_that_grows_is_not_extrapolated():
    samples = [(60.1e-9 + m * T, 0.03e-12 * m ** 2) for m in range(40)]
    with pytest.raises(measure.MeasureError, match="too early"):
        loop.step_readiness(samples, 100e-9)


def test_too_few_samples_before_the_step_fail():
    samples = [(when, error) for when, error in ringing(0.1e-12) if not 75e-9 <= when < 80e-9]
    with pytest.raises(measure.MeasureError, match="only 5 phase error samples"):
        loop.step_readiness(samples, 100e-9)


# lock run
LOCK_P0 = [0.3e-9 + m * T for m in range(round(loop.STOP / T) - 1)]
ENABLE = loop.LOCK_ENABLE + 0.3e-9
RELAUNCH_RISE = 1e-9
# an output edge well inside the static window
MIDDLE_EDGE = RELAUNCH_RISE + 4.3e-9 + 3 * 4e-9


def in_lock(m, start=-10e-12, final=-0.5e-12, factor=0.9):
    """Error of P16 against P0(m) in the lock run: the start error moving back to the settled one."""
    return final + (start - final) * factor ** m


def output_edges(static=4e-9, droop_extra=200e-12, later=4.1875e-9):
    """Rising edges of Q: the off-grid relaunched edge, the static period, then the droop."""
    edges = [RELAUNCH_RISE + 0.37e-9]
    edge = RELAUNCH_RISE + 4.3e-9
    while edge < loop.DROOP:
        edges.append(edge)
        edge += static
    edge = edges[-1] + static + droop_extra
    while edge < loop.STOP - T:
        edges.append(edge)
        edge += later
    return edges


def lock_waves(error=in_lock, q_edges=None, supplies=(-5e-3, -4e-3, -1e-3), tile_rise=0.4e-9, control=(0.61, 0.605),
               enable=ENABLE, drop_p16=(), fast_flag=None):
    stop = loop.STOP
    shapes = dll_shapes(LOCK_P0, error, loop.LOCK_NODES, stop, drop_p16=drop_p16)
    shapes["v(q)"] = clock(output_edges() if q_edges is None else q_edges, stop)
    shapes["v(tile_en)"] = level(tile_rise, stop)
    shapes["v(pfd_en)"] = level(enable, stop) if enable is not None else ([0.0, stop], [0.0, 0.0])
    shapes["v(vctl)"] = [0.0, enable or 0.0, loop.DROOP, stop], [control[0], control[0], control[1], control[1]]
    shapes["v(slow)"] = [0.0, stop], [0.0, 0.0]
    shapes["v(fast)"] = level(fast_flag, stop, fast_flag + 1e-9) if fast_flag else ([0.0, stop], [0.0, 0.0])
    waves = sampled(shapes, loop.LOCK_NODES)
    for rail, current in zip(loop.RAILS, supplies):
        waves[rail] = [current] * len(waves["time"])
    return waves


# the settling run's static error, where in_lock ends
BASE = -0.5e-12


def lock(tmp_path, waves, static_low=4.25e-9, base=BASE):
    return dict(loop.lock_figures(context_of(tmp_path), waves, 1.2, static_low, base))


def test_lock_run_gives_the_known_figures(tmp_path, capsys):
    figures = loop.lock_figures(context_of(tmp_path), lock_waves(), 1.2, 4.25e-9, BASE)
    assert figures == [("interval_err_ps", "0.000"), ("period_ns", "4.0000"), ("droop_first_ps", "200.00"),
                       ("droop_later_ps", "62.50"), ("power_mw", "15.000")]
    printed = capsys.readouterr().out
    # the first sample after the enable compares P16 with P0 of cycle 3
    assert f"first error {in_lock(3) * 1e12:+.2f} ps" in printed
    assert "64.00 taps" in printed


def test_a_lock_run_that_leaves_the_window_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="leaves the lock window"):
        lock(tmp_path, lock_waves(error=lambda m: in_lock(m, start=-25e-12)))


def test_a_lock_run_held_about_a_large_settled_error_passes(tmp_path):
    # ss_hot: settled at +11 ps, started 8 ps early of it, overshooting past +15 ps on its way back
    figures = lock(tmp_path, lock_waves(error=lambda m: 11e-12 + (-8e-12 + 12e-12 * (1 - 0.9 ** m)) * 0.97 ** m),
                   base=11e-12)
    assert figures["period_ns"] == "4.0000"


def test_a_lock_detector_flag_in_the_lock_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="raised v\\(fast\\)"):
        lock(tmp_path, lock_waves(fast_flag=12e-9))


def test_a_lock_run_started_with_the_wrong_sign_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="first error"):
        lock(tmp_path, lock_waves(error=lambda m: in_lock(m, start=8e-12)))


def test_a_lock_run_that_does_not_correct_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no correction"):
        lock(tmp_path, lock_waves(error=lambda m: -10e-12))


def test_a_lock_run_that_corrects_away_from_zero_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        lock(tmp_path, lock_waves(error=lambda m: -6e-12 - 0.3e-12 * m if m < 20 else -12e-12))


def test_a_control_that_moves_the_wrong_way_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        lock(tmp_path, lock_waves(control=(0.605, 0.61)))


def test_a_lock_run_with_no_enable_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="never enabled"):
        lock(tmp_path, lock_waves(enable=None))


def test_a_missing_reference_cycle_in_the_lock_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no phase error sample"):
        lock(tmp_path, lock_waves(drop_p16=(12,)))


def test_power_without_the_tile_clock_buffer_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="tile_en"):
        lock(tmp_path, lock_waves(tile_rise=loop.POWER_WINDOW[0] + 2e-9))


def test_doubled_period_is_reported_or_fails(tmp_path):
    waves = lock_waves(q_edges=output_edges(static=8e-9, droop_extra=200e-12, later=8.375e-9))
    try:
        figures = lock(tmp_path, waves)
    except measure.MeasureError:
        return
    assert figures["period_ns"] == "8.0000"


def test_halved_period_is_reported_or_fails(tmp_path):
    waves = lock_waves(q_edges=output_edges(static=2e-9, droop_extra=100e-12, later=2.09375e-9))
    try:
        figures = lock(tmp_path, waves)
    except measure.MeasureError:
        return
    assert figures["period_ns"] == "2.0000"
    assert float(figures["droop_later_ps"]) > 2000


def test_missing_output_edge_before_the_droop_fails(tmp_path):
    edges = [edge for edge in output_edges() if abs(edge - MIDDLE_EDGE) > 1e-12]
    assert len(edges) == len(output_edges()) - 1
    with pytest.raises(measure.MeasureError):
        lock(tmp_path, lock_waves(q_edges=edges))


def test_missing_output_edge_in_the_droop_fails(tmp_path):
    edges = output_edges()
    droop_edge = next(edge for edge in edges if edge > loop.DROOP)
    with pytest.raises(measure.MeasureError):
        lock(tmp_path, lock_waves(q_edges=[edge for edge in edges if edge != droop_edge]))


def test_period_off_the_grid_fails(tmp_path):
    shifted = [edge + 8e-12 if abs(edge - MIDDLE_EDGE) < 1e-12 else edge for edge in output_edges()]
    with pytest.raises(measure.MeasureError):
        lock(tmp_path, lock_waves(q_edges=shifted))


def test_period_within_the_grid_tolerance_passes(tmp_path):
    shifted = [edge + 5e-12 if abs(edge - MIDDLE_EDGE) < 1e-12 else edge for edge in output_edges()]
    assert lock(tmp_path, lock_waves(q_edges=shifted))["period_ns"] == "4.0000"


def test_dead_supply_current_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        lock(tmp_path, lock_waves(supplies=(-5e-3, 0.0, -1e-3)))


def test_unsaved_output_fails(tmp_path):
    waves = lock_waves()
    del waves["v(q)"]
    with pytest.raises(measure.MeasureError, match="not saved"):
        lock(tmp_path, waves)


def test_the_row_takes_the_worse_interval_of_the_two_runs(capsys):
    settling = [("lock_cycles", 40), ("spe_ps", "1.000"), ("interval_err_ps", "1.838")]
    locked = [("interval_err_ps", "3.793"), ("period_ns", "4.0008")]
    assert loop.worse_interval(settling, locked) == [("lock_cycles", 40), ("spe_ps", "1.000"), ("period_ns", "4.0008"),
                                                     ("interval_err_ps", "3.793")]
    assert "takes the lock run's" in capsys.readouterr().out
    assert dict(loop.worse_interval([("interval_err_ps", "12.173")], locked))["interval_err_ps"] == "12.173"


def test_a_lock_run_judged_from_its_settled_error(tmp_path):
    # against a settled error of +8 ps these waves start about 11 ps early of it and move away
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        lock(tmp_path, lock_waves(error=lambda m: in_lock(m, start=-2e-12, final=-6e-12)), base=8e-12)


def test_the_settled_state_is_the_static_window(good_settle):
    error, control = loop.settled_state(good_settle, STEP_T)
    assert error == pytest.approx(2e-12, abs=1e-15)
    assert control == pytest.approx(0.6)


def test_the_lock_run_starts_on_the_long_side_of_the_slope():
    # -8 ps (a line that short) needs more control than the lock, by 8 ps over K_line
    assert loop.lock_control(0.6, 1.4e-9) == pytest.approx(0.6 + 8e-12 / 1.4e-9)


def test_the_lock_deck_starts_the_filter_at_the_lock_control():
    deck = loop.lock_deck(100, {"vpre": 0.62, "vbn": 1.0}, 0.6071)
    assert ".ic v(vctl)=0.6071 v(xdut.xdll.xfilter.xcf.1)=0.6071" in deck
    assert "xpreset_tie preset vbench 0 sg13g2_tielo" in deck
    assert "27.000n {vtile} 28.000n {vtile - 0.1}" in deck


# ctrl.settled_periods, as the controller bench uses it

def test_settled_periods_skip_the_relaunched_edge():
    edges = [0.5e-9, 9.3e-9, 13.3e-9, 17.3e-9, 21.55e-9]
    assert ctrl.settled_periods(edges, 9e-9) == pytest.approx([4e-9, 4.25e-9])


def test_settled_periods_show_a_missing_edge_as_a_long_period():
    edges = [9.3e-9, 13.3e-9, 21.3e-9, 25.3e-9]
    assert max(ctrl.settled_periods(edges, 9e-9)) == pytest.approx(8e-9)


def test_settled_periods_need_three_edges_after_the_relaunch():
    with pytest.raises(measure.MeasureError):
        ctrl.settled_periods([0.5e-9, 9.3e-9, 13.3e-9], 9e-9)
    with pytest.raises(measure.MeasureError):
        ctrl.settled_periods([], 9e-9)


# phase step and the model
STEP_INDEX = next(m for m, edge in enumerate(P0) if edge >= STEP_T)


def first_order(beta, start=10e-12, base=2e-12, shift=loop.PHASE_STEP, sign=1.0):
    """Error of a first-order DLL with its own beta: settle from the release, then the phase step."""
    def error(m):
        if m < STEP_INDEX:
            return settling(m, start=start, residual=base, factor=1 - beta)
        if m == STEP_INDEX:
            return base - shift
        return base + sign * beta * shift * (1 - beta) ** (m - STEP_INDEX - 1)
    return error


def model_params(beta):
    from model import params
    return params.Params(beta=beta, replica=params.linear_replica(0.55e-9, 62e-12, 6.2e-12))


def compare(tmp_path, error, beta_model=0.1):
    return dict(loop.compare_with_model(context_of(tmp_path), settle_waves(error=error), model_params(beta_model),
                                        STEP_T))


def test_model_with_the_loop_own_beta_agrees(tmp_path, capsys):
    assert float(compare(tmp_path, first_order(0.1))["model_err_pct"]) < 0.5
    assert "beta 0.1000" in capsys.readouterr().out
    assert (tmp_path / "model_error.csv").read_text().startswith("time_ns,transistors_ps,model_ps\n")


def test_doubled_beta_is_a_large_model_error(tmp_path):
    # transistors at beta 0.2, model at 0.1: |0.1 - 0.2| / 0.2
    assert float(compare(tmp_path, first_order(0.2))["model_err_pct"]) == pytest.approx(50, abs=0.5)


def test_halved_beta_is_a_large_model_error(tmp_path):
    assert float(compare(tmp_path, first_order(0.05, start=2e-12))["model_err_pct"]) == pytest.approx(100, abs=1)


def test_correction_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        compare(tmp_path, first_order(0.1, sign=-1.0))


def test_uncorrected_error_fails(tmp_path):
    # the line moves once and the loop never takes the error back
    def error(m):
        if m == STEP_INDEX:
            return 2e-12 - loop.PHASE_STEP
        return 2e-12 + (5e-12 if m > STEP_INDEX else 0.0)
    with pytest.raises(measure.MeasureError, match="does not decay"):
        compare(tmp_path, error)


def test_dead_loop_after_the_step_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="too small to fit"):
        compare(tmp_path, first_order(0.0001, start=2e-12))


def test_late_line_in_the_model_follows_a_late_transistor_line(tmp_path):
    import dataclasses
    late = (0.0, 0.0, 0.3, 0.8, 1.1, 1.05)
    model = dataclasses.replace(model_params(0.1), line_response=late)
    from model import dll
    reference = dll.response(model, 0.0, len(P0), {STEP_INDEX: loop.PHASE_STEP})

    def error(m):
        return 2e-12 + reference[m]
    context = context_of(tmp_path)
    waves = settle_waves(error=error)
    figures = dict(loop.compare_with_model(context, waves, model, STEP_T))
    assert float(figures["model_err_pct"]) < 1
    # the same transistors against a model whose line follows at once
    assert float(dict(loop.compare_with_model(context, waves, model_params(0.1), STEP_T))["model_err_pct"]) > 20


def test_step_that_is_not_seen_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="phase step shows"):
        compare(tmp_path, first_order(0.1, shift=-loop.PHASE_STEP))


def test_missing_cycle_after_the_step_fails(tmp_path):
    waves = settle_waves(error=first_order(0.1), drop_p16=(STEP_INDEX + 3,))
    with pytest.raises(measure.MeasureError, match="no phase error sample"):
        loop.compare_with_model(context_of(tmp_path), waves, model_params(0.1), STEP_T)


def test_fit_of_a_known_tail():
    tail = [0.15 * 100e-12 * 0.85 ** k for k in range(loop.STEP_CYCLES)]
    beta, residual = loop.fit_beta(model_params(0.1), tail)
    assert beta == pytest.approx(0.15, abs=1e-5)
    assert residual < 1e-15


def test_late_transistor_line_is_fitted_with_the_measured_response(tmp_path, capsys):
    import dataclasses
    from model import dll
    late = (0.02, -0.01, 0.07, 0.4, 0.75, 0.95, 1.04, 1.05, 1.03, 1.01)
    transistors = dll.response(dataclasses.replace(model_params(0.08), line_response=late), 0.0, len(P0),
                               {STEP_INDEX: loop.PHASE_STEP})
    model = dataclasses.replace(model_params(0.1), line_response=late)
    figures = dict(loop.compare_with_model(context_of(tmp_path), settle_waves(error=lambda m: 2e-12 + transistors[m]),
                                           model, STEP_T))
    # |0.1 - 0.08| / 0.08
    assert float(figures["model_err_pct"]) == pytest.approx(25, abs=0.2)
    assert "beta 0.0800 fits" in capsys.readouterr().out


def test_code_starts_at_the_reset_code_and_is_written_once():
    import decks
    lines = decks.code_sources(61, written=1e-9).splitlines()
    for bit, line in enumerate(lines):
        reset, code = (decks.RESET_CODE >> bit) & 1, (61 >> bit) & 1
        if reset == code:
            assert line.endswith(f"{{vlogic * {code}}}")
        else:
            levels = line.split("pwl(")[1].rstrip(")").split()[1::2]
            assert levels == [("{vlogic}" if reset else "0")] * 2 + ["{vlogic}" if code else "0"]


def test_tail_of_two_time_constants_is_flagged(tmp_path, capsys):
    # a correction that reaches the line late rises to a peak before it decays
    def error(m):
        if m < STEP_INDEX:
            return 2e-12
        if m == STEP_INDEX:
            return 2e-12 - loop.PHASE_STEP
        k = m - STEP_INDEX - 1
        return 2e-12 + 10e-12 * (1 - 0.6 ** k) * 0.85 ** k
    compare(tmp_path, error)
    assert "follows the transistors' tail only" in capsys.readouterr().out


def test_centred_code_keeps_the_period_and_moves_off_the_boundary(capsys):
    from model import period as model_period
    params = model_params(0.1)
    searched = 100
    chosen = loop.centred(params, searched, 1.2)
    assert model_period.period(params, chosen, 1.2) == model_period.period(params, searched, 1.2)
    printed = capsys.readouterr().out
    margin = float(printed.split("half periods ")[1].split(" ps")[0])
    # a linear replica of 6.2 ps a code puts the best code within half a step of mid-tap (31.25 ps)
    assert margin >= 28
