import math
import pathlib
import sys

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


def test_held_cycles_counts_the_last_run_before_the_droop():
    errors = [(k * 1e-9, e) for k, e in enumerate([40e-12, 20e-12, 10e-12, 5e-12, 30e-12, 2e-12, 1e-12, 3e-12, 50e-12])]
    assert measure.held_cycles(errors, 15e-12, 8e-9) == 3
    assert measure.held_cycles(errors, 15e-12, 4e-9) == 2
    assert measure.held_cycles(errors, 60e-12, 9e-9) == 9


def ideal_phases(stop, skew=None):
    skew = skew or {}
    return [[0.5e-9 + k * TAP + n * 1e-9 + skew.get(k, 0.0) for n in range(int(stop / 1e-9))] for k in range(1, 17)]


def test_interval_errors_zero_on_an_ideal_line():
    worst, means = measure.interval_errors(ideal_phases(10e-9), 1e-9, 1e-9, 8e-9)
    assert worst == pytest.approx(0.0, abs=1e-15)
    assert means == pytest.approx([TAP] * 16)


@pytest.mark.parametrize("tap, shift", [(5, 7e-12), (9, -7e-12), (16, 4e-12)])
def test_interval_errors_find_a_skewed_tap_either_way(tap, shift):
    worst, means = measure.interval_errors(ideal_phases(10e-9, {tap: shift}), 1e-9, 1e-9, 8e-9)
    assert worst == pytest.approx(abs(shift), abs=1e-15)
    # a late tap widens the interval before it and narrows the one after
    assert means[tap - 2] == pytest.approx(TAP + shift)
    assert means[tap - 1 if tap < 16 else 15] == pytest.approx(TAP - shift)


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
