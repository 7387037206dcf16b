import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402
import start  # noqa: E402

BIAS = {"vbn": 1.05, "vpre": 0.62, "xbias.gate": 0.446, "xbias.vsrc": 0.12}

# the head of a log from a transient whose operating point needed gmin stepping
CONVERGED = """Circuit: * start
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Initial Transient Solution
--------------------------
vdda                                       1.8
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""

FAILED = """Circuit: * start
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Error: Transient op failed, timestep too small
"""


def test_start_lines_place_the_bias_and_filter_under_the_path():
    lines = spice.start_lines(BIAS, "xdut.xdll").splitlines()
    assert ".ic v(xdut.xdll.xbias.vsrc)=0.12" in lines
    assert ".ic v(xdut.xdll.vbn)=1.05" in lines
    assert ".ic v(vctl)=0.62 v(xdut.xdll.xfilter.xcf.1)=0.62" in lines
    assert "xdiv" not in "".join(lines)


def test_start_lines_at_the_top_level():
    lines = spice.start_lines(BIAS, "").splitlines()
    assert ".ic v(xbias.gate)=0.446" in lines
    assert ".ic v(vctl)=0.62 v(xfilter.xcf.1)=0.62" in lines


def test_start_lines_need_vpre():
    with pytest.raises(KeyError):
        spice.start_lines({"vbn": 1.05}, "")


def test_convergence_names_the_method():
    assert spice.convergence(CONVERGED) == "dynamic gmin stepping"
    assert spice.convergence(CONVERGED.replace("Note: Starting dynamic gmin stepping\n", "")
                             .replace("Note: Dynamic gmin stepping completed\n", "")) == "newton"


@pytest.mark.parametrize("log", [FAILED, "", "Circuit: * start\n"])
def test_convergence_fails_without_an_operating_point(log):
    with pytest.raises(spice.SimulationError):
        spice.convergence(log)


def test_undefined_pairs_finds_a_symmetric_latch():
    waves = {"a": [1.8, 1.5], "b": [1.5, 1.8], "c": [1.75, 1.5], "d": [1.74, 1.8]}
    pairs = {"held": ("a", "b"), "symmetric": ("c", "d")}
    assert start.undefined_pairs(waves, pairs) == ["symmetric"]
    assert start.undefined_pairs(waves, {"swapped": ("b", "a")}) == []


def test_undefined_pairs_fails_on_a_missing_trace():
    with pytest.raises(KeyError):
        start.undefined_pairs({"a": [1.8]}, {"held": ("a", "b")})


def test_first_regular_edge_skips_a_runt():
    edges = [1.667e-9, 8.721e-9, 16.721e-9]
    assert start.first_regular_edge(edges, 8e-9) == pytest.approx(8.721e-9)
    # half and twice the period are both refused
    with pytest.raises(measure.MeasureError):
        start.first_regular_edge([0.0, 4e-9, 20e-9], 8e-9)
    with pytest.raises(measure.MeasureError):
        start.first_regular_edge([], 8e-9)


def test_line_delays_follow_each_wavefront():
    # five taps a quarter of a 1.2 ns line apart, launched every 1 ns
    launches = [k * 1e-9 for k in range(4)]
    taps = [[launch + tap * 0.3e-9 for launch in launches] for tap in range(5)]
    delays = start.line_delays(taps)
    assert [round(delay * 1e12) for _, delay in delays] == [1200] * 4


def test_line_delays_fail_without_a_full_wavefront():
    with pytest.raises(measure.MeasureError):
        start.line_delays([[0.0], [0.3e-9], []])
