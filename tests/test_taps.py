import math
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import taps  # noqa: E402

PERIOD = 1e-9
TAP = PERIOD / 16
START = taps.SETTLE


def line_edges(cell=TAP, period=PERIOD, first=0.27e-9, stop=12e-9, skew=None):
    """Edge times of P0 .. P16 for a line launched once a period; skew(k, n) moves tap k in cycle n."""
    edges = []
    for k in range(17):
        tap = []
        for n in range(int((stop - first) / period) + 1):
            tap.append(first + n * period + k * cell + (skew(k, n) if skew else 0.0))
        edges.append(tap)
    return edges


def measured(edges):
    chains = taps.follow_cycles(edges, START)
    periods = taps.check_periods(edges, chains)
    worst, means, delay = taps.interval_errors(chains)
    return worst, means, delay, periods


# an ideal line
def test_ideal_line_has_no_error():
    worst, means, delay, periods = measured(line_edges())
    assert worst == pytest.approx(0.0, abs=1e-15)
    assert means == pytest.approx([TAP] * 16)
    assert delay == pytest.approx(1e-9)
    assert periods == pytest.approx(0.0, abs=1e-15)


def test_window_holds_the_cycles_asked_for():
    chains = taps.follow_cycles(line_edges(), START)
    assert len(chains) == taps.CYCLES
    assert all(len(chain) == 17 for chain in chains)
    assert all(START <= chain[0] < START + taps.CYCLES * PERIOD for chain in chains)


def test_slow_line_shows_in_every_interval_and_the_delay():
    worst, means, delay, _ = measured(line_edges(cell=64e-12))
    assert worst == pytest.approx(1.5e-12)
    assert delay == pytest.approx(1.024e-9)


# intervals
@pytest.mark.parametrize("tap", [1, 8, 16])
def test_tap_twenty_ps_late_in_one_cycle_is_the_figure(tap):
    edges = line_edges(skew=lambda k, n: 20e-12 if (k, n) == (tap, 7) else 0.0)
    chains = taps.follow_cycles(edges, START)
    worst, means, _ = taps.interval_errors(chains)
    # one cycle of four: the means hide most of it, the figure does not
    assert worst == pytest.approx(20e-12)
    assert abs(means[tap - 1] - TAP) == pytest.approx(5e-12)


@pytest.mark.parametrize("tap", [1, 9, 16])
def test_tap_twenty_ps_early_in_every_cycle(tap):
    worst, means, _, _ = measured(line_edges(skew=lambda k, n: -20e-12 if k == tap else 0.0))
    assert worst == pytest.approx(20e-12)
    assert means[tap - 1] == pytest.approx(TAP - 20e-12)
    if tap < 16:
        assert means[tap] == pytest.approx(TAP + 20e-12)


def test_late_p0_narrows_only_the_first_interval():
    worst, means, delay, _ = measured(line_edges(skew=lambda k, n: 20e-12 if k == 0 else 0.0))
    assert worst == pytest.approx(20e-12)
    assert means[0] == pytest.approx(TAP - 20e-12)
    assert delay == pytest.approx(PERIOD - 20e-12)


def test_errors_in_two_cycles_give_the_worst_single_one():
    def skew(k, n):
        return {(4, 6): 7e-12, (11, 8): -9e-12}.get((k, n), 0.0)
    worst, _, _ = taps.interval_errors(taps.follow_cycles(line_edges(skew=skew), START))
    assert worst == pytest.approx(9e-12)


# periods and edges
@pytest.mark.parametrize("period", [2e-9, 0.5e-9])
def test_doubled_or_halved_period_fails(period):
    with pytest.raises(measure.MeasureError, match="P0 has"):
        measured(line_edges(period=period))


def test_one_tap_at_twice_the_period_fails():
    edges = line_edges()
    edges[5] = edges[5][::2]
    with pytest.raises(measure.MeasureError, match="no P5 edge"):
        measured(edges)


def test_one_tap_at_half_the_period_fails():
    edges = line_edges()
    edges[12] = sorted(edges[12] + [edge + PERIOD / 2 for edge in edges[12]])
    with pytest.raises(measure.MeasureError, match="P12 has 7 edges"):
        measured(edges)


@pytest.mark.parametrize("tap, cycle", [(0, 7), (3, 6), (16, 9), (16, 6)])
def test_missing_edge_fails(tap, cycle):
    edges = line_edges()
    del edges[tap][cycle]
    with pytest.raises(measure.MeasureError):
        measured(edges)


def test_missing_last_edge_of_a_tap_names_it():
    edges = line_edges()
    del edges[16][9]
    with pytest.raises(measure.MeasureError, match="no P16 edge.*cycle 4"):
        taps.follow_cycles(edges, START)


