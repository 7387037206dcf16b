import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import cellsim  # noqa: E402
import crossings  # noqa: E402

CASES = ROOT / "tests/cases"
CORNERS = cellsim.design_corners()


def run_of(text, returncode=0, crossing="ss_cold", deck="cml2cmos"):
    return crossings.Run(crossing, deck, returncode, text, crossings.first_error(text), 1.0, 1.0)


def judged(function, text, crossing="ss_cold"):
    judge = crossings.Judge(text, CORNERS[crossing])
    function(judge)
    return judge


# parsing

def test_numbers_known_answers():
    assert crossings.number("1.441870e+02") == pytest.approx(144.187)
    assert crossings.number("1.62614E-10") == pytest.approx(1.62614e-10)
    assert crossings.number("2.5n") == pytest.approx(2.5e-9)
    assert crossings.number("50u") == pytest.approx(50e-6)
    assert math.isnan(crossings.number("garbled"))
    assert math.isnan(crossings.number("1.2.3"))


def test_pairs_keep_every_value_in_order():
    text = "tail_vds_v = 0.25 tail_vdsat_v = 0.12\ntemp -40: tail_vds_v = 0.31 tail_vdsat_v = 0.2\n"
    found = crossings.pairs(text)
    assert found["tail_vds_v"] == [0.25, 0.31]
    assert found["tail_vdsat_v"] == [0.12, 0.2]


# verdicts on the logs in tests/cases

def test_passing_log():
    shown, failures = crossings.verdict(run_of((CASES / "crossings_pass.log").read_text()), crossings.cml2cmos,
                                        CORNERS["ss_cold"])
    assert failures == []
    assert "rise delay 95.2 ps" in shown and "fall delay 98.5 ps" in shown and "Vce peak 1.102 V" in shown


def test_error_line_fails_and_is_named():
    text = (CASES / "crossings_error.log").read_text()
    run = run_of(text)
    assert run.error == "Error: measure  out_fall  (WHEN) : out of interval"
    _, failures = crossings.verdict(run, crossings.cml2cmos, CORNERS["ss_cold"])
    assert failures == ["error line in the log"]
    _, failures = crossings.verdict(run_of(text, returncode=1), crossings.cml2cmos, CORNERS["ss_cold"])
    assert failures == ["cellsim exited 1"]


def test_missing_figure_fails():
    _, failures = crossings.verdict(run_of((CASES / "crossings_missing.log").read_text()), crossings.cml2cmos,
                                    CORNERS["ss_cold"])
    assert failures == ["not printed: delay_fall_ps"]


def test_nonzero_exit_fails_without_an_error_line():
    _, failures = crossings.verdict(run_of((CASES / "crossings_pass.log").read_text(), returncode=1),
                                    crossings.cml2cmos, CORNERS["ss_cold"])
    assert failures == ["cellsim exited 1"]


def test_double_delay_and_garbled_value_fail():
    text = (CASES / "crossings_pass.log").read_text()
    doubled = text.replace("delay_rise_ps = 9.520000e+01", "delay_rise_ps = 1.904000e+02")
    assert judged(crossings.cml2cmos, doubled).failures == ["rise delay 190.4 ps above 120 ps"]
    garbled = text.replace("delay_rise_ps = 9.520000e+01", "delay_rise_ps = nan")
    assert judged(crossings.cml2cmos, garbled).failures == ["delay_rise_ps does not parse as a number"]
    swapped = text.replace("delay_rise_ps = 9.520000e+01", "delay_rise_ps = -9.520000e+01")
    assert judged(crossings.cml2cmos, swapped).failures == ["rise delay -95.2 ps below 0 ps"]


def test_empty_log_fails_every_figure():
    judge = judged(crossings.cml2cmos, "")
    assert len(judge.missing) == 6 and judge.failures == []
    _, failures = crossings.verdict(run_of(""), crossings.cml2cmos, CORNERS["ss_cold"])
    assert failures == ["not printed: delay_rise_ps, delay_fall_ps, delay_aux_rise_ps, vce_max_v, power_uw, "
                        "aux_load_shift_ps"]
    doubled = (CASES / "crossings_pass.log").read_text() * 2
    assert "delay_rise_ps printed 2 times, expected 1" in judged(crossings.cml2cmos, doubled).failures


def test_first_error_skips_warnings():
    text = "Warning: Dynamic gmin stepping failed\nFAILED: the tail has no headroom\n"
    assert crossings.first_error(text) == "FAILED: the tail has no headroom"
    assert crossings.first_error("Note: Source stepping completed\n") is None


