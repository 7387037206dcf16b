import json
import pathlib
import shutil
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import logic  # noqa: E402
import plant  # noqa: E402

LATCH_CHECK = "synth -top {top}; select -assert-none t:$dlatch* t:$_DLATCH*"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def synthesise(sources, top):
    script = f"read_slang {' '.join(str(source) for source in sources)}; " + LATCH_CHECK.format(top=top)
    return subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)


# Figures

def test_restore_time_is_the_next_edge():
    assert figures.restore_times([10.0], [5.0, 12.5, 20.0]) == [2.5]
    assert figures.restore_times([10.0, 30.0], [5.0, 12.5, 31.0]) == [2.5, 1.0]


def test_restore_time_fails_without_an_edge_or_a_loss():
    with pytest.raises(figures.FigureError):
        figures.restore_times([10.0], [5.0, 9.0])
    with pytest.raises(figures.FigureError):
        figures.restore_times([], [5.0])


def test_runt_found_and_full_pulses_kept():
    rises, falls = [0.0, 4.0, 8.0], [2.0, 6.0, 8.5]
    assert figures.pulse_widths(rises, falls) == [2.0, 2.0, 0.5]
    assert figures.runts(rises, falls, 2.0) == [0.5]
    assert figures.runts(rises[:2], falls[:2], 2.0) == []
    # half the legal width is a runt, nine tenths and more are not
    assert figures.runts([0.0], [1.0], 2.0) == [1.0]
    assert figures.runts([0.0], [1.8], 2.0) == []


def test_runt_check_fails_on_missing_edges():
    with pytest.raises(figures.FigureError):
        figures.runts([], [1.0], 2.0)
    with pytest.raises(figures.FigureError):
        figures.runts([5.0], [1.0], 2.0)
    with pytest.raises(figures.FigureError):
        figures.runts([0.0], [1.0], 0.0)


def test_periods():
    assert figures.periods([0.0, 4.0, 8.25]) == [4.0, 4.25]
    with pytest.raises(figures.FigureError):
        figures.periods([1.0])


# Bench results