def test_extra_edge_between_cycles_fails():
    edges = line_edges()
    edges[7] = sorted(edges[7] + [edges[7][7] + 0.4e-9])
    with pytest.raises(measure.MeasureError, match="P7 has 5 edges"):
        measured(edges)


def test_period_off_by_five_ps_fails():
    # tap 10 five ps late in one cycle: its periods around it are 5 ps long and short
    edges = line_edges(skew=lambda k, n: 5e-12 if (k, n) == (10, 7) else 0.0)
    chains = taps.follow_cycles(edges, START)
    with pytest.raises(measure.MeasureError, match="P10 has a period"):
        taps.check_periods(edges, chains)


def test_period_within_tolerance_passes():
    edges = line_edges(skew=lambda k, n: 1e-12 if (k, n) == (10, 7) else 0.0)
    chains = taps.follow_cycles(edges, START)
    assert taps.check_periods(edges, chains) == pytest.approx(1e-12)


def test_line_drifting_against_the_reference_fails():
    # a tail still settling: the whole line slows by 4 ps a cycle
    edges = line_edges(skew=lambda k, n: 4e-12 * n * k / 16 + 4e-12 * n)
    chains = taps.follow_cycles(edges, START)
    with pytest.raises(measure.MeasureError, match="has a period"):
        taps.check_periods(edges, chains)


def test_swapped_tap_stops_the_chain():
    edges = line_edges()
    edges[9] = [edge + PERIOD / 2 for edge in edges[9]]
    with pytest.raises(measure.MeasureError, match="no P9 edge"):
        taps.follow_cycles(edges, START)


def test_too_few_taps_fail():
    with pytest.raises(measure.MeasureError):
        taps.follow_cycles(line_edges()[:16], START)


def test_one_cycle_gives_no_period():
    edges = line_edges()
    chains = taps.follow_cycles(edges, START, cycles=1)
    with pytest.raises(measure.MeasureError):
        taps.check_periods(edges, chains)


# tail search
def cell_law(scale=1e-9 * 182e-6, exponent=1.0, floor=0.0):
    """delay_at for a line whose delay goes as 1/I**exponent, never below floor; also counts the runs."""
    calls = []

    def delay_at(current, number):
        calls.append((number, current))
        return max(scale / current ** exponent, floor), number
    return delay_at, calls


def test_search_takes_one_run_at_the_right_current():
    delay_at, calls = cell_law()
    tail, delay, runs, results = taps.search_tail(delay_at, 182e-6)
    assert runs == 1 and results == 1 and tail == 182e-6


def test_search_converges_on_a_power_law():
    # delay as I**-0.8, started 30% off
    delay_at, calls = cell_law(scale=1e-9 * 190e-6 ** 0.8, exponent=0.8)
    tail, delay, runs, results = taps.search_tail(delay_at, 140e-6)
    assert abs(delay - 1e-9) <= 2e-12
    assert tail == pytest.approx(190e-6, rel=0.01)
    assert runs == len(calls) <= 3
    assert results == runs


def test_search_that_runs_out_of_runs_fails():
    # a weak law that needs 29 times the first current, and each step is held to twice the last
    delay_at, calls = cell_law(scale=1.4e-9 * 100e-6 ** 0.1, exponent=0.1)
    with pytest.raises(measure.MeasureError, match="in 5 runs"):
        taps.search_tail(delay_at, 100e-6)
    assert len(calls) == taps.SEARCH_RUNS
    assert [current for _, current in calls[1:]] == pytest.approx([140e-6, 280e-6, 560e-6, 1120e-6])


def test_line_that_stops_getting_faster_fails():
    # above some current the load has no gate drive left and the delay stays put
    delay_at, calls = cell_law(floor=1.1e-9)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        taps.search_tail(delay_at, 182e-6)
    assert len(calls) == 2


def test_first_step_assumes_delay_times_current_constant():
    assert taps.next_tail([(150e-6, 1.2e-9)]) == pytest.approx(180e-6)


def test_step_is_held_within_a_factor_of_two():
    assert taps.next_tail([(150e-6, 5e-9)]) == pytest.approx(300e-6)
    assert taps.next_tail([(150e-6, 0.1e-9)]) == pytest.approx(75e-6)


def test_repeated_current_fails():
    with pytest.raises(measure.MeasureError):
        taps.next_tail([(150e-6, 1.1e-9), (150e-6, 1.05e-9)])


# bias settling
STEP = 5e-12


def trace(function, stop=taps.STOP):
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    return time, [function(moment) for moment in time]