# worst values in both orders

@pytest.mark.parametrize("values", [[0.30, 0.37], [0.37, 0.30]])
def test_range_limit_catches_the_high_value_in_either_order(values):
    judge = crossings.Judge("", CORNERS["ss_cold"])
    judge.limit("swing", values, low=0.24, high=0.36, unit="V")
    assert judge.failures == ["swing 0.37 V above 0.36 V"]
    assert judge.shown == ["swing 0.3 to 0.37 V"]


@pytest.mark.parametrize("values", [[0.23, 0.30], [0.30, 0.23]])
def test_range_limit_catches_the_low_value_in_either_order(values):
    judge = crossings.Judge("", CORNERS["ss_cold"])
    judge.limit("swing", values, low=0.24, high=0.36, unit="V")
    assert judge.failures == ["swing 0.23 V below 0.24 V"]


def test_pump_worst_mismatch_in_either_order():
    lines = [f"  vctl {level}: up_ua = 100 dn_ua = 100 mismatch_pct = {0.2 if index else 1.4}"
             for index, level in enumerate([0.35, 0.45, 0.55, 0.65, 0.75, 0.85] * 2)]
    head = "k_cell = 0.8 k_diode = 0.7\n" + "".join(f"tail {c}: k_cell = 0.8\n" for c in ("100u", "200u", "250u"))
    tail = "startup: kick = 0.1 V, kick current = 0.01 uA\ncold start: icp_ua = 120 after 100 ns, 1.001 of the operating point\n"
    first = judged(crossings.pump, head + "\n".join(lines) + "\n" + tail)
    last = judged(crossings.pump, head + "\n".join(reversed(lines)) + "\n" + tail)
    assert first.failures == last.failures == ["mismatch magnitude 1.4 % above 1 %"]
    negative = judged(crossings.pump, head + "\n".join(lines).replace("= 1.4", "= -1.4") + "\n" + tail)
    assert negative.failures == ["mismatch magnitude 1.4 % above 1 %"]


# deck-specific readings

LOCK_LINES = {0.55: (0, 1), 0.8: (0, 1), 0.85: (0, 1), 0.97: (0, 0), 1: (0, 0), 1.03: (0, 0), 1.15: (1, 0),
              1.2: (1, 0), 1.45: (1, 0)}


def lock_log(flags):
    return "".join(f"line {delay}n: slow {slow} fast {fast}\n" for delay, (slow, fast) in flags.items())


def test_lock_detect_known_flags_pass_and_swapped_fail():
    assert judged(crossings.lock_detect, lock_log(LOCK_LINES)).failures == []
    swapped = {delay: (fast, slow) for delay, (slow, fast) in LOCK_LINES.items()}
    failures = judged(crossings.lock_detect, lock_log(swapped)).failures
    assert len(failures) == 6 and failures[0] == "line 0.55 ns read slow 1 fast 0"
    short = dict(list(LOCK_LINES.items())[:8])
    assert judged(crossings.lock_detect, lock_log(short)).failures == ["8 of 9 'line ...' lines printed"]


REPLICA = "".join(f"row code {code} rise_ps {rise} fall_ps {fall}\n" for code, rise, fall in
                  [(0, 240, 230), (16, 500, 480), (32, 800, 760), (64, 1300, 1250), (128, 1800, 1700),
                   (256, 2000, 1900), (511, 2400, 2300), (271, 2100, 2000)])


def test_replica_limits_hold_at_a_1v2_tile_only():
    assert judged(crossings.replica, REPLICA, "ss_cold").failures == []
    slow = REPLICA.replace("rise_ps 240 ", "rise_ps 480 ")
    assert judged(crossings.replica, slow, "ss_cold").failures == ["code 0 480 ps above 250 ps"]
    hot = judged(crossings.replica, slow, "ff_hot")
    assert hot.failures == [] and "code 0 230 to 480 ps (no limit)" in hot.shown
    unmeasured = REPLICA.replace("fall_ps 1900", "fall_ps -1")
    assert judged(crossings.replica, unmeasured, "ff_hot").failures == ["codes 256 not measured"]
    assert judged(crossings.replica, REPLICA.replace("code 511", "code 510"), "ss_cold").failures == [
        "code 0 or 511 missing"]


