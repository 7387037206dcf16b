import dataclasses
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import dll, params, period, search  # noqa: E402

TAP = 62.5e-12


def flat(**changes):
    return dataclasses.replace(params.typical(), **changes)


# DLL recursion

def test_error_shrinks_by_one_minus_beta():
    model = dll.Dll(flat(beta=0.1, preset_error=-80e-12))
    errors = [model.preset()] + [model.cycle(True) for _ in range(5)]
    for before, after in zip(errors, errors[1:]):
        assert after == pytest.approx(0.9 * before, rel=1e-9)


def test_line_that_follows_at_once_matches_the_plain_recursion():
    plain = dll.Dll(flat(beta=0.1, preset_error=-80e-12))
    immediate = dll.Dll(flat(beta=0.1, preset_error=-80e-12, line_response=(1.0,)))
    first = [plain.preset()] + [plain.cycle(True) for _ in range(6)]
    second = [immediate.preset()] + [immediate.cycle(True) for _ in range(6)]
    assert second == pytest.approx(first, rel=1e-12)


def test_late_line_takes_the_correction_two_cycles_on():
    model = dll.Dll(flat(beta=0.1, line_response=(0.0, 0.0, 1.0)))
    model.enabled = True
    model.force_delay(1.1e-9)
    errors = [model.cycle(True) for _ in range(4)]
    # nothing moves for two cycles, then the first correction lands whole
    assert errors[0] == pytest.approx(100e-12) and errors[1] == pytest.approx(100e-12)
    assert errors[2] == pytest.approx(90e-12)
    assert errors[3] == pytest.approx(80e-12)


def test_slow_line_is_corrected_downwards():
    model = dll.Dll(flat(beta=0.2))
    model.force_delay(1.1e-9)
    assert model.cycle(True) == pytest.approx(0.8 * 100e-12, rel=1e-9)


def test_pump_offset_sets_static_error():
    model = dll.Dll(flat(beta=0.1, pump_offset=0.2e-12))
    model.preset()
    for _ in range(400):
        error = model.cycle(True)
    assert error == pytest.approx(2e-12, rel=1e-3)


def test_disabled_loop_holds():
    model = dll.Dll(flat())
    start = model.preset()
    assert model.cycle(False) == start


def test_clamps_and_flags():
    model = dll.Dll(flat(beta=0.9))
    model.force_delay(1.6e-9)
    model.cycle(True)
    assert model.delay <= model.params.clamp_max
    model.force_delay(1.0e-9 + 3 * TAP)
    assert model.slow and not model.fast
    model.force_delay(1.0e-9 - 3 * TAP)
    assert model.fast and not model.slow
    model.force_delay(1.0e-9 + TAP)
    assert not model.slow and not model.fast


def test_short_preset_pairs_wrong_edges_and_runs_fast():
    model = dll.Dll(flat())
    model.force_delay(0.3e-9)
    for _ in range(100):
        model.cycle(True)
    assert model.delay == pytest.approx(model.params.clamp_min)
    assert model.fast


def test_bandwidth_from_beta():
    assert params.bandwidth(0.118) / 1e6 == pytest.approx(19.97, abs=0.02)
    assert params.bandwidth(0.09) / 1e6 == pytest.approx(15.01, abs=0.02)
    assert params.bandwidth(0.236) > 1.9 * params.bandwidth(0.118)
    with pytest.raises(ValueError):
        params.bandwidth(0.0)
    with pytest.raises(ValueError):
        params.bandwidth(1.2)


# period synthesis

def with_delay(d_s):
    return flat(replica=(d_s,) * (params.TOP_CODE + 1), replica_skew=0.0, d_o=0.2e-9, aperture=5e-12)


def test_sixty_four_taps_at_four_ns():
    # (D_s + D_o) of 25.5 taps rounds up to 26, and L = 6 makes 32 a half period
    model = with_delay(25.5 * TAP - 0.2e-9)
    assert period.period(model, 0) == pytest.approx(64 * TAP, rel=1e-12)
    assert period.Synth(model, 0).half_period(1) == pytest.approx(32 * TAP, rel=1e-12)