WINDOW = (taps.SETTLE, taps.SETTLE + (taps.CYCLES + 1) * PERIOD)


def test_settled_bias_with_ripple_passes():
    time, value = trace(lambda moment: 0.45 + 0.01 * math.sin(2 * math.pi * moment / PERIOD))
    assert taps.check_settled("vpl", time, value, *WINDOW) < 1e-4


def test_drifting_bias_fails():
    # 1 mV a nanosecond moves the period means 4 mV over the window
    time, value = trace(lambda moment: 0.45 + 1e6 * moment)
    with pytest.raises(measure.MeasureError, match="vpl not settled"):
        taps.check_settled("vpl", time, value, *WINDOW)


def test_bias_still_recovering_fails():
    time, value = trace(lambda moment: 0.7 - 0.1 * math.exp(-moment / 2e-9))
    with pytest.raises(measure.MeasureError, match="vbn not settled"):
        taps.check_settled("vbn", time, value, *WINDOW)


def test_bias_trace_short_of_the_window_fails():
    time, value = trace(lambda moment: 0.7, stop=9e-9)
    with pytest.raises(measure.MeasureError):
        taps.check_settled("vtail", time, value, *WINDOW)


def test_window_fits_in_the_run():
    assert WINDOW[1] <= taps.STOP
    # the last wavefront of the window reaches P16 a line delay after its launch
    assert START + taps.CYCLES * PERIOD + taps.TARGET_DELAY + 0.3e-9 <= taps.STOP


# deck
def test_source_swings_between_the_line_levels_with_its_ramps():
    lines = taps.source_lines(1.8, taps.STOP)
    sources = {text.split()[0]: text for text in lines}
    for name in ("vinp", "vinn"):
        values = sources[name].split("pwl(")[1].rstrip(")").split()
        assert sorted({float(value) for value in values[1::2]}) == pytest.approx([1.5, 1.8])
    first_p = sources["vinp"].split("pwl(")[1].split()[:6]
    first_n = sources["vinn"].split("pwl(")[1].split()[:6]
    assert float(first_p[1]) == pytest.approx(1.5) and float(first_n[1]) == pytest.approx(1.8)
    assert float(first_p[5]) == pytest.approx(1.8) and float(first_n[5]) == pytest.approx(1.5)
    assert sources["rinp"].split()[1:] == ["inp_source", "inp", "1600"]


def test_source_period_and_ramps():
    points = taps.source_points(taps.STOP)
    rises = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after == 1]
    assert all(later - earlier == pytest.approx(PERIOD) for earlier, later in zip(rises, rises[1:]))
    ramp = points[2][0] - points[1][0]
    assert 0.8 * ramp == pytest.approx(32e-12)
    assert rises[-1] + PERIOD / 2 + ramp <= taps.STOP


def test_deck_loads_every_tap_and_sets_the_tail():
    deck = taps.taps_deck(1.8, 185e-6, 53e-6)
    for k in range(17):
        assert f"xconv{k} p{k}p p{k}n p{k}c p{k}a vbn vdda vddl 0 cml2cmos" in deck
        assert f"xload{k} p{k}l p{k}c vddl 0 sg13g2_inv_2" in deck
    assert "itail vdda vtail 0.000185" in deck
    assert "xtaildiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2" in deck
    assert "ibias vdda vbn 0.000159" in deck


def test_every_signoff_corner_has_its_currents():
    limits = tomllib.loads((ROOT / "signoff/cml_line.limits.toml").read_text())
    for corner in limits["corner"]:
        assert taps.bias_unit(corner["name"]) > 0
        assert corner["name"] in taps.FIRST_TAIL


def test_unknown_corner_has_no_bias_current():
    with pytest.raises(measure.MeasureError):
        taps.bias_unit("ss_cold")


# netlists
def test_schematic_line_is_added_by_hand():
    text = taps.line_netlist(".include cells.spice\n", signoff=False)
    assert text.count(".subckt cml_line ") == 1


def test_extracted_line_is_kept_alone():
    extracted = ".SUBCKT cml_line inp inn vss\nc1 inp vss 1f\n.ENDS\n"
    assert taps.line_netlist(extracted, signoff=True) == extracted
    assert taps.line_netlist(extracted, signoff=False) == extracted


def test_signoff_netlist_without_the_line_fails():
    with pytest.raises(measure.MeasureError):
        taps.line_netlist(".subckt cml_line_top a b\n.ends\n", signoff=True)


def test_signoff_refuses_design_options(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.setattr(sys, "argv", ["taps.py", "--corner", "ss_hot"])
    with pytest.raises(measure.MeasureError):
        taps.main()