def test_edge_mux_group_nodes_fail_at_ff_hot_until_measured():
    text = ("nper = 4\npmean = 2.875e-09\noffgrid = 0\nglitches = 0\nsel_peak = 1.01\n"
            "tp_to_ck            =  5.244441e-10 targ=  1.330755e-08 trig=  1.278310e-08\n")
    assert judged(crossings.core, text, "ss_cold").failures == []
    assert judged(crossings.core, text, "ff_hot").failures == [
        "group nodes against VDDL and 1.32 V not measured by any deck"]
    assert judged(crossings.core, text.replace("glitches = 0", "glitches = 1"), "ss_cold").failures == [
        "glitches 1 above 0"]


def test_cml_div8_judges_each_temperature():
    block = "clk_logic_period_s = {}\nclk_logic_high_v = 1.18\npower_w = 0.0009\n"
    good = "".join(block.format("8.00002E-09") for _ in range(3))
    assert judged(crossings.cml_div8, good).failures == []
    wrong = block.format("8.00002E-09") * 2 + block.format("1.6E-08")
    assert judged(crossings.cml_div8, wrong).failures == ["period error 8000 ps above 8 ps"]


# crossings and decks

def test_crossing_settings():
    assert cellsim.corners().keys() == {"tt", "ss_hot", "ff_cold"}
    cold, hot = CORNERS["ss_cold"], CORNERS["ff_hot"]
    assert (cold["process"], cold["temp"], cold["vdd"], cold["params"]["vlogic"], cold["res"]) == ("ss", -40, 1.71, 1.14, "wcs")
    assert (hot["process"], hot["temp"], hot["vdd"]) == ("ff", 125, 1.89)
    assert hot["params"] == {"vlogic": 1.26, "vtile": 0.9} and hot["hbt"] == "bcs"
    assert [CORNERS["ss_bcs"][kind] for kind in ("res", "cap", "hbt")] == ["bcs"] * 3
    assert CORNERS["ss_bcs"]["temp"] == 125 and CORNERS["ss_bcs"]["process"] == "ss"
    assert [CORNERS["ff_wcs"][kind] for kind in ("res", "cap", "hbt")] == ["wcs"] * 3
    assert CORNERS["ff_wcs"]["temp"] == -40 and CORNERS["ff_wcs"]["process"] == "ff"
    assert "res_bcs\n" in cellsim.corner_header(CORNERS["ss_bcs"]) and "mos_ss\n" in cellsim.corner_header(CORNERS["ss_bcs"])


def test_every_deck_exists_once():
    decks = [deck for _, deck, _, _ in crossings.DECKS]
    assert len(set(decks)) == len(decks)
    for deck in decks:
        assert (ROOT / "benches/cells" / f"{deck}.sp").exists(), deck
    assert {block for block, _, _, _ in crossings.DECKS} == set(crossings.LIMITS)


def test_document_names_its_command_and_lists_failures():
    corner_runs = {}
    good = run_of((CASES / "crossings_pass.log").read_text())
    bad = run_of((CASES / "crossings_error.log").read_text(), returncode=1)
    for crossing in crossings.CROSSINGS:
        run = bad if crossing == "ff_hot" else good
        shown, failures = crossings.verdict(run, crossings.cml2cmos, CORNERS[crossing])
        corner_runs[crossing] = [("cml2cmos", "cml2cmos", "delay", (shown, failures, run))]
    text = crossings.document(corner_runs, CORNERS, 120.0, 60.0)
    assert text.splitlines()[0].startswith(".. Generated by tools/crossings.py") and "make crossings" in text.splitlines()[0]
    failures = text.split("Failures\n--------\n")[1]
    assert "``ff_hot``, ``cml2cmos``" in failures and "``ss_cold``" not in failures
    assert "First error line: ``Error: measure  out_fall  (WHEN) : out of interval``" in failures


def test_a_deck_that_cannot_run_fails(tmp_path):
    run = crossings.simulate("ss_cold", "no_such_deck", tmp_path)
    assert run.returncode != 0
    assert run.error.startswith("FileNotFoundError") and "no_such_deck.sp" in run.error
    _, failures = crossings.verdict(run, crossings.level_shift, CORNERS["ss_cold"])
    assert failures[0] == f"cellsim exited {run.returncode}"
    assert (tmp_path / "ss_cold/no_such_deck/cellsim.out").exists()


# the line's range at the crossings of rail and temperature

def line_run(name, returncode=0):
    text = (CASES / f"crossings_line_{name}.log").read_text()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    error = crossings.first_error(text) or (lines[-1] if returncode else None)
    return crossings.Run(name, "line", returncode, text, error, 1.0, 1.0)