def test_doubled_and_halved_delays_miss_sixty_four():
    assert period.period(with_delay(2 * (25.5 * TAP - 0.2e-9)), 0) > 80 * TAP
    assert period.period(with_delay(0.5 * (25.5 * TAP - 0.2e-9)), 0) < 50 * TAP


def test_one_tap_more_near_a_boundary():
    assert period.period(with_delay(26 * TAP - 0.2e-9 - 1e-12), 0) == pytest.approx(66 * TAP)
    assert period.period(with_delay(26 * TAP - 0.2e-9 - 20e-12), 0) == pytest.approx(64 * TAP)


def test_low_tile_supply_lengthens_the_period():
    model = params.typical()
    assert period.period(model, 100, 0.9) > period.period(model, 100, 1.2)
    with pytest.raises(ValueError):
        period.period(model, params.TOP_CODE + 1)


# search

def table_counts(offset=0):
    return lambda code: 2000 - 3 * code + offset


def test_search_finds_known_code():
    counts = table_counts()
    code, count, ok = search.search(counts, counts(217))
    assert (code, count, ok) == (217, counts(217), True)


def test_search_takes_nearest_between_codes():
    counts = lambda code: 2000 - 4 * code
    assert search.search(counts, counts(300) - 1)[0] == 300
    assert search.search(counts, counts(300) - 3)[0] == 301


def test_search_out_of_reach_reports_nearest():
    counts = table_counts()
    assert search.search(counts, 5000) == (0, 2000, False)
    assert search.search(counts, 10) == (params.TOP_CODE, counts(params.TOP_CODE), False)


def test_search_on_typical_model_gives_four_ns():
    model = params.typical()
    target = search.count_for_period(4e-9)
    assert target == 512
    code, _, ok = search.search(lambda c: search.count_for_period(period.period(model, c, 1.2)), target)
    assert ok
    assert abs(period.period(model, code, 1.2) - 4e-9) <= TAP


def test_count_for_period():
    assert search.count_for_period(2e-9) == 1024
    assert search.count_for_period(8e-9) == 256


# jitter

from model import jitter  # noqa: E402


def test_edge_sigma_from_a_flat_sensitivity():
    # h = 1 ps/fC over 50 ps, 1e-11 A/sqrt(Hz): variance 0.5e-22 * 1e-6 * 50e-12
    sigma = jitter.edge_sigma([1e-12 / 1e-15] * 50, 1e-12, 1e-11)
    assert sigma == pytest.approx(math.sqrt(0.5e-22 * 1e6 * 50e-12), rel=1e-9)
    assert jitter.edge_sigma([2e3] * 50, 1e-12, 1e-11) == pytest.approx(2 * sigma)


def test_period_jitter_sums_in_quadrature():
    assert jitter.period_jitter({"a": 3e-12, "b": 4e-12}) == pytest.approx(math.sqrt(2) * 5e-12)
    assert jitter.period_jitter({"a": 3e-12, "b": 4e-12}) == jitter.period_jitter({"b": 4e-12, "a": 3e-12})
    assert jitter.period_jitter({"cell": 1e-12}, {"cell": 4}) == pytest.approx(math.sqrt(2) * 2e-12)


def test_edge_sigma_rejects_missing_input():
    with pytest.raises(ValueError):
        jitter.edge_sigma([], 1e-12, 1e-11)
    with pytest.raises(ValueError):
        jitter.edge_sigma([1.0], 0.0, 1e-11)


# lost pulse, relaunch and the single-edge rule

from model import pulse  # noqa: E402


def running(code=218):
    output = pulse.Output(params.typical(), code, 1.2)
    output.start(0.0)
    output.relaunch(10e-9)
    output.advance(60e-9)
    return output


