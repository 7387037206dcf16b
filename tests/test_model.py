import dataclasses
import math
import pathlib
import sys
import types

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


def test_line_follows_every_measured_cycle_then_holds():
    model = dll.Dll(flat(line_response=(0.5, 1.2)))
    model.force_delay(1e-9)
    model.correct(10e-12)
    delays = [model.delay]
    for _ in range(3):
        model.correct(0.0)
        delays.append(model.delay)
    assert [delay - 1e-9 for delay in delays] == pytest.approx([5e-12, 12e-12, 10e-12, 10e-12], abs=1e-18)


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


def test_first_order_bandwidth_from_beta():
    assert params.first_order_bandwidth(0.118) / 1e6 == pytest.approx(19.97, abs=0.02)
    assert params.first_order_bandwidth(0.09) / 1e6 == pytest.approx(15.01, abs=0.02)
    with pytest.raises(ValueError):
        params.first_order_bandwidth(0.0)
    with pytest.raises(ValueError):
        params.first_order_bandwidth(1.2)


def test_line_that_follows_at_once_gives_the_first_order_bandwidth():
    for beta in (0.06, 0.118, 0.2):
        for response in ((), (1.0,)):
            bandwidth, peaking = params.closed_loop(beta, response)
            assert bandwidth == pytest.approx(params.first_order_bandwidth(beta), rel=0.005)
            assert peaking == pytest.approx(0.0, abs=1e-9)


def test_doubled_beta_gives_a_higher_bandwidth():
    late = (0.0, 0.05, 0.4, 0.8, 1.0)
    for response in ((), late):
        assert params.closed_loop(0.2, response)[0] > 1.8 * params.closed_loop(0.1, response)[0]


