import pathlib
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
STOP = loop.STOP
CONVERTER = 0.1e-9
# an output edge well inside the static window
MIDDLE_EDGE = loop.RELEASE + 144.3e-9

# reference edges at the line's input, one a nanosecond
P0 = [0.3e-9 + m * T for m in range(round(STOP / T) - 1)]
# the first cycle that the start charge moves
RELEASED = next(m for m, edge in enumerate(P0) if edge >= loop.CHARGE_START)
PRESET_FALL = loop.RELEASE + 0.2e-9
START = 150e-12
PRESET_ERROR = 6e-12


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
    last = max(m for m, edge in enumerate(P0) if edge < loop.DROOP)
    return last - first + 1, P0[first]


RUN_RISE = loop.RELEASE + 40e-9
RELAUNCH_RISE = RUN_RISE + 8e-9


def settle_factor(lock_time, residual=2e-12, start=START):
    """Per-cycle factor of a settle that first comes within the lock window at lock_time."""
    cycles = round((lock_time - P0[RELEASED]) / T) - 0.5
    return ((loop.LOCK_WINDOW - residual) / (start - residual)) ** (1 / cycles)


def output_edges(static=4e-9, droop_extra=200e-12, later=4.1875e-9):
    """Rising edges of Q: the off-grid relaunched edge, the static period, then the droop."""
    edges = [RELAUNCH_RISE + 0.37e-9]
    edge = RELAUNCH_RISE + 4.3e-9
    while edge < loop.DROOP:
        edges.append(edge)
        edge += static
    edge = edges[-1] + static + droop_extra
    while edge < STOP - T:
        edges.append(edge)
        edge += later
    return edges


def ramps(rises, falls, low, high):
    """Breakpoints of a trapezoid wave whose midpoints cross at the given times."""
    events = sorted([(time, high) for time in rises] + [(time, low) for time in falls])
    times, values = [0.0], [low]
    for time, level in events:
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [values[-1], level]
    times.append(STOP)
    values.append(values[-1])
    return times, values


def preset(fall, again=None):
    if fall >= STOP:
        return [0.0, STOP], [VLOGIC, VLOGIC]
    if again is not None:
        return ([0.0, fall - EDGE / 2, fall + EDGE / 2, again - EDGE / 2, again + EDGE / 2, STOP],
                [VLOGIC, VLOGIC, 0.0, 0.0, VLOGIC, VLOGIC])
    return [0.0, fall - EDGE / 2, fall + EDGE / 2, STOP], [VLOGIC, VLOGIC, 0.0, 0.0]


def level(rise, fall=None):
    """A logic level that rises once and may fall again."""
    times, values = [0.0, rise - EDGE / 2, rise + EDGE / 2], [0.0, 0.0, VLOGIC]
    if fall is not None:
        times += [fall - EDGE / 2, fall + EDGE / 2]
        values += [VLOGIC, 0.0]
    return times + [STOP], values + [values[-1]]


def clock(rises, low=0.0, high=VLOGIC):
    """A wave that falls half way to its next rise (half a reference period after the last)."""
    falls = [(rise + following) / 2 for rise, following in zip(rises, rises[1:])] + [rises[-1] + T / 2]
    return ramps(rises, falls, low, high)


def synthetic_waves(error=settling, q_edges=None, skew=None, pfd_offset=1e-12, drop_p16=(), pfd=True,
                    supplies=(-5e-3, -4e-3, -1e-3), release=PRESET_FALL, preset_again=None, run_fall=None,
                    flag_until=None, tile_rise=RELAUNCH_RISE + 24e-9):
    skew = skew or {}
    q_edges = output_edges() if q_edges is None else q_edges
    p16 = [edge + error(m) for m, edge in enumerate(P0) if m > 0 and m not in drop_p16]
    shapes = {
        "p0": clock(P0, 0.0, 0.3),
        "p16": clock(p16, 0.0, 0.3),
        "v(q)": clock(q_edges),
    }
    if release is not None:
        shapes[loop.PRESET] = preset(release, preset_again)
    shapes["v(run)"] = level(RUN_RISE, run_fall)
    shapes["v(relaunch)"] = level(RELAUNCH_RISE, RELAUNCH_RISE + 8e-9)
    shapes["v(fast)"] = [0.0, STOP], [0.0, 0.0]
    shapes["v(tile_en)"] = level(tile_rise)
    shapes["v(slow)"] = level(PRESET_FALL + 2e-9, flag_until) if flag_until else ([0.0, STOP], [0.0, 0.0])
    for k in range(1, 17):
        shapes[loop.PHASES[k - 1]] = clock([edge + CONVERTER + k * TAP + skew.get(k, 0.0) for edge in P0])
    if pfd:
        shapes[loop.PFD_INPUTS[0]] = clock([edge + CONVERTER for edge in P0])
        shapes[loop.PFD_INPUTS[1]] = clock([edge + CONVERTER + pfd_offset for edge in p16])

    grid = numpy.unique(numpy.concatenate([numpy.array(times) for times, _ in shapes.values()]))
    waves = {"time": grid.tolist()}
    for name, (times, values) in shapes.items():
        waves[name] = numpy.interp(grid, times, values).tolist()

    # differential CML legs
    for tap in ("p0", "p16"):
        positive = waves.pop(tap)
        waves[f"v(xdut.xdll.{tap}p)"] = positive
        waves[f"v(xdut.xdll.{tap}n)"] = [0.3 - value for value in positive]
    for rail, current in zip(("i(vdda)", "i(vddl)", "i(vtile)"), supplies):
        waves[rail] = [current] * len(grid)
    return waves