def periods_after(output, start):
    rises = [time for time in output.rising_edges() if time > start]
    return [later - earlier for earlier, later in zip(rises, rises[1:])]


def test_running_output_has_the_synthesised_period():
    output = running()
    expected = period.period(output.params, 218, 1.2)
    assert periods_after(output, 15e-9) == pytest.approx([expected] * len(periods_after(output, 15e-9)))


def test_lost_pulse_stops_until_relaunch():
    output = running()
    output.lose(61e-9)
    output.advance(200e-9)
    assert all(time < 61e-9 for time, _ in output.edges)
    output.relaunch(201e-9)
    output.advance(260e-9)
    assert periods_after(output, 210e-9) == pytest.approx([period.period(output.params, 218, 1.2)] * len(periods_after(output, 210e-9)))


def test_second_edge_dies_within_a_half_period():
    output = running()
    output.glitch(61e-9)
    output.advance(61e-9 + 2e-9)
    assert len(output.flight) <= 1
    output.advance(120e-9)
    later = periods_after(output, 70e-9)
    assert later and all(value == pytest.approx(period.period(output.params, 218, 1.2)) for value in later)


def test_relaunch_while_running_keeps_one_edge():
    output = running()
    output.relaunch(61.3e-9)
    output.advance(120e-9)
    assert len(output.flight) == 1
    later = periods_after(output, 70e-9)
    assert all(value == pytest.approx(period.period(output.params, 218, 1.2)) for value in later)


def test_stop_holds_q_low():
    output = running()
    output.stop(61e-9)
    output.advance(100e-9)
    assert output.q == 0
    assert all(time <= 61e-9 for time, _ in output.edges)


# bench measurements

