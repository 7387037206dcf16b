import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import cosim  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

VLOGIC = 1.2
PERIOD = 8e-9
FIRST_EDGE = 4e-9
DELAY = 0.3e-9
STOP = 360e-9
GRID = 100e-12
CODE = 0x0b5
RESET_CODE = cosim.RESET_CODE


def edge(number):
    """Time just after the numbered clk_logic rising edge, as a flop output would move."""
    return FIRST_EDGE + number * PERIOD + DELAY


def good_events():
    """The sequence the RTL gives on an 8 ns clock: 2 reset edges, 8 preset edges, 20 to run."""
    events = {
        "preset": [(0.0, 1), (edge(9), 0)],
        "pfd_en": [(edge(9), 1)],
        "run": [(edge(29), 1)],
        "relaunch": [(edge(30), 1), (edge(31), 0)],
        "tile_en": [(edge(35), 1)],
    }
    for bit in range(9):
        events[f"code{bit}"] = [(0.0, (RESET_CODE >> bit) & 1), (edge(5), (CODE >> bit) & 1)]
    return events


def waves_from(events, period=PERIOD):
    """Sampled waves of the clock and the outputs, each output stepping at its (time, level) events."""
    time = [index * GRID for index in range(int(STOP / GRID) + 1)]
    waves = {"time": time}
    waves["v(clk_logic)"] = [VLOGIC if moment >= FIRST_EDGE and (moment - FIRST_EDGE) % period < period / 2 else 0.0
                             for moment in time]
    for name in cosim.OUTPUTS:
        changes = sorted(events.get(name, []))
        values = []
        for moment in time:
            value = 0.0
            for when, level in changes:
                if moment >= when:
                    value = level * VLOGIC if level in (0, 1) else level
            values.append(value)
        waves[f"v({name})"] = values
    return waves


def check(events, code=CODE, period=PERIOD, **changes):
    waves = waves_from(events, period)
    waves.update(changes)
    return cosim.sequence(waves, VLOGIC, code, PERIOD)


# sequence measurement

def test_sequence_of_the_rtl_timing():
    figures = check(good_events())
    assert figures["preset_cycles"] == 10
    assert figures["lock_cycles"] == 20
    assert figures["code"] == CODE
    assert figures["relaunch_fall"] - figures["relaunch_rise"] == pytest.approx(PERIOD, abs=0.2e-9)
    assert figures["run_rise"] == pytest.approx(edge(29), abs=0.2e-9)
    assert figures["tile_rise"] == pytest.approx(edge(35), abs=0.2e-9)


def test_short_preset_fails():
    events = good_events()
    events["preset"] = [(0.0, 1), (edge(6), 0)]
    events["pfd_en"] = [(edge(6), 1)]
    with pytest.raises(measure.MeasureError, match="fewer than 8"):
        check(events)


def test_early_run_fails():
    events = good_events()
    events["run"] = [(edge(24), 1)]
    with pytest.raises(measure.MeasureError, match="samples of lock"):
        check(events)


def test_relaunch_two_cycles_wide_fails():
    events = good_events()
    events["relaunch"] = [(edge(30), 1), (edge(32), 0)]
    with pytest.raises(measure.MeasureError, match="wide"):
        check(events)


def test_second_relaunch_fails():
    events = good_events()
    events["relaunch"] += [(edge(33), 1), (edge(34), 0)]
    with pytest.raises(measure.MeasureError, match="2 times"):
        check(events)


def test_swapped_preset_and_pfd_en_fail():
    events = good_events()
    events["preset"], events["pfd_en"] = [(edge(9), 1)], [(0.0, 1), (edge(9), 0)]
    with pytest.raises(measure.MeasureError, match="preset, pfd_en not in the reset state"):
        check(events)


def test_tile_en_before_relaunch_fails():
    events = good_events()
    events["tile_en"] = [(edge(29), 1)]
    with pytest.raises(measure.MeasureError, match="before the relaunch"):
        check(events)


