import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import netlist  # noqa: E402

NETLIST = """
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xi a b inner
.ends outer
.subckt unused a b
r1 a b 2k
.ends unused
"""
BODY = "xo n1 0 outer\nv1 n1 0 1\n.op\n"


def test_closure_follows_instances_through_levels():
    subcircuits = netlist.definitions(NETLIST)[0]
    assert netlist.reached(BODY, subcircuits) == {"outer", "inner"}
    assert netlist.reached("xu n1 0 unused\n", subcircuits) == {"unused"}
    assert netlist.reached("r1 n1 0 1k\n", subcircuits) == set()


def test_continuation_and_parameters_do_not_hide_the_subcircuit():
    subcircuits = netlist.definitions(".subckt cell a b w=1\nr1 a b 1k\n.ends cell\n")[0]
    assert netlist.reached("xc n1\n+ 0 cell w=2\n", subcircuits) == {"cell"}
    assert netlist.reached("xc n1 0 params: cell=1\n", subcircuits) == set()


def test_first_definition_wins():
    text = ".subckt a p\nr1 p 0 1k\n.ends a\n.subckt a p\nr1 p 0 2k\n.ends a\n"
    assert "1k" in netlist.definitions(text)[0]["a"]


def test_design_decks_include_only_the_blocks_they_reach(tmp_path, monkeypatch):
    import cellsim
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "outer.spice").write_text(".subckt outer a b\nxi a b inner\n.ends outer\n")
    (circuits / "inner.spice").write_text(".subckt inner a b\nr1 a b 1k\n.ends inner\n")
    (circuits / "half.spice").write_text(".subckt half a b\nr1 a b\n")
    monkeypatch.setattr(cellsim, "ROOT", tmp_path)
    text = cellsim.cells_netlist("xo n1 0 outer\n")
    assert str(circuits / "outer.spice") in text
    assert str(circuits / "inner.spice") in text
    assert "half.spice" not in text