import importlib.util  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
_spec = importlib.util.spec_from_file_location(
    "model_bench", pathlib.Path(__file__).resolve().parent.parent / "benches/model_fit.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
import measure  # noqa: E402


def line_points(voltages, delay_at, drift=0.0):
    return [(v, delay_at(v), 150e-6, 1.0, 0.7, 1.8, 1.5, drift) for v in voltages]


def test_lock_point_of_a_straight_line():
    points = line_points([0.6, 0.7, 0.8], lambda v: 1.2e-9 - 1e-9 * (v - 0.5))
    vctl, slope = bench.lock_point(points)
    assert vctl == pytest.approx(0.7, abs=1e-6)
    assert slope == pytest.approx(1e-9, rel=1e-6)
    assert bench.lock_point(list(reversed(points))) == pytest.approx((vctl, slope))


def test_lock_point_of_a_curved_line():
    # delay = 0.7 ns / (v - 0.0) at 0.7 V is 1 ns with a slope of 1/0.7 ns/V
    vctl, slope = bench.lock_point(line_points([0.6, 0.7, 0.8], lambda v: 0.7e-9 / v))
    assert vctl == pytest.approx(0.7, abs=2e-3)
    assert slope == pytest.approx(1e-9 / 0.7, rel=0.03)


def test_lock_point_fails_without_a_bracket_or_with_a_wrong_slope():
    with pytest.raises(measure.MeasureError):
        bench.lock_point(line_points([0.6, 0.7, 0.8], lambda v: 1.5e-9 - 0.1e-9 * v))
    with pytest.raises(measure.MeasureError):
        bench.lock_point(line_points([0.6, 0.7, 0.8], lambda v: 0.3e-9 + 1e-9 * v))


def aperture_case(skew):
    # rise: D_s + D_o = 12.075 taps, fall: 11.563 taps, as at tt
    base = 11.819 * TAP - 0.2e-9
    return dataclasses.replace(with_delay(base), replica_skew=skew, aperture=5e-12)


def test_aperture_from_half_periods():
    model = aperture_case(0.512 * TAP)
    fitted = bench.fit_aperture(model, {1: [19 * TAP], 0: [19 * TAP]})
    assert 0.437 * TAP < fitted.aperture <= 0.925 * TAP
    assert period.period(fitted, 0) == pytest.approx(38 * TAP)
    kept = bench.fit_aperture(model, {1: [19 * TAP], 0: [18 * TAP]})
    assert kept.aperture == 5e-12


def test_aperture_fails_when_no_tap_count_fits():
    model = aperture_case(0.512 * TAP)
    with pytest.raises(measure.MeasureError):
        bench.fit_aperture(model, {1: [21 * TAP], 0: [18 * TAP]})
    with pytest.raises(measure.MeasureError):
        bench.fit_aperture(model, {1: [20 * TAP], 0: [18 * TAP]})


def test_lock_point_takes_the_levels_nearest_one_ns():
    # a kink far from 1 ns must not bend the fit at 1 ns
    def delay(v):
        return 1.3e-9 - 1e-9 * (v - 0.4) if v > 0.5 else 1.6e-9
    vctl, slope = bench.lock_point(line_points([0.45, 0.6, 0.75, 0.9], delay))
    assert vctl == pytest.approx(0.7, abs=1e-6)
    assert slope == pytest.approx(1e-9, rel=1e-6)


def test_lock_point_fails_on_a_level_still_moving():
    with pytest.raises(measure.MeasureError):
        bench.lock_point(line_points([0.6, 0.7, 0.8], lambda v: 1.2e-9 - 1e-9 * (v - 0.5), drift=0.01))


# line step response and the replica scale

def stepped_line_waves(response, before=1.2e-9, after=1.0e-9):
    """Crossings at P0, P4 .. P16 of a line that moves from before to after at the sweep's first
    control step, following it by response, and holds still at the later steps."""
    period = 1e-9
    first_step = bench.level_ends()[0]
    launches = [0.4e-9 + k * period for k in range(int(bench.level_ends()[-1] / period))]

    def delay(launch):
        if launch < first_step:
            return before
        cycles = int((launch - first_step) // period)
        fraction = response[cycles] if cycles < len(response) else 1.0
        return before + (after - before) * fraction
    return {k: [launch + delay(launch) * k / 16 for launch in launches] for k in (0, 4, 8, 12, 16)}


def test_line_step_response_is_read_back(monkeypatch):
    late = (0.0, 0.1, 0.5, 0.9) + (1.0,) * (bench.RESPONSE_CYCLES - 4)
    edges = stepped_line_waves(late)
    taps = iter([edges[k] for k in (0, 4, 8, 12, 16)])
    monkeypatch.setattr(bench.measure, "crossings", lambda *args, **kwargs: next(taps))
    monkeypatch.setattr(bench.measure, "difference", lambda a, b: a)
    waves = {"time": [0.0], **{f"v(p{k}{side})": [0.0] for k in (0, 4, 8, 12, 16) for side in "pn"}}
    # the later steps move nothing, so they add nothing to either side of the weighted sum
    response = bench.line_step_response(waves)
    assert response[:4] == pytest.approx(late[:4], abs=0.02)


def test_replica_scale_from_a_second_controller_run():
    replica = tuple(0.5e-9 + 10e-12 * code for code in range(512))
    skew = (0.0,) * 512
    # the controller's D_s runs 0.8 of the replica's growth, plus 50 ps
    def launch(code):
        value = 50e-12 + 0.5e-9 + 0.8 * 10e-12 * code
        return {0: [value], 1: [value]}
    output = {0: [0.2e-9], 1: [0.2e-9]}
    one = bench.fit_period(params.typical(), replica, skew, {0: launch(0)}, output)
    two = bench.fit_period(params.typical(), replica, skew, {0: launch(0), 100: launch(100)}, output)
    assert two.replica[100] == pytest.approx(launch(100)[1][0], rel=1e-9)
    assert two.replica[300] == pytest.approx(launch(300)[1][0], rel=1e-9)
    # the offset alone misses the long codes by the unscaled growth
    assert one.replica[300] - launch(300)[1][0] == pytest.approx(0.2 * 10e-12 * 300, rel=1e-6)
