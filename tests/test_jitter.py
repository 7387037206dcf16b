import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import jitter as bench  # noqa: E402
import measure  # noqa: E402


def kicked_waves(shift, skip=None):
    """A 1 GHz ramp crossing 0.6 V at 0.4 ns each cycle, kicked cycles moved by shift."""
    period, step = 1e-9, 2e-12
    kicked = {bench.FIRST_KICK_CYCLE + 2 * index for index in range(bench.KICKS)}
    time, value = [], []
    t = 0.0
    while t < (bench.FIRST_KICK_CYCLE + 2 * bench.KICKS + 2) * period:
        cycle = int(t // period)
        edge = cycle * period + 0.4e-9 + (shift if cycle in kicked else 0.0)
        level = 0.0 if t < edge - 50e-12 else min(1.2, (t - edge + 50e-12) * 1.2 / 100e-12)
        if cycle == skip or (t - cycle * period) > 0.8e-9:
            level = 0.0
        time.append(t)
        value.append(level)
        t += step
    return {"time": time, "v(kconv)": value}


def test_sensitivity_from_known_shifts():
    charge = bench.JITTER_BLOCKS["converter"][1]
    shifts = bench.sensitivities(kicked_waves(-3e-12), "converter", 1.2, 1.2)
    assert len(shifts) == bench.KICKS
    assert all(value == pytest.approx(-3e-12 / charge, rel=1e-3) for value in shifts)
    later = bench.sensitivities(kicked_waves(2e-12), "converter", 1.2, 1.2)
    assert all(value == pytest.approx(2e-12 / charge, rel=1e-3) for value in later)


def test_sensitivity_fails_on_a_missing_edge():
    with pytest.raises(measure.MeasureError):
        bench.sensitivities(kicked_waves(-3e-12, skip=bench.FIRST_KICK_CYCLE + 5), "converter", 1.2, 1.2)
