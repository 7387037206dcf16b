import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402


def raw_text(names, rows):
    """An ASCII raw file as ngspice writes it, one row of values per point."""
    lines = ["Title: * start", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


NAMES = ["time", "v(xdll.vbn)", "v(xdll.xdiv.xhalf1.masp)", "v(n.xdll.xm1.nsg13_lv_nmos#si)", "i(vdda)"]
ROWS = [[0.0, 1.03, 1.45, 0.2, -1e-3], [1e-12, 1.031, 1.46, 0.2, -1e-3]]

# a level with a node between two kit resistors and one that also meets a transistor
LEVELS = """
.subckt swing ref out vbn vss
xrtop ref mid1 vss rppd w=0.5u l=30u
xrbot mid1 vss vss rppd w=0.5u l=30u
xrload ref gate vss rhigh w=0.5u l=10u
xm1 out gate vbn vss sg13_hv_nmos w=1u l=1u
+ ng=1
.ends swing
.subckt dll ref out vbn vss
xswing ref out vbn vss swing
.ends dll
"""
DECK = LEVELS + "xdll ref_in out vbn 0 dll\n"


class ShuntContext:
    """Finds its operating point only under the given shunt, and writes the raw file it is given."""

    def __init__(self, folder, converges_with, raw):
        self.folder, self.converges_with, self.raw, self.decks = pathlib.Path(folder), converges_with, raw, []

    def run(self, name, body):
        self.decks.append(body)
        if self.converges_with not in body:
            raise spice.SimulationError(f"{name}: ngspice failed (1): The operating point could not be simulated")
        if self.raw is not None:
            (self.folder / f"{name}.raw").write_text(self.raw)
        return ""


def test_operating_point_is_the_first_point(tmp_path):
    (tmp_path / "start.raw").write_text(raw_text(NAMES, ROWS))
    point = spice.operating_point(tmp_path / "start.raw")
    assert point["xdll.vbn"] == 1.03
    assert point["xdll.xdiv.xhalf1.masp"] == 1.45
    assert "i(vdda)" not in point and "vdda" not in point


def test_cut_short_raw_fails(tmp_path):
    text = raw_text(NAMES, ROWS)
    (tmp_path / "start.raw").write_text(text[:text.rindex("1.46")])
    with pytest.raises(measure.MeasureError, match="cut short"):
        spice.operating_point(tmp_path / "start.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.operating_point(tmp_path / "start.raw")


def test_raw_without_time_fails(tmp_path):
    (tmp_path / "start.raw").write_text(raw_text(["v(a)", "v(b)"], [[1.0, 2.0]]))
    with pytest.raises(measure.MeasureError, match="time zero"):
        spice.operating_point(tmp_path / "start.raw")


def test_nan_in_the_operating_point_fails(tmp_path):
    (tmp_path / "start.raw").write_text(raw_text(NAMES, ROWS).replace("1.450000000000000e+00", "nan"))
    with pytest.raises(measure.MeasureError, match="masp"):
        spice.operating_point(tmp_path / "start.raw")


def test_shunts_are_tried_in_turn(tmp_path):
    context = ShuntContext(tmp_path, "klu gshunt=2e-6", raw_text(NAMES, ROWS))
    point = spice.shunted_point(context, "start", "deck", "reltol=2e-3")
    assert point["xdll.vbn"] == 1.03
    assert len(context.decks) == 2
    assert ".options reltol=2e-3 sparse gshunt=2e-6" in context.decks[0]
    assert "tran 1p 1p" in context.decks[1]


def test_no_shunt_converging_fails(tmp_path):
    context = ShuntContext(tmp_path, "gshunt=1e-3", raw_text(NAMES, ROWS))
    with pytest.raises(spice.SimulationError, match="no operating point"):
        spice.shunted_point(context, "start", "deck", "klu")
    assert len(context.decks) == len(spice.START_SHUNTS)


def test_converged_run_without_raw_fails(tmp_path):
    context = ShuntContext(tmp_path, "gshunt=2e-6", None)
    with pytest.raises(FileNotFoundError):
        spice.shunted_point(context, "start", "deck", "klu")


def test_resistor_only_node_is_found():
    circuits = spice.subcircuits(DECK)
    assert spice.resistor_only(circuits, "xdll.xswing.mid1")
    assert not spice.resistor_only(circuits, "xdll.xswing.gate")
    assert not spice.resistor_only(circuits, "xdll.vbn")
    assert not spice.resistor_only(circuits, "xdll.xunknown.mid1")


def test_held_point_lines():
    point = {"xdll.xswing.mid1": 0.9, "xdll.xswing.gate": 1.2, "xdll.xswing.xm1.t": 0.0, "xdll.vbn": 1.03,
             "n.xdll.xswing.xm1.nsg13_hv_nmos#si": 0.1, "ref_in": 0.0, "xdll.xswing.xrtop.dt": 0.0}
    lines = spice.held_point(point, DECK, "xdll", skip=["XDLL.VBN"]).splitlines()
    assert lines == [".ic v(xdll.xswing.gate)=1.2", ".ic v(xdll.xswing.xrtop.dt)=0"]


def write_run(folder, deck, init="set num_threads=1\n"):
    (folder / "dll.sp").write_text(deck)
    if init is not None:
        (folder / ".spiceinit").write_text(init)


def test_unshunted_run_passes(tmp_path):
    write_run(tmp_path, "* dll\n.options klu reltol=2e-3\n.end\n")
    assert "no gshunt or rshunt" in spice.check_unshunted(tmp_path, "dll")


@pytest.mark.parametrize("deck, init, message", [
    ("* dll\n.options klu gshunt=2e-6\n", "", "dll.sp sets a shunt"),
    ("* dll\n.option RSHUNT = 1e12\n", "", "dll.sp sets a shunt"),
    ("* dll\n.options klu\n", "option gshunt=1e-9\n", ".spiceinit sets a shunt"),
    ("* dll\n.options klu\n", None, "missing"),
])
def test_shunted_or_unknown_run_fails(tmp_path, deck, init, message):
    write_run(tmp_path, deck, init)
    with pytest.raises(spice.SimulationError, match=message):
        spice.check_unshunted(tmp_path, "dll")


def test_missing_deck_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.check_unshunted(tmp_path, "dll")
