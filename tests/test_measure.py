import csv
import math
import pathlib
import sys
import tomllib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

TAP = 62.5e-12


def square(period, stop, delay=0.0, step=1e-12, duty=0.5, edge=20e-12):
    time, value = [], []
    t = 0.0
    while t <= stop:
        phase = (t - delay) % period if t >= delay else period - 1e-15
        if phase < edge:
            level = phase / edge
        elif phase < duty * period:
            level = 1.0
        elif phase < duty * period + edge:
            level = 1.0 - (phase - duty * period) / edge
        else:
            level = 0.0
        time.append(t)
        value.append(level)
        t += step
    return time, value


def test_crossings_find_rising_and_falling_midpoints():
    time, value = square(1e-9, 3e-9, delay=0.1e-9)
    rises = measure.crossings(time, value, 0.5, "rise")
    falls = measure.crossings(time, value, 0.5, "fall")
    assert rises == pytest.approx([0.11e-9, 1.11e-9, 2.11e-9], abs=0.2e-12)
    assert falls == pytest.approx([0.61e-9, 1.61e-9, 2.61e-9], abs=0.2e-12)


def test_crossings_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "sideways")


def test_periods_and_mean():
    assert measure.periods([1e-9, 5e-9, 9.5e-9]) == pytest.approx([4e-9, 4.5e-9])
    assert measure.mean([4e-9, 4.5e-9]) == pytest.approx(4.25e-9)
    with pytest.raises(measure.MeasureError):
        measure.periods([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.mean([])


def test_phase_error_sign_follows_the_late_tap():
    p0 = [1e-9, 2e-9, 3e-9]
    late = [2.004e-9, 3.004e-9]
    early = [1.997e-9, 2.997e-9]
    assert [error for _, error in measure.phase_errors(p0, late, 1e-9)] == pytest.approx([4e-12, 4e-12])
    assert [error for _, error in measure.phase_errors(p0, early, 1e-9)] == pytest.approx([-3e-12, -3e-12])


def test_phase_error_without_pairs_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [3e-9], 1e-9)


def settle(start, factor, cycles, release=10, before_release=0.0, first_edge=0.3e-9):
    """(time, error) samples one a cycle: a preset error held until the release, then e(k+1) = factor * e(k)."""
    samples = [(first_edge + k * 1e-9, before_release) for k in range(release)]
    error = start
    for k in range(release, cycles):
        samples.append((first_edge + k * 1e-9, error))
        error *= factor
    return samples


def test_held_cycles_counts_an_exponential_settle():
    # 40 ps * 0.8^k is inside 15 ps from k = 5, so cycles 15 .. 39 are held before 40 ns
    errors = settle(40e-12, 0.8, 50)
    assert measure.held_cycles(errors, 15e-12, 10e-9, 40e-9, 1e-9) == 25
    assert measure.held_cycles(errors, 15e-12, 10e-9, 30e-9, 1e-9) == 15
    run = measure.held_run(errors, 15e-12, 10e-9, 40e-9, 1e-9)
    assert run[0][0] == pytest.approx(15.3e-9)


def test_held_cycles_allow_a_small_kick_at_the_release():
    errors = settle(40e-12, 0.8, 50)
    errors[11] = (errors[11][0], 44e-12)
    assert measure.held_cycles(errors, 15e-12, 10e-9, 40e-9, 1e-9) == 25


def test_held_cycles_count_a_preset_just_outside_the_window():
    errors = settle(16e-12, 0.5, 50)
    assert measure.held_cycles(errors, 15e-12, 10e-9, 40e-9, 1e-9) == 29


def test_held_cycles_ignore_cycles_before_the_release():
    # a quiet error before the release must not add to the count
    errors = settle(-40e-12, 0.8, 50, before_release=1e-12)
    assert measure.held_cycles(errors, 15e-12, 10e-9, 40e-9, 1e-9) == 25


def test_held_cycles_reject_a_preset_inside_the_window_with_a_dead_pump():
    errors = settle(10e-12, 1.0, 50)
    with pytest.raises(measure.MeasureError):
        measure.held_cycles(errors, 15e-12, 10e-9, 40e-9, 1e-9)


def test_held_cycles_give_nothing_for_a_dead_pump_outside_the_window():
    assert measure.held_cycles(settle(30e-12, 1.0, 50), 15e-12, 10e-9, 40e-9, 1e-9) == 0


@pytest.mark.parametrize("start", [20e-12, -20e-12])
def test_held_cycles_reject_a_correction_of_the_wrong_sign(start):
    # The error grows away from zero until the line sits at a clamp a whole period (less 5 ps)
    # away, where the measured error is 5 ps and would look like lock.
    clamp = 1005e-12 if start > 0 else -995e-12
    errors = []
    for k in range(80):
        delay = start * (1 + max(k - 10, 0))
        delay = min(delay, clamp) if start > 0 else max(delay, clamp)
        errors.append((0.3e-9 + k * 1e-9, (delay + 0.5e-9) % 1e-9 - 0.5e-9))
    assert all(abs(error) <= 15e-12 for _, error in errors[-20:])
    with pytest.raises(measure.MeasureError):
        measure.held_cycles(errors, 15e-12, 10e-9, 80e-9, 1e-9)


def test_held_cycles_end_at_every_missing_p16():
    period = 1e-9
    p0 = [0.3e-9 + k * period for k in range(60)]
    p16 = [p0[k + 1] + 40e-12 * 0.8 ** max(k + 1 - 10, 0) for k in range(59) if (k + 1) % 3]
    errors = measure.phase_errors(p0, p16, period)
    assert measure.held_cycles(errors, 15e-12, 10e-9, 50e-9, period) <= 2


def test_held_cycles_end_at_a_missing_p0():
    period = 1e-9
    p0 = [0.3e-9 + k * period for k in range(60)]
    p16 = [p0[k + 1] + 40e-12 * 0.8 ** max(k + 1 - 10, 0) for k in range(59)]
    errors = measure.phase_errors(p0[:45] + p0[46:], p16, period)
    assert measure.held_cycles(errors, 15e-12, 10e-9, 50e-9, period) == 4


def test_held_cycles_end_when_the_samples_stop_before_the_count_ends():
    errors = settle(40e-12, 0.8, 40)
    assert measure.held_cycles(errors, 15e-12, 10e-9, 40e-9, 1e-9) == 25
    assert measure.held_cycles(errors, 15e-12, 10e-9, 45e-9, 1e-9) == 0


def test_held_cycles_need_samples_after_the_release():
    with pytest.raises(measure.MeasureError):
        measure.held_cycles(settle(40e-12, 0.8, 10), 15e-12, 10e-9, 40e-9, 1e-9)


def ideal_phases(stop, skew=None, cycle_skew=None):
    """P1 .. P16 rising edges; skew shifts tap k in every cycle, cycle_skew(k, n) in cycle n alone."""
    skew = skew or {}
    cycle_skew = cycle_skew or (lambda k, n: 0.0)
    return [[0.5e-9 + k * TAP + n * 1e-9 + skew.get(k, 0.0) + cycle_skew(k, n) for n in range(int(stop / 1e-9))]
            for k in range(1, 17)]


def test_interval_errors_zero_on_an_ideal_line():
    worst, worst_mean, means = measure.interval_errors(ideal_phases(10e-9), 1e-9, 1e-9, 8e-9)
    assert worst == pytest.approx(0.0, abs=1e-15)
    assert worst_mean == pytest.approx(0.0, abs=1e-15)
    assert means == pytest.approx([TAP] * 16)


@pytest.mark.parametrize("tap, shift", [(5, 7e-12), (9, -7e-12), (16, 4e-12)])
def test_interval_errors_find_a_skewed_tap_either_way(tap, shift):
    worst, worst_mean, means = measure.interval_errors(ideal_phases(10e-9, {tap: shift}), 1e-9, 1e-9, 8e-9)
    assert worst == pytest.approx(abs(shift), abs=1e-15)
    assert worst_mean == pytest.approx(abs(shift), abs=1e-15)
    # a late tap widens the interval before it and narrows the one after
    assert means[tap - 2] == pytest.approx(TAP + shift)
    assert means[tap - 1 if tap < 16 else 15] == pytest.approx(TAP - shift)


def test_interval_errors_see_a_skew_in_one_cycle_of_four():
    # At a 250 MHz output the select pattern repeats every fourth reference cycle.
    def every_fourth(k, n):
        return 12e-12 if k == 6 and n % 4 == 1 else 0.0
    worst, worst_mean, _ = measure.interval_errors(ideal_phases(20e-9, cycle_skew=every_fourth), 1e-9, 2e-9, 17e-9)
    assert worst == pytest.approx(12e-12, abs=1e-15)
    assert worst_mean < 4e-12


@pytest.mark.parametrize("order", [(3, 11), (11, 3)])
def test_interval_errors_take_the_worst_in_either_order(order):
    early, late = order
    def two_cycles(k, n):
        return {(4, early): 7e-12, (9, late): -9e-12}.get((k, n), 0.0)
    worst, _, _ = measure.interval_errors(ideal_phases(16e-9, cycle_skew=two_cycles), 1e-9, 1e-9, 14e-9)
    assert worst == pytest.approx(9e-12, abs=1e-15)


@pytest.mark.parametrize("tap, cycle", [(7, 5), (16, 5), (1, 5), (1, 1)])
def test_interval_errors_fail_on_a_missing_edge(tap, cycle):
    phases = ideal_phases(10e-9)
    del phases[tap - 1][cycle]
    with pytest.raises(measure.MeasureError):
        measure.interval_errors(phases, 1e-9, 1e-9, 8e-9)


def test_interval_errors_need_sixteen_phases():
    with pytest.raises(measure.MeasureError):
        measure.interval_errors(ideal_phases(10e-9)[:15], 1e-9, 1e-9, 8e-9)


def test_quantised_periods_and_glitches():
    good = [n * 4e-9 for n in range(8)]
    assert measure.glitches(good, 4e-9) == 0
    doubled = good[:4] + [good[3] + 2e-9] + [t + 4e-9 for t in good[4:]]
    assert measure.glitches(doubled, 4e-9) == 2
    off_grid = good[:4] + [t + 30e-12 for t in good[4:]]
    assert measure.glitches(off_grid, 4e-9) == 1
    assert measure.quantised(64 * TAP)
    assert not measure.quantised(64.5 * TAP)


def test_average_power_of_a_constant_load():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    currents = {"vdda": [-1e-3] * 4, "vddl": [-2e-3] * 4}
    power = measure.average_power(time, currents, {"vdda": 1.8, "vddl": 1.2}, 0.5e-9, 2.5e-9)
    assert power == pytest.approx(1.8e-3 + 2.4e-3)


def test_average_power_needs_every_rail_and_a_window():
    time = [0.0, 1e-9]
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, {"vdda": [-1e-3, -1e-3]}, {}, 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, {"vdda": [-1e-3, -1e-3]}, {"vdda": 1.8}, 1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, {"vdda": [-1e-3, -1e-3]}, {"vdda": 1.8}, 0.0, 2e-9)