def analyse(tmp_path, waves, static_low=4.25e-9, wanted=START):
    context = types.SimpleNamespace(folder=tmp_path, vlogic=VLOGIC, vdd=1.8)
    return dict(loop.analyse(context, waves, 1.2, static_low, wanted))


@pytest.fixture(scope="module")
def good_waves():
    return synthetic_waves(skew={7: 4e-12})


def test_analyse_gives_the_known_figures(tmp_path, good_waves, capsys):
    figures = loop.analyse(types.SimpleNamespace(folder=tmp_path, vlogic=VLOGIC, vdd=1.8), good_waves, 1.2, 4.25e-9,
                           START)
    count, _ = expected_lock()
    assert [name for name, _ in figures] == ["lock_cycles", "period_ns", "spe_ps", "interval_err_ps",
                                             "droop_first_ps", "droop_later_ps", "power_mw"]
    assert dict(figures) == {
        "lock_cycles": count,
        "period_ns": "4.0000",
        "spe_ps": "2.000",
        "interval_err_ps": "4.000",
        "droop_first_ps": "200.00",
        "droop_later_ps": "62.50",
        "power_mw": "15.000",
    }
    printed = capsys.readouterr().out
    assert "3.000 ps at the PFD inputs" in printed
    assert f"preset released at {PRESET_FALL * 1e9:.2f} ns" in printed
    assert f"start error {START * 1e12:+.1f} ps" in printed
    assert (tmp_path / "phase_error.csv").read_text().startswith("time_ns,error_ps\n")


def test_lock_count_matches_the_settle(tmp_path, good_waves):
    count, _ = expected_lock()
    # 2 + 148 * 0.8 ** k is inside 15 ps from k = 11
    last = max(m for m, edge in enumerate(P0) if edge < loop.DROOP)
    assert count == last - (RELEASED + 11) + 1
    assert analyse(tmp_path, good_waves)["lock_cycles"] == count


def test_a_missing_preset_node_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not saved"):
        analyse(tmp_path, synthetic_waves(release=None))


def test_a_start_error_under_100_ps_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="start error"):
        analyse(tmp_path, synthetic_waves(error=lambda m: settling(m, start=60e-12)))


def test_a_start_error_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="start error"):
        analyse(tmp_path, synthetic_waves(), wanted=-START)


def test_a_negative_start_error_is_acquired(tmp_path):
    waves = synthetic_waves(error=lambda m: settling(m, start=-START, residual=-2e-12))
    assert analyse(tmp_path, waves, wanted=-START)["lock_cycles"] == expected_lock(start=-START, residual=-2e-12)[0]


def test_a_preset_released_after_the_charge_fails(tmp_path):
    waves = synthetic_waves(release=loop.CHARGE_START + 1e-9)
    with pytest.raises(measure.MeasureError, match="after the start charge"):
        analyse(tmp_path, waves)


def test_a_lock_after_the_settled_window_starts_fails(tmp_path):
    factor = settle_factor(loop.INTERVAL_WINDOW[0] + 3e-9)
    waves = synthetic_waves(error=lambda m: settling(m, factor=factor))
    assert expected_lock(factor=factor)[1] > loop.INTERVAL_WINDOW[0]
    with pytest.raises(measure.MeasureError, match="before the first held cycle"):
        analyse(tmp_path, waves)


def test_a_dead_pump_after_the_start_error_shows_no_lock(tmp_path):
    waves = synthetic_waves(error=lambda m: settling(m, factor=1.0))
    with pytest.raises(measure.MeasureError):
        analyse(tmp_path, waves)


def test_a_second_preset_is_printed(tmp_path, capsys):
    analyse(tmp_path, synthetic_waves(preset_again=STOP - 2e-9))
    assert "presets again" in capsys.readouterr().out


def test_flags_are_printed(tmp_path, capsys):
    analyse(tmp_path, synthetic_waves(flag_until=PRESET_FALL + 12e-9))
    assert "slow: 1 rises after the release" in capsys.readouterr().out


def test_power_without_the_tile_clock_buffer_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="tile_en"):
        analyse(tmp_path, synthetic_waves(tile_rise=loop.POWER_WINDOW[0] + 2e-9))


def test_an_output_stopped_by_the_logic_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="stopped the output"):
        analyse(tmp_path, synthetic_waves(run_fall=loop.DROOP + 5e-9))


def test_a_preset_that_never_falls_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        analyse(tmp_path, synthetic_waves(release=STOP + 1e-9))


def test_phase_error_at_the_pfd_needs_its_vectors(tmp_path):
    with pytest.raises(measure.MeasureError, match="not saved"):
        analyse(tmp_path, synthetic_waves(pfd=False))


