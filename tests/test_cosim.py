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


def good_events(preset=2, samples=4):
    """The sequence the RTL gives on an 8 ns clock: 2 reset edges, the preset, 2 dropped samples,
    samples + 4 to run."""
    release = 1 + preset
    run = release + 2 + samples + 4
    events = {
        "preset": [(0.0, 1), (edge(release), 0)],
        "pfd_en": [(edge(release), 1)],
        "run": [(edge(run), 1)],
        "relaunch": [(edge(run + 1), 1), (edge(run + 2), 0)],
        "tile_en": [(edge(run + 5), 1)],
    }
    for bit in range(9):
        events[f"code{bit}"] = [(0.0, (RESET_CODE >> bit) & 1), (edge(4), (CODE >> bit) & 1)]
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


def check(events, code=CODE, period=PERIOD, **settings):
    return cosim.sequence(waves_from(events, period), VLOGIC, code, PERIOD, **settings)


# sequence measurement

def test_sequence_of_the_rtl_timing():
    figures = check(good_events())
    assert figures["preset_cycles"] == 4
    assert figures["lock_cycles"] == 10
    assert figures["code"] == CODE
    assert figures["relaunch_fall"] - figures["relaunch_rise"] == pytest.approx(PERIOD, abs=0.2e-9)
    assert figures["run_rise"] == pytest.approx(edge(13), abs=0.2e-9)
    assert figures["tile_rise"] == pytest.approx(edge(18), abs=0.2e-9)


def test_sequence_at_the_reset_settings():
    figures = check(good_events(preset=8, samples=16), preset_cycles=8, lock_samples=16)
    assert (figures["preset_cycles"], figures["lock_cycles"]) == (10, 22)


def test_ignored_sequence_write_fails():
    with pytest.raises(measure.MeasureError, match="where 2 \\+ 2 are expected"):
        check(good_events(preset=8, samples=4))
    with pytest.raises(measure.MeasureError, match="4 samples of lock"):
        check(good_events(preset=2, samples=16))


def test_short_preset_fails():
    events = good_events()
    events["preset"] = [(0.0, 1), (edge(2), 0)]
    events["pfd_en"] = [(edge(2), 1)]
    with pytest.raises(measure.MeasureError, match="held for 3"):
        check(events)


def test_early_run_fails():
    events = good_events()
    events["run"] = [(edge(10), 1)]
    with pytest.raises(measure.MeasureError, match="samples of lock"):
        check(events)


def test_run_counting_samples_from_before_the_release_fails():
    events = good_events()
    events["run"] = [(edge(11), 1)]
    with pytest.raises(measure.MeasureError, match="2 dropped samples"):
        check(events)


def test_relaunch_two_cycles_wide_fails():
    events = good_events()
    events["relaunch"] = [(edge(14), 1), (edge(16), 0)]
    with pytest.raises(measure.MeasureError, match="wide"):
        check(events)


def test_second_relaunch_fails():
    events = good_events()
    events["relaunch"] += [(edge(20), 1), (edge(21), 0)]
    with pytest.raises(measure.MeasureError, match="2 times"):
        check(events)


def test_swapped_preset_and_pfd_en_fail():
    events = good_events()
    events["preset"], events["pfd_en"] = [(edge(3), 1)], [(0.0, 1), (edge(3), 0)]
    with pytest.raises(measure.MeasureError, match="preset, pfd_en not in the reset state"):
        check(events)


def test_tile_en_before_relaunch_fails():
    events = good_events()
    events["tile_en"] = [(edge(13), 1)]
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
    events["code0"].append((edge(16), 0))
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
        events[f"code{bit}"] = [(edge(0), (RESET_CODE >> bit) & 1), (edge(4), (CODE >> bit) & 1)]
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


def test_sequence_settings_below_the_shortest_fail(tmp_path):
    with pytest.raises(ValueError, match="preset_cycles 1"):
        cosim.compile_logic(tmp_path, CODE, preset_cycles=1)
    with pytest.raises(ValueError, match="lock_samples 3"):
        cosim.compile_logic(tmp_path, CODE, lock_samples=3)
    with pytest.raises(ValueError, match="lock_samples 256"):
        cosim.compile_logic(tmp_path, CODE, lock_samples=256)


def compiled_parameters(program):
    """Parameter values of the wrapper in an Icarus program, from its .param lines."""
    values = {}
    for line in program.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[1] == ".param/l" and fields[3] == "0":
            values[fields[2].strip('"')] = int(fields[-1].rstrip(";").split("<")[1].rstrip(">"), 2)
    return values


def test_compile_passes_the_settings(tmp_path):
    defaults = compiled_parameters(cosim.compile_logic(tmp_path, CODE))
    assert (defaults["PRESET_CYCLES"], defaults["LOCK_SAMPLES"], defaults["CODE"]) == (2, 4, CODE)
    chosen = compiled_parameters(cosim.compile_logic(tmp_path, CODE, preset_cycles=9, lock_samples=17))
    assert (chosen["PRESET_CYCLES"], chosen["LOCK_SAMPLES"]) == (9, 17)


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
    assert figures["preset_cycles"] == 4
    assert figures["lock_cycles"] == 10
    assert figures["relaunch_fall"] - figures["relaunch_rise"] == pytest.approx(cosim.LOGIC_PERIOD, abs=0.2e-9)
    assert figures["tile_rise"] > figures["relaunch_fall"]