@pytest.mark.parametrize("current", [None, [], [0.0, 0.0, 0.0, 0.0], [-2e-3, -2e-3]])
def test_average_power_fails_on_a_rail_without_current(current):
    time = [0.0, 1e-9, 2e-9, 3e-9]
    currents = {"vdda": [-1e-3] * 4}
    if current is not None:
        currents["vddl"] = current
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, currents, {"vdda": 1.8, "vddl": 1.2}, 0.5e-9, 2.5e-9)


def test_average_power_fails_on_a_nan_current():
    time = [0.0, 1e-9, 2e-9]
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, {"vdda": [-1e-3, float("nan"), -1e-3]}, {"vdda": 1.8}, 0.0, 2e-9)


def test_chain_delay_follows_the_wavefront_past_a_period():
    period = 1e-9
    delay = 1.2e-9
    taps = [[0.3e-9 + n * period + delay * k / 4 for n in range(10)] for k in range(5)]
    assert measure.chain_delay(taps, 1e-9, 5e-9, 0.5e-9) == pytest.approx(delay)
    with pytest.raises(measure.MeasureError):
        measure.chain_delay(taps, 1e-9, 5e-9, 0.2e-9)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    columns = measure.read_wrdata(good)
    assert columns["v(b)"] == [0.2, 0.4]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 0.1\n 1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 0.1\n 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short)
    empty = tmp_path / "empty.txt"
    empty.write_text(" time v(a)\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(empty)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "missing.txt")


# results table: figures judged against their limits

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import results_table  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture
def limits():
    return tomllib.loads((CASES / "results_limits.toml").read_text())


@pytest.fixture
def values():
    with open(CASES / "results_values.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def statuses(limits, values, pending=()):
    return {row["name"]: results_table.status(row, values, limits["corner"], list(pending)) for row in limits["spec"]}


def test_results_table_judges_each_row_at_its_corners(limits, values):
    assert statuses(limits, values) == {
        "lock": "met",
        "period": "missed",
        "power": "met",
        "span": "missed",
        "mismatch": "met",
        "bandwidth": "missed",
        "interval_stretch": "met (stretch)",
    }


def test_results_table_keeps_pending_rows_open_and_met_rows_met(limits, values):
    found = statuses(limits, values, ["period", "band*", "lock"])
    assert found["period"] == "open"
    assert found["bandwidth"] == "open"
    assert found["lock"] == "met"
    assert found["span"] == "missed"


@pytest.mark.parametrize("pair", [("21", "19"), ("19", "21")])
def test_results_table_takes_the_worst_of_two_values_either_way(limits, values, pair):
    values = [record for record in values if not (record["row"] == "lock" and record["where"] == "ss_hot")]
    values += [{"row": "lock", "where": "ss_hot", "value": value, "unit": "cycles", "netlist": "configured"}
               for value in pair]
    assert statuses(limits, values)["lock"] == "missed"


@pytest.mark.parametrize("change", ["missing", "no value", "nan", "below"])
def test_results_table_needs_a_good_figure_at_every_corner(limits, values, change):
    values = [record for record in values if not (record["row"] == "lock" and record["where"] == "ff_cold")]
    if change != "missing":
        values.append({"row": "lock", "where": "ff_cold", "value": {"below": "12"}.get(change, change),
                       "unit": "cycles", "netlist": "configured"})
    assert statuses(limits, values)["lock"] == "missed"


def test_results_table_needs_every_sample_inside(limits, values):
    outside = [dict(record, value="10.5") if record["where"] == "tt sample 2" else record for record in values]
    assert statuses(limits, outside)["mismatch"] == "missed"
    short = [record for record in values if record["where"] != "tt sample 3"]
    assert statuses(limits, short)["mismatch"] == "missed"


def test_results_table_names_source_and_runs(limits, values):
    text = results_table.table(values, limits, [])
    bandwidth = next(line for line in text.splitlines() if line.startswith("| bandwidth |"))
    lock = next(line for line in text.splitlines() if line.startswith("| lock |"))
    # the loop bench's figures name the run of its two that made them
    assert "| model |" in bandwidth and "| schematic, settling run |" in lock
    assert "6.1, " not in text and "9.9 (worst of 3)" in text
    drawn = results_table.table(values, limits, [], drawn={"loop"})
    lock = next(line for line in drawn.splitlines() if line.startswith("| lock |"))
    assert "| extracted line, settling run |" in lock
    runs = results_table.run_table([dict(record, run="signoff run, commit abc1234") for record in values],
                                   limits["corner"])
    assert "| ss_hot | signoff run, commit abc1234 |" in runs


def test_results_table_reads_command_logs(tmp_path, limits):
    first, second = tmp_path / "run" / "spec", tmp_path / "sim" / "spec"
    logs = {
        (first, "loop", "tt"): "lock_cycles = 27\nperiod_ns = 4.0000\n# cpu 26.9 min\n",
        (first, "loop", "ss_hot"): "loop: the droop window holds too few output periods\n",
        (first, "ctrl", "tt_vtile_0.9"): "glitches = 0\n# cpu 9.2 min\n",
        (second, "loop", "ss_hot"): "lock_cycles = 22\nperiod_ns = 4.0000\n# cpu 30.1 min\n",
    }
    for (folder, bench, where), text in logs.items():
        (folder / bench / where).mkdir(parents=True)
        (folder / bench / where / "command.log").write_text(text)
    figures, cpu, origin = results_table.read_logs([first, second], ["signoff run", "signoff sim loop"])
    assert cpu[("loop", "ss_hot")] == "30.1"
    found = results_table.records(figures, origin, limits["spec"], limits["corner"])
    lock = {record["where"]: (record["value"], record["run"]) for record in found if record["row"] == "lock"}
    assert lock == {"tt": ("27", "signoff run"), "ss_hot": ("22", "signoff sim loop")}
    span = [record for record in found if record["row"] == "span"]
    assert [(record["where"], record["value"]) for record in span] == [("tt vtile=0.9", "0")]
    assert statuses(limits, found)["lock"] == "missed"


def crowded_pulse():
    """A 100 ps, 1.0 pulse in each 1 ns period, sampled every 1 ps on its edges and 100 ps elsewhere."""
    time, value = [], []
    for period in range(4):
        base = period * 1e-9
        coarse = [base + k * 100e-12 for k in range(3)]
        fine = [base + 300e-12 + k * 1e-12 for k in range(101)]
        tail = [base + 500e-12 + k * 100e-12 for k in range(5)]
        for moment in coarse + fine + tail:
            time.append(moment)
            value.append(1.0 if base + 300e-12 < moment < base + 400e-12 else 0.0)
    time.append(4e-9)
    value.append(0.0)
    return time, value


def test_time_mean_weights_by_time_not_by_sample():
    time, value = crowded_pulse()
    mean = measure.time_mean(time, value, 1e-9, 3e-9)
    assert mean == pytest.approx(0.1, abs=0.002)
    samples = [v for t, v in zip(time, value) if 1e-9 <= t <= 3e-9]
    assert sum(samples) / len(samples) > 0.5


def test_time_mean_interpolates_the_window_ends():
    time = [0.0, 1e-9, 2e-9]
    value = [0.0, 1.0, 2.0]
    assert measure.time_mean(time, value, 0.5e-9, 1.5e-9) == pytest.approx(1.0)
    assert measure.time_mean(time, value, 0.0, 2e-9) == pytest.approx(1.0)
    assert measure.time_mean(time, value, 1e-9, 2e-9) == pytest.approx(1.5)


def test_time_mean_outside_or_empty_window_fails():
    time = [0.0, 1e-9, 2e-9]
    value = [0.0, 1.0, 2.0]
    with pytest.raises(measure.MeasureError):
        measure.time_mean(time, value, 1e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.time_mean(time, value, 1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.time_mean(time, value[:2], 0.0, 1e-9)


# CPU budget of a whole CI run

def test_budget_table_adds_benches_faults_and_tests(tmp_path):
    cpu = {("line", "tt"): "3.0", ("line", "ss_hot"): "2.0", ("dll", "tt_sample_1"): "3.5",
           ("dll", "tt_sample_2"): "failed", ("logic", "logic"): "1.0"}
    faults = tmp_path / "faults"
    for fault, bench, where, text in [("swing_tap", "line", "tt", "# cpu 2.5 min\n"),
                                      ("swing_tap", "line", "ss_hot", "# cpu 1.5 min\n"),
                                      ("model_filter_cap", "model", "tt", "killed\n")]:
        folder = faults / fault / "run" / "spec" / bench / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    fault_cpu = results_table.read_fault_cpu(faults)
    assert fault_cpu[("swing_tap", "line", "tt")] == "2.5"
    assert fault_cpu[("model_filter_cap", "model", "tt")] == "failed"
    text = results_table.budget_table(cpu, fault_cpu, {"tests": 2.0, "total": 20.0, "wall": 12.0})
    rows = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert "| 2 | 3.0 | 8 |" in rows["tests and logic"]
    assert "| 2 | 5.0 | 10 |" in rows["line"]
    assert "3.5 + 1 runs without a figure" in rows["dll"]
    assert "| 2 | 4.0 |" in rows["fault swing_tap (line)"]
    assert "4.0 + 1 runs without a figure" in rows["faults"]
    # 3 + 5 + 3.5 + 4 = 15.5, with two runs unknown
    assert "| 15.5 + 2 runs without a figure | 200 |" in rows["total"]
    assert "20.0 CPU-minutes and 12.0 minutes" in text


def test_ci_cpu_file_must_parse(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("tests = 2.5\ntotal = 180.0\n")
    assert results_table.read_ci_cpu(good) == {"tests": 2.5, "total": 180.0}
    bad = tmp_path / "bad.txt"
    bad.write_text("tests = 2.5\ntotal is long\n")
    with pytest.raises(ValueError):
        results_table.read_ci_cpu(bad)
    with pytest.raises(FileNotFoundError):
        results_table.read_ci_cpu(tmp_path / "missing.txt")


def test_results_table_lists_samples_in_number_order(limits):
    figures = {("dll", f"tt_sample_{n}"): {"interval_err_ps": [str(n)]} for n in (10, 2, 1)}
    found = results_table.records(figures, {}, limits["spec"], limits["corner"])
    mismatch = [record["where"] for record in found if record["row"] == "mismatch"]
    assert mismatch == ["tt sample 1", "tt sample 2", "tt sample 10"]