def recursion_gain(model, omega, amplitude=1e-12, cycles=3000):
    """|line delay| / |reference period change| of the Dll driven by a sine, after it has settled."""
    dll_model = dll.Dll(model)
    dll_model.enabled = True
    dll_model.force_delay(model.period)
    errors = []
    for index in range(cycles):
        shift = amplitude * math.sin(omega * index)
        dll_model.cycle(True, shift)
        errors.append(dll_model.error)
    settled = errors[cycles // 2:]
    start = cycles // 2
    # amplitude of the delay at omega, by correlation over whole cycles of the sine
    inphase = sum(value * math.sin(omega * (start + k + 1)) for k, value in enumerate(settled))
    quadrature = sum(value * math.cos(omega * (start + k + 1)) for k, value in enumerate(settled))
    return 2 * math.hypot(inphase, quadrature) / len(settled) / amplitude


def test_late_line_gives_the_bandwidth_and_peaking_of_the_recursion():
    # a line 4 to 6 cycles late with a 10% overshoot
    late = (0.0, 0.0, 0.0, 0.1, 0.4, 0.8, 1.1, 1.08, 1.02)
    model = flat(beta=0.135, line_response=late, line=())
    bandwidth, peaking = params.closed_loop(model.beta, late)
    assert bandwidth > 2 * params.first_order_bandwidth(model.beta)
    assert 1.0 < peaking < 3.0

    # the Dll itself, driven at the -3 dB frequency and across the peak
    omega = 2 * math.pi * bandwidth / model.f_ref
    assert recursion_gain(model, omega) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    peak = max(recursion_gain(model, 2 * math.pi * f * 1e6 / model.f_ref) for f in range(2, 60, 2))
    assert 20 * math.log10(peak) == pytest.approx(peaking, abs=0.05)


def test_unstable_loop_has_no_bandwidth():
    with pytest.raises(ValueError):
        params.closed_loop(0.6, (0.0, 0.0, 0.0, 0.5, 1.0))
    with pytest.raises(ValueError):
        params.closed_loop(0.0)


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


# pump offset

def test_dc_current_into_vctl_gives_a_negative_static_error():
    # 1 uA into vctl at zero error, against a PFD and pump gain of 100 uA a second of error
    pumps = {"up": 100e-6, "down": 100e-6, "gain": 100e-6, "offset": 1e-6 * 1e-9}
    points = line_points([0.6, 0.7, 0.8], lambda v: 1.2e-9 - 1e-9 * (v - 0.5))
    for offset, expected in ((1e-15, -10e-12), (-1e-15, 10e-12)):
        model = bench.fit(points, 1e-12, dict(pumps, offset=offset), params.typical())
        assert model.beta == pytest.approx(0.1)
        loop = dll.Dll(dataclasses.replace(model, preset_error=0.0))
        loop.preset()
        for _ in range(400):
            error = loop.cycle(True)
        # P16 early by the charge over the PFD gain
        assert error == pytest.approx(expected, rel=1e-3)


def test_fit_takes_the_slope_from_the_steps():
    pumps = {"up": 100e-6, "down": 100e-6, "gain": 100e-6, "offset": 0.0}
    points = line_points([0.6, 0.7, 0.8], lambda v: 1.2e-9 - 1e-9 * (v - 0.5))
    model = bench.fit(points, 1e-12, pumps, params.typical(), (0.2, 1.0), 2e-9)
    assert model.k_line == 2e-9 and model.beta == pytest.approx(0.2)
    assert model.line_response == (0.2, 1.0)
    assert model.vctl_lock == pytest.approx(0.7)


def test_bench_bandwidth_prints_the_first_order_figure_and_fails_an_unstable_loop(capsys):
    late = (0.0, 0.0, 0.0, 0.5, 1.0)
    assert bench.bandwidth(flat(beta=0.1, line_response=late)) == params.closed_loop(0.1, late)[0]
    assert f"{params.first_order_bandwidth(0.1) / 1e6:.2f} MHz for a line that follows at once" in capsys.readouterr().out
    with pytest.raises(measure.MeasureError, match="unstable"):
        bench.bandwidth(flat(beta=0.6, line_response=late))


# line sweep, line step response, replica sweep

TAPS = (0, 4, 8, 12, 16)


def stepped_line(response, change=-28e-12, before=1.014e-9, p0_phase=0.45e-9, stop=None):
    """Control steps as the bench makes them, and the crossings at P0, P4 .. P16 of a line that
    follows each by response; an upward control step moves the delay by change."""
    period = 1e-9
    steps = bench.step_times(p0_phase)
    stop = stop or steps[-1][0] + bench.STEP_HOLD
    launches = [p0_phase + k * period for k in range(int(stop / period))]

    def delay(launch):
        value = before
        for when, sign in steps:
            first = max(edge for edge in launches if edge < when)
            if launch >= first:
                cycles = round((launch - first) / period)
                value += sign * change * (response[cycles] if cycles < len(response) else 1.0)
        return value
    edges = {k: [launch + delay(launch) * k / 16 for launch in launches] for k in TAPS}
    edges = {k: [edge for edge in values if edge < stop] for k, values in edges.items()}
    return steps, edges, stop


def read_back(monkeypatch, response, **kwargs):
    steps, edges, stop = stepped_line(response, **kwargs)
    taps = iter([edges[k] for k in TAPS])
    monkeypatch.setattr(bench.measure, "crossings", lambda *args, **kwargs: next(taps))
    monkeypatch.setattr(bench.measure, "difference", lambda a, b: a)
    waves = {"time": [0.0, stop], **{f"v(p{k}{side})": [0.0, 0.0] for k in TAPS for side in "pn"}}
    return bench.line_step_response(waves, steps)


LATE = (0.02, -0.01, 0.07, 0.4, 0.75, 0.95, 1.04, 1.05, 1.03, 1.01, 1.002)


def test_line_step_response_is_read_back(monkeypatch):
    response, change = read_back(monkeypatch, LATE)
    assert len(response) == bench.RESPONSE_CYCLES
    assert response[:len(LATE)] == pytest.approx(LATE, abs=1e-6)
    assert response[-1] == pytest.approx(1.0, abs=1e-6)
    assert change == pytest.approx(-28e-12, rel=1e-6)


def test_line_that_moves_against_the_control_fails(monkeypatch):
    with pytest.raises(measure.MeasureError, match="wrong way"):
        read_back(monkeypatch, LATE, change=28e-12)


def test_line_still_moving_at_the_last_cycle_carried_fails(monkeypatch):
    slow = tuple(min(1.0, 0.045 * k) for k in range(bench.RESPONSE_CYCLES + 3))
    with pytest.raises(measure.MeasureError, match="longer than the model carries"):
        read_back(monkeypatch, slow)


def test_line_step_run_cut_short_fails(monkeypatch):
    steps = bench.step_times(0.45e-9)
    with pytest.raises(measure.MeasureError, match="too few wavefronts"):
        read_back(monkeypatch, LATE, stop=steps[-1][0] + 10e-9)


def test_control_steps_follow_the_p0_crossing():
    steps = bench.step_times(0.45e-9)
    assert [sign for _, sign in steps] == [1, -1][:len(steps)]
    for when, _ in steps:
        assert (when - 0.45e-9 - bench.STEP_AFTER_P0) / 1e-9 == pytest.approx(round((when - 0.65e-9) / 1e-9))
    assert steps[0][0] >= bench.STEP_FIRST


def test_line_decks_run_without_klu():
    # KLU loses the line's operating point at ff_cold
    bias = {"vbn": 1.0}
    for deck in (bench.line_sweep_deck(bias, 0, bench.LEVELS[0]),
                 bench.line_step_deck(bias, 0.6, bench.step_times(0.45e-9))):
        assert "klu" not in deck.lower()
        assert deck.count("tran ") == deck.count("wrdata ")


def test_line_sweep_without_its_waves_fails(tmp_path):
    context = types.SimpleNamespace(folder=tmp_path, run=lambda name, body: "")
    with pytest.raises(measure.MeasureError, match="wrote no waves"):
        bench.line_sweep(context, {"vbn": 1.0})


def replica_context(delay, codes_printed=None):
    decks = {}

    def run(name, body):
        decks[name] = body
        codes = codes_printed if codes_printed is not None else [
            int(line.split("_")[1].split()[0]) for line in body.splitlines() if line.startswith("meas tran rise_")]
        return "\n".join(f"{edge}_{code} = {delay(code):.6e}" for code in codes for edge in ("rise", "fall"))
    return types.SimpleNamespace(vlogic=1.2, run=run), decks


def test_replica_window_follows_the_code():
    context, decks = replica_context(lambda code: 0.4 * bench.replica_high(code))
    sweep = bench.replica_sweep(context, [511, 0, 256], 1.2)
    assert sweep[256] == pytest.approx((0.4 * bench.replica_high(256),) * 2)
    stops = [float(line.split()[2].rstrip("n")) * 1e-9 for line in decks["replica"].splitlines()
             if line.startswith("tran ")]
    assert stops == sorted(stops) and len(stops) == 3
    # the longest delays at ss_hot, with 0.4 ns to spare, and code 0 in under a fifth of the top code's run
    assert bench.replica_high(120) > 2.0e-9 + 0.4e-9 and bench.replica_high(504) > 5.64e-9 + 0.4e-9
    assert stops[0] < 0.2 * stops[-1]


def test_replica_delay_past_its_window_fails():
    context, _ = replica_context(lambda code: 1.1 * bench.replica_high(code) if code == 511 else 1e-9)
    with pytest.raises(measure.MeasureError, match="outlasts"):
        bench.replica_sweep(context, [0, 511], 1.2)


def test_replica_code_not_measured_fails():
    context, _ = replica_context(lambda code: 1e-9, codes_printed=[0])
    with pytest.raises(measure.MeasureError, match="not measured"):
        bench.replica_sweep(context, [0, 511], 1.2)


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


# run lengths of the code-0 and pump runs

def output_edges(period, stop, first=1.7e-9):
    """Rising output edges from a first edge after the relaunch, cut at the run's end."""
    return [first + index * period for index in range(int((stop - first) / period) + 1)]


def test_code0_run_keeps_two_settled_periods():
    import ctrl
    # 2.75 ns is code 0 at ss_hot
    periods = ctrl.settled_periods(output_edges(2.75e-9, bench.CODE0_STOP), ctrl.relaunch_time(bench.SEARCH_CLOCK))
    assert len(periods) == 2
    assert measure.mean(periods) == pytest.approx(2.75e-9)


def test_code0_run_with_a_doubled_period_fails():
    import ctrl
    with pytest.raises(measure.MeasureError, match="output edges"):
        ctrl.settled_periods(output_edges(5.5e-9, bench.CODE0_STOP), ctrl.relaunch_time(bench.SEARCH_CLOCK))


def pump_waves(creep=0.0):
    """Held pumps at 140 uA, and PFD pumps at +4 and -3.6 uA that creep by creep (A/s) throughout."""
    time = [index * 0.1e-9 for index in range(int(bench.PUMP_STOP / 0.1e-9) + 1)]
    return {
        "time": time,
        "i(vsenseup)": [-140e-6] * len(time),
        "i(vsensedn)": [140e-6] * len(time),
        "i(vsensepfd0)": [-4e-6 - creep * moment for moment in time],
        "i(vsensepfd1)": [3.6e-6 + creep * moment for moment in time],
    }


def pump_context(tmp_path, waves):
    return types.SimpleNamespace(folder=tmp_path, run=lambda name, body: "", waves=lambda name: waves)


def test_pump_windows_give_the_charge(tmp_path):
    assert bench.PUMP_WINDOWS[-1][1] <= bench.PUMP_STOP
    pumps = bench.pump_charge(pump_context(tmp_path, pump_waves()), {"vbn": 1.0}, 0.6)
    assert pumps["gain"] == pytest.approx((4e-6 + 3.6e-6) * 1e-9 / 40e-12)
    assert pumps["offset"] == pytest.approx(0.2e-6 * 1e-9)


def test_pump_still_creeping_in_its_windows_fails(tmp_path):
    # 0.5 uA in 4 ns between the two windows
    with pytest.raises(measure.MeasureError, match="still moving"):
        bench.pump_charge(pump_context(tmp_path, pump_waves(creep=0.5e-6 / 4e-9)), {"vbn": 1.0}, 0.6)