def test_line_crossings_cover_each_process_rail_and_temperature():
    settings = {(CORNERS[name]["process"], CORNERS[name]["temp"], CORNERS[name]["vdd"],
                 CORNERS[name]["params"]["vlogic"]) for name in crossings.LINE_CROSSINGS}
    assert settings == {(process, temp, vdd, vlogic) for process in ("tt", "ss", "ff") for temp in (-40, 125)
                        for vdd, vlogic in ((1.71, 1.14), (1.89, 1.26))}
    assert len(crossings.LINE_CROSSINGS) == 12 and {"ss_hot", "ff_cold"} <= set(crossings.LINE_CROSSINGS)
    passives = {name: CORNERS[name].get("res") for name in crossings.LINE_CROSSINGS}
    assert {passives[name] for name in crossings.LINE_CROSSINGS if name.startswith("ff")} == {"bcs"}
    assert {passives[name] for name in crossings.LINE_CROSSINGS if name.startswith("ss")} == {"wcs"}
    assert {passives[name] for name in crossings.LINE_CROSSINGS if name.startswith("tt")} == {None}


def test_line_range_passing_run():
    shown, failures = crossings.verdict(line_run("tt_cold_high"), crossings.line_range, CORNERS["tt_cold_high"])
    assert failures == []
    assert shown == ["shortest 0.615 ns", "longest 1.46 ns", "preset 1.09 ns"]


def test_line_range_short_long_end_and_preset_fail():
    shown, failures = crossings.verdict(line_run("ff_hot_high"), crossings.line_range, CORNERS["ff_hot_high"])
    assert failures == ["longest 1.055 ns below 1.25 ns", "preset 0.742 ns below 0.8 ns"]


@pytest.mark.parametrize("figure, wrong, failure", [
    ("delay_min_ns = 0.6150", "delay_min_ns = 1.2300", "shortest 1.23 ns above 0.8 ns"),
    ("delay_max_ns = 1.4595", "delay_max_ns = 0.7298", "longest 0.7298 ns below 1.25 ns"),
    ("delay_preset_ns = 1.0896", "delay_preset_ns = 2.1792", "preset 2.179 ns above 1.2 ns"),
])
def test_line_range_doubled_or_halved_delay_fails(figure, wrong, failure):
    text = (CASES / "crossings_line_tt_cold_high.log").read_text()
    assert figure in text
    run = crossings.Run("tt_cold_high", "line", 0, text.replace(figure, wrong), None, 1.0, 1.0)
    assert crossings.verdict(run, crossings.line_range, CORNERS["tt_cold_high"])[1] == [failure]


def test_line_bench_that_stops_fails_with_its_reason():
    run = line_run("ss_cold_low", returncode=1)
    assert run.error == "line: vctl still moving between 84.0 and 87.0 ns: 3.4 mV"
    _, failures = crossings.verdict(run, crossings.line_range, CORNERS["ss_cold_low"])
    assert failures == ["the line bench exited 1", "not printed: delay_min_ns, delay_max_ns, delay_preset_ns"]


def test_line_run_at_an_unknown_crossing_fails(tmp_path):
    run = crossings.simulate_line("nokit_cold_low", tmp_path)
    assert run.returncode != 0 and "nokit_cold_low" in run.error
    _, failures = crossings.verdict(run, crossings.line_range, CORNERS["ss_cold"])
    assert failures[0] == f"the line bench exited {run.returncode}"


def test_document_lists_the_line_range_and_its_failures():
    corner_runs = {}
    good = run_of((CASES / "crossings_pass.log").read_text())
    for crossing in crossings.CROSSINGS:
        shown, failures = crossings.verdict(good, crossings.cml2cmos, CORNERS[crossing])
        corner_runs[crossing] = [("cml2cmos", "cml2cmos", "delay", (shown, failures, good))]
    line_results = {}
    for crossing in crossings.LINE_CROSSINGS:
        run = line_run("ff_hot_high" if crossing == "ff_hot_high" else "tt_cold_high")
        line_results[crossing] = (*crossings.verdict(run, crossings.line_range, CORNERS[crossing]), run)
    text = crossings.document(corner_runs, CORNERS, 120.0, 60.0, line_results, 4)
    assert "4 runs go at a time. The 16 runs took 2.0 CPU-minutes" in text.replace("\n", " ")
    section = text.split("Line range\n----------\n")[1].split("Failures\n--------\n")
    assert section[0].count("   * - ``") == 12 and "longest 1.055 ns below 1.25 ns" in section[0]
    assert "* ``ff_hot_high``, ``line``: longest 1.055 ns below 1.25 ns, preset 0.742 ns below 0.8 ns" in section[1]
    assert "``tt_cold_high``, ``line``" not in section[1]