def write_figures(path, entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    return path


def test_bench_takes_the_worst_restore_in_either_order(tmp_path):
    for order in ([60.5, 72.25], [72.25, 60.5]):
        path = write_figures(tmp_path / "figures.jsonl",
                             [{"reset_unknowns": 0}] + [{"watchdog_ns": value} for value in order])
        assert logic.read_figures(path) == (0, 72.25)
    path = write_figures(tmp_path / "figures.jsonl", [{"reset_unknowns": 0}, {"reset_unknowns": 3},
                                                     {"watchdog_ns": 50.0}])
    assert logic.read_figures(path) == (3, 50.0)


def test_bench_fails_on_missing_or_garbled_figures(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_figures(tmp_path / "none.jsonl")
    with pytest.raises(logic.BenchError):
        logic.read_figures(write_figures(tmp_path / "a.jsonl", [{"reset_unknowns": 0}]))
    with pytest.raises(logic.BenchError):
        logic.read_figures(write_figures(tmp_path / "b.jsonl", [{"watchdog_ns": 50.0}]))
    garbled = tmp_path / "c.jsonl"
    garbled.write_text('{"reset_unknowns": 0}\n{"watchdog_ns": 5\n')
    with pytest.raises(ValueError):
        logic.read_figures(garbled)


def test_bench_reads_failed_cases(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(
        '<testsuites><testsuite name="all" tests="3" failures="1">'
        '<testcase name="cold_start"/>'
        '<testcase name="lock_loss"><failure message="tile_en did not fall"/></testcase>'
        '<testcase name="registers"><error message="crash"/></testcase>'
        '</testsuite></testsuites>')
    assert logic.case_results(results) == {"cold_start": True, "lock_loss": False, "registers": False}
    with pytest.raises(logic.BenchError):
        logic.case_results(tmp_path / "missing.xml")


def test_bench_lists_every_case():
    names = logic.case_names()
    assert len(names) >= 6 and len(set(names)) == len(names)
    for name in ("reset_outputs", "calibrate_4ns", "calibrate_unreachable", "lost_pulse_low_supply",
                 "lost_pulse_ss_hot_low_supply", "shortest_sequence", "calibrate_off_grid", "abort_mid_window",
                 "acquire_from_preset_end"):
        assert name in names


# Stored model parameters

def test_ss_hot_parameters_load_and_give_the_long_period():
    from model.period import period
    params = plant.load_params()
    assert len(params.replica) == 512 and isinstance(params.line_response, tuple)
    # the slowest output of all, which the watchdog must not take for a lost one
    assert 13e-9 < period(params, 511, 0.9) < 16e-9
    assert period(params, 511, 0.9) > 1.5 * period(plant.typical(), 511, 0.9)


def test_parameters_without_their_command_or_garbled_fail(tmp_path):
    stored = json.loads(plant.SS_HOT_PARAMS.read_text())
    bare = tmp_path / "bare.json"
    bare.write_text(json.dumps(stored["params"]))
    with pytest.raises(ValueError, match="command"):
        plant.load_params(bare)
    unknown = tmp_path / "unknown.json"
    unknown.write_text(json.dumps({"command": stored["command"], "params": {**stored["params"], "gain": 1.0}}))
    with pytest.raises(TypeError):
        plant.load_params(unknown)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(plant.SS_HOT_PARAMS.read_text()[:-40])
    with pytest.raises(ValueError):
        plant.load_params(garbled)
    with pytest.raises(FileNotFoundError):
        plant.load_params(tmp_path / "missing.json")


class Handle:
    def __init__(self, value=0):
        self.value = value


def plant_at(q, divider, tile_en=0):
    fake = type("Dut", (), {"clk_logic": Handle()})()
    model = plant.Plant(fake)
    model.q, model.divider, model.tile_en, model.code, model.running = q, divider, tile_en, plant.RESET_CODE, True
    model.next_edge = 1000
    return model


def test_output_plan_ends_at_the_clk_pre_edge():
    high, low = plant_at(0, 0).half_fs(plant.RESET_CODE, 1), plant_at(0, 0).half_fs(plant.RESET_CODE, 0)
    # clk_pre moves on every second rise of Q
    model = plant_at(0, 0)
    model.plan()
    assert model.pending == [(1000, 1), (1000 + high, 0), (1000 + high + low, 1)]
    model = plant_at(0, 1)
    model.plan()
    assert model.pending == [(1000, 1)]
    model = plant_at(1, 1)
    model.plan()
    assert model.pending == [(1000, 0), (1000 + low, 1)]


def test_output_plan_takes_single_edges_where_they_are_seen():
    for setting in ("tile_en", "q_waiters", "_lose_next"):
        model = plant_at(0, 0)
        setattr(model, setting, 1)
        model.plan()
        assert model.pending == [(1000, 1)], setting


def test_sequence_word_puts_lock_samples_above_the_preset():
    assert plant.sequence_word(2, 4) == 0x0402
    assert plant.sequence_word(8, 16) == 0x1008


# RTL

def test_rtl_synthesises_without_latches():
    result = synthesise(sorted((ROOT / "rtl").glob("*.sv")), "clockgen_logic")
    assert result.returncode == 0, result.stdout + result.stderr


def test_latch_check_catches_a_latch(tmp_path):
    source = tmp_path / "latchy.sv"
    source.write_text("module latchy(input logic g, d, output logic q);\n"
                      "    always_latch if (g) q = d;\nendmodule\n")
    assert synthesise([source], "latchy").returncode != 0


def test_rtl_compiles_in_icarus(tmp_path):
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(tmp_path / "logic.vvp"),
                             "-s", "clockgen_logic", *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
                            capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr.strip(), result.stderr
