import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import runcache  # noqa: E402

HEADER = ".temp 25\n.param vdd=1.8\n"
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


def test_key_follows_reached_subcircuits_only():
    base = runcache.key(HEADER, NETLIST, "", BODY, "set num_threads=1")
    assert runcache.key(HEADER, NETLIST.replace("2k", "3k"), "", BODY, "set num_threads=1") == base
    assert runcache.key(HEADER, NETLIST.replace("1k", "3k"), "", BODY, "set num_threads=1") != base
    assert runcache.key(HEADER.replace("25", "125"), NETLIST, "", BODY, "set num_threads=1") != base
    assert runcache.key(HEADER, NETLIST, "", BODY.replace("v1 n1 0 1", "v1 n1 0 2"), "set num_threads=1") != base
    assert runcache.key(HEADER, NETLIST, "", BODY, "set num_threads=2") != base


def test_key_reads_the_files_it_names(tmp_path):
    cell = tmp_path / "inner.spice"
    cell.write_text(".subckt inner a b\nr1 a b 1k\n.ends inner\n")
    library = tmp_path / "models.lib"
    library.write_text("* corner\n")
    header = f".lib {library} mos_tt\n"
    netlist = f".include {cell}\n.subckt outer a b\nxi a b inner\n.ends outer\n"
    keys = [runcache.key(header, netlist, "", BODY, "")]
    cell.write_text(".subckt inner a b\nr1 a b 5k\n.ends inner\n")
    keys.append(runcache.key(header, netlist, "", BODY, ""))
    library.write_text("* corner, changed\n")
    keys.append(runcache.key(header, netlist, "", BODY, ""))
    assert len(set(keys)) == 3


def test_continuation_and_parameters_do_not_hide_the_subcircuit():
    netlist = ".subckt cell a b w=1\nr1 a b 1k\n.ends cell\n"
    body = "xc n1\n+ 0 cell w=2\n"
    base = runcache.key(HEADER, netlist, "", body, "")
    assert runcache.key(HEADER, netlist.replace("1k", "2k"), "", body, "") != base


def test_run_reuses_files_and_output(tmp_path, monkeypatch):
    monkeypatch.setattr(runcache, "STORE", tmp_path / "store")
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    calls = []

    def simulate(folder):
        def run():
            calls.append(folder)
            (folder / "deck.txt").write_text("time v\n0 1\n")
            (folder / "other.txt").write_text("not this run's")
            return "figure = 1"
        return run

    assert runcache.run(first, "deck", "abc", simulate(first)) == "figure = 1"
    assert runcache.run(second, "deck", "abc", simulate(second)) == "figure = 1"
    assert calls == [first]
    assert (second / "deck.txt").read_text() == "time v\n0 1\n"
    assert not (second / "other.txt").exists()


def test_failed_run_stores_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(runcache, "STORE", tmp_path / "store")

    def fail():
        raise RuntimeError("no convergence")

    with pytest.raises(RuntimeError):
        runcache.run(tmp_path, "deck", "abc", fail)
    calls = []
    runcache.run(tmp_path, "deck", "abc", lambda: calls.append(1) or "ok")
    assert calls == [1]


def test_relative_include_cannot_be_keyed():
    with pytest.raises(ValueError):
        runcache.key(HEADER, ".include cells.spice\n", "", BODY, "")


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

