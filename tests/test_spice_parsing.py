import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

# ngspice output around two .meas results
STDOUT = """
Circuit: * replica

rise_0              =  1.234500e-10 targ=  6.234500e-10 trig=  5.000000e-10
fall_0              =  1.300000e-10 targ=  4.630000e-09 trig=  4.500000e-09
"""

# an ASCII raw file as ngspice 45 writes it (set filetype=ascii, write)
RAW = """Title: * rc raw format
Date: Sun Dec 20 13:51:15  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(b)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t0.000000000000000e+00

 1\t2.000000000000000e-13
\t2.000000000000000e-04
\t3.999200159968007e-08

 2\t4.000000000000001e-13
\t4.000000000000000e-04
\t1.199680079980804e-07

"""


def test_parse_figures_reads_meas_lines():
    found = spice.parse_figures(STDOUT, ["rise_0", "fall_0"])
    assert found == {"rise_0": pytest.approx(1.2345e-10), "fall_0": pytest.approx(1.3e-10)}


def test_parse_figures_fail_on_a_missing_figure():
    with pytest.raises(measure.MeasureError):
        spice.parse_figures(STDOUT, ["rise_0", "fall_0", "rise_1"])


@pytest.mark.parametrize("line", [
    "rise_1              =  failed",
    "Error: measure  rise_1  trig(TARG) : out of interval\n"
    " meas tran rise_1 trig v(q) val=0.6 rise=1 targ v(rs) val=0.6 rise=1 failed!",
])
def test_parse_figures_fail_on_a_failed_measure(line):
    with pytest.raises(measure.MeasureError):
        spice.parse_figures(STDOUT + line + "\n", ["rise_0", "rise_1"])


def test_parse_figures_fail_on_nan():
    with pytest.raises(measure.MeasureError):
        spice.parse_figures(STDOUT + "rise_1 = nan\n", ["rise_0", "rise_1"])


def test_parse_figures_fail_on_negative_nan_as_a_measurement():
    with pytest.raises(measure.MeasureError):
        spice.parse_figures(STDOUT + "rise_1 = -nan\n", ["rise_0", "rise_1"])


def test_parse_figures_fail_on_a_figure_printed_twice():
    with pytest.raises(measure.MeasureError):
        spice.parse_figures(STDOUT + "rise_0 = 2.5e-10\n", ["rise_0", "fall_0"])


def write(tmp_path, text):
    path = tmp_path / "run.raw"
    path.write_text(text)
    return path


def test_read_raw_ascii_reads_every_vector(tmp_path):
    vectors = spice.read_raw_ascii(write(tmp_path, RAW))
    assert list(vectors) == ["time", "v(a)", "v(b)"]
    assert vectors["time"] == pytest.approx([0.0, 2e-13, 4e-13])
    assert vectors["v(a)"] == pytest.approx([0.0, 2e-4, 4e-4])
    assert vectors["v(b)"][2] == pytest.approx(1.199680079980804e-07)


def test_read_raw_ascii_fails_without_a_header(tmp_path):
    with pytest.raises(measure.MeasureError):
        spice.read_raw_ascii(write(tmp_path, RAW.replace("Values:\n", "")))
    with pytest.raises(measure.MeasureError):
        spice.read_raw_ascii(write(tmp_path, RAW[:RAW.index("Values:")] + "Values:\n"))


def test_read_raw_ascii_fails_on_a_point_cut_short(tmp_path):
    truncated = RAW[:RAW.rindex("\t1.199680079980804e-07")]
    with pytest.raises(measure.MeasureError):
        spice.read_raw_ascii(write(tmp_path, truncated))


def test_read_raw_ascii_fails_on_missing_points(tmp_path):
    truncated = RAW[:RAW.index(" 2\t")]
    with pytest.raises(measure.MeasureError):
        spice.read_raw_ascii(write(tmp_path, truncated))


# operating point over gmin

class FailingContext:
    """Fails its operating point until a deck carries the given gmin."""

    def __init__(self, converges_at, error="no operating point"):
        self.converges_at, self.error, self.decks = converges_at, error, []

    def run(self, name, body):
        self.decks.append(body)
        if f".options {self.converges_at}" not in body:
            raise spice.SimulationError(f"{name}: ngspice failed (1): The {self.error} could not be simulated")
        return "ran"


def test_gmin_tries_go_on_until_the_operating_point_is_found():
    context = FailingContext("gmin=1e-11", error="operating point")
    assert spice.run_over_gmin(context, "loop", "body") == "ran"
    assert [deck.splitlines()[0] for deck in context.decks] == [".options gmin=1e-12", ".options gmin=1e-11"]


def test_the_last_try_shunts_every_node():
    context = FailingContext("gmin=1e-12 rshunt=1e12", error="operating point")
    assert spice.run_over_gmin(context, "loop", "body") == "ran"
    assert len(context.decks) == 4


def test_no_operating_point_at_any_gmin_fails():
    context = FailingContext("gmin=1e-9", error="operating point")
    with pytest.raises(spice.SimulationError, match="no operating point"):
        spice.run_over_gmin(context, "loop", "body")
    assert len(context.decks) == 4


def test_other_simulation_errors_are_not_retried():
    context = FailingContext("gmin=1e-11", error="timestep too small in the transient")
    with pytest.raises(spice.SimulationError, match="timestep"):
        spice.run_over_gmin(context, "loop", "body")
    assert len(context.decks) == 1