def test_negative_static_error_is_reported_as_its_size(tmp_path):
    figures = analyse(tmp_path, synthetic_waves(error=lambda m: settling(m, start=-START, residual=-3e-12)),
                      wanted=-START)
    assert figures["spe_ps"] == "3.000"


def test_doubled_period_is_reported_or_fails(tmp_path):
    waves = synthetic_waves(q_edges=output_edges(static=8e-9, droop_extra=200e-12, later=8.375e-9))
    try:
        figures = analyse(tmp_path, waves)
    except measure.MeasureError:
        return
    assert figures["period_ns"] == "8.0000"


def test_halved_period_is_reported_or_fails(tmp_path):
    waves = synthetic_waves(q_edges=output_edges(static=2e-9, droop_extra=100e-12, later=2.09375e-9))
    try:
        figures = analyse(tmp_path, waves)
    except measure.MeasureError:
        return
    assert figures["period_ns"] == "2.0000"
    assert float(figures["droop_later_ps"]) > 2000


def test_missing_output_edge_before_the_droop_fails(tmp_path):
    edges = [edge for edge in output_edges() if abs(edge - MIDDLE_EDGE) > 1e-12]
    with pytest.raises(measure.MeasureError):
        analyse(tmp_path, synthetic_waves(q_edges=edges))


def test_missing_output_edge_in_the_droop_fails(tmp_path):
    edges = output_edges()
    droop_edge = next(edge for edge in edges if edge > loop.DROOP)
    with pytest.raises(measure.MeasureError):
        analyse(tmp_path, synthetic_waves(q_edges=[edge for edge in edges if edge != droop_edge]))


def test_period_off_the_grid_fails(tmp_path):
    shifted = [edge + 8e-12 if abs(edge - MIDDLE_EDGE) < 1e-12 else edge for edge in output_edges()]
    with pytest.raises(measure.MeasureError):
        analyse(tmp_path, synthetic_waves(q_edges=shifted))


def test_period_within_the_grid_tolerance_passes(tmp_path):
    shifted = [edge + 5e-12 if abs(edge - MIDDLE_EDGE) < 1e-12 else edge for edge in output_edges()]
    assert analyse(tmp_path, synthetic_waves(q_edges=shifted))["period_ns"] == "4.0000"


def test_too_few_periods_after_a_late_lock_fails(tmp_path):
    factor = settle_factor(loop.INTERVAL_WINDOW[0] - 4e-9)
    waves = synthetic_waves(error=lambda m: settling(m, factor=factor))
    _, locked = expected_lock(factor=factor)
    assert loop.INTERVAL_WINDOW[0] > locked > loop.DROOP - loop.LEAST_PERIODS * 4e-9
    with pytest.raises(measure.MeasureError, match="output periods"):
        analyse(tmp_path, waves)


def test_dead_supply_current_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        analyse(tmp_path, synthetic_waves(supplies=(-5e-3, 0.0, -1e-3)))


def test_missing_reference_cycle_ends_the_lock_count(tmp_path):
    count, _ = expected_lock()
    dropped = RELEASED + 40
    figures = analyse(tmp_path, synthetic_waves(drop_p16=(dropped,)))
    last = max(m for m, edge in enumerate(P0) if edge < loop.DROOP)
    assert figures["lock_cycles"] == last - dropped
    assert figures["lock_cycles"] < count


def test_unsaved_vector_fails(tmp_path, good_waves):
    waves = dict(good_waves)
    del waves["v(q)"]
    with pytest.raises(measure.MeasureError):
        analyse(tmp_path, waves)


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
STEP_INDEX = next(m for m, edge in enumerate(P0) if edge >= loop.STEP)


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
    context = types.SimpleNamespace(folder=tmp_path, vlogic=VLOGIC, vdd=1.8)
    return dict(loop.compare_with_model(context, synthetic_waves(error=error), model_params(beta_model)))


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
    context = types.SimpleNamespace(folder=tmp_path, vlogic=VLOGIC, vdd=1.8)
    waves = synthetic_waves(error=error)
    figures = dict(loop.compare_with_model(context, waves, model))
    assert float(figures["model_err_pct"]) < 1
    # the same transistors against a model whose line follows at once
    assert float(dict(loop.compare_with_model(context, waves, model_params(0.1)))["model_err_pct"]) > 20


def test_step_that_is_not_seen_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="phase step shows"):
        compare(tmp_path, first_order(0.1, shift=-loop.PHASE_STEP))


def test_missing_cycle_after_the_step_fails(tmp_path):
    context = types.SimpleNamespace(folder=tmp_path, vlogic=VLOGIC, vdd=1.8)
    waves = synthetic_waves(error=first_order(0.1), drop_p16=(STEP_INDEX + 3,))
    with pytest.raises(measure.MeasureError, match="no phase error sample"):
        loop.compare_with_model(context, waves, model_params(0.1))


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
    figures = dict(loop.compare_with_model(types.SimpleNamespace(folder=tmp_path, vlogic=VLOGIC, vdd=1.8),
                                           synthetic_waves(error=lambda m: 2e-12 + transistors[m]), model))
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