def test_reset_code_kept_fails():
    events = good_events()
    for bit in range(9):
        events[f"code{bit}"] = [(0.0, (RESET_CODE >> bit) & 1)]
    with pytest.raises(measure.MeasureError, match="was written"):
        check(events)


def test_code_moving_under_run_fails():
    events = good_events()
    events["code0"].append((edge(32), 0))
    with pytest.raises(measure.MeasureError, match="code0 moved"):
        check(events)


def test_unknown_code_bit_fails():
    events = good_events()
    events["code4"].append((edge(7), 0.5))
    with pytest.raises(measure.MeasureError, match="between the logic levels"):
        check(events)


def test_code_zero_at_time_zero_fails():
    events = good_events()
    for bit in range(9):
        events[f"code{bit}"] = [(edge(0), (RESET_CODE >> bit) & 1), (edge(5), (CODE >> bit) & 1)]
    with pytest.raises(measure.MeasureError, match="code3, code8 not in the reset state"):
        check(events)


def test_missing_vector_fails():
    waves = waves_from(good_events())
    del waves["v(run)"]
    with pytest.raises(measure.MeasureError, match="not saved"):
        cosim.sequence(waves, VLOGIC, CODE, PERIOD)


def test_clock_at_half_rate_fails():
    with pytest.raises(measure.MeasureError, match="clk_logic period"):
        check(good_events(), period=2 * PERIOD)


def test_no_run_fails():
    events = good_events()
    del events["run"]
    with pytest.raises(measure.MeasureError, match="run rose 0 times"):
        check(events)


# compilation and netlist

def test_compile_without_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim.shutil, "which", lambda name: None)
    with pytest.raises(cosim.CosimError, match="iverilog"):
        cosim.compile_logic(tmp_path, CODE)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(cosim.WRAPPER.read_text().replace("endmodule", ""))
    with pytest.raises(cosim.CosimError, match="iverilog failed"):
        cosim.compile_logic(tmp_path, CODE, wrapper=broken)


def test_code_out_of_range_fails(tmp_path):
    with pytest.raises(ValueError):
        cosim.compile_logic(tmp_path, 512)


def test_logic_lines_connect_the_ip_nodes():
    lines = cosim.logic_lines(1.08).splitlines()
    drivers = {line.split()[1] for line in lines if line.startswith("xlogic_out_")}
    assert drivers == set(cosim.OUTPUTS)
    readers = {line.split()[2] for line in lines if line.startswith("xlogic_in_")}
    assert readers == {"clk_logic", "slow", "fast", "clk_pre", cosim.RESET}
    bridge = next(line for line in lines if "adc_bridge" in line)
    assert "in_low=0.54 in_high=0.54" in bridge
    assert "out_high=1.08" in next(line for line in lines if "dac_bridge" in line)
    assert all("vbench" in line for line in lines if line.startswith("xlogic_"))


def test_reset_state_outputs_pass_an_inverter():
    cells = {line.split()[1]: line.split()[-1] for line in cosim.logic_lines(1.2).splitlines()
             if line.startswith("xlogic_out_")}
    inverted = {name for name, cell in cells.items() if cell.startswith("sg13g2_inv")}
    assert inverted == {"preset", "code3", "code8"}
    assert cosim.INVERT == 0b10000100000001


# the RTL on kit cells through d_cosim

def test_demo_runs_the_sequence(tmp_path):
    context = spice.Context("tt", folder=tmp_path)
    figures = cosim.run_demo(context)
    assert figures["code"] == cosim.DEMO_CODE != RESET_CODE
    assert figures["preset_cycles"] == 10
    assert figures["lock_cycles"] == 20
    assert figures["relaunch_fall"] - figures["relaunch_rise"] == pytest.approx(cosim.LOGIC_PERIOD, abs=0.2e-9)
    assert figures["tile_rise"] > figures["relaunch_fall"]
