#!/usr/bin/env python3
"""Each block's shortest design deck at the corner crossings, and the line bench at twelve crossings of rail
and temperature, written to doc/crossings.rst."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cellsim  # noqa: E402

CROSSINGS = ["ss_cold", "ff_hot", "ss_bcs", "ff_wcs"]
LINE_CROSSINGS = cellsim.RANGE_CORNERS
WORKERS = 2
LV_LIMIT = 1.32
COMMAND = "make crossings"

PAIR = re.compile(r"\b([A-Za-z]\w*)\s*=\s*([^\s,]+)")


def number(text):
    """A float from a figure's text, SPICE suffixes included; NaN when it does not parse."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        return math.nan
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def pairs(text):
    """Every NAME = VALUE in a log, in order, as lists of floats per name."""
    found = {}
    for line in text.splitlines():
        for name, value in PAIR.findall(line):
            found.setdefault(name, []).append(number(value))
    return found


def first_error(text):
    problems = cellsim.problem_lines(text)
    return problems[0] if problems else None


def figure(value, unit=""):
    if not math.isfinite(value):
        return str(value)
    return f"{value:.4g}{' ' + unit if unit else ''}"


def span(values, unit=""):
    low, high = figure(min(values)), figure(max(values))
    return figure(max(values), unit) if low == high else f"{low} to {figure(max(values), unit)}"


class Judge:
    """Figures shown and limits checked for one run of one deck."""

    def __init__(self, text, corner):
        self.text = text
        self.corner = corner
        self.values = pairs(text)
        self.shown = []
        self.failures = []
        self.missing = []

    @property
    def vlogic(self):
        return self.corner["params"]["vlogic"]

    @property
    def vtile(self):
        return self.corner["params"]["vtile"]

    def get(self, name, count=1, scale=1.0):
        """The values of a figure, which must be printed exactly count times and be finite."""
        values = self.values.get(name, [])
        if not values:
            self.missing.append(name)
            return None
        if len(values) != count:
            self.failures.append(f"{name} printed {len(values)} times, expected {count}")
            return None
        if not all(math.isfinite(value) for value in values):
            self.failures.append(f"{name} does not parse as a number")
            return None
        return [value * scale for value in values]

    def both(self, first, second, scale=1.0):
        """Two figures printed once each, such as the rising and falling edge of one delay."""
        values = [self.get(first, scale=scale), self.get(second, scale=scale)]
        return None if None in values else values[0] + values[1]

    def rows(self, pattern, count):
        """Groups of a regular expression over the log's lines, which must match count lines."""
        found = [match.groups() for match in re.finditer(pattern, self.text, re.M)]
        kind = pattern.lstrip("^").split("(")[0].split("=")[0].strip()
        if len(found) != count:
            self.failures.append(f"{len(found)} of {count} '{kind} ...' lines printed")
            return None
        converted = [tuple(number(group) for group in groups) for groups in found]
        if not all(math.isfinite(value) for groups in converted for value in groups):
            self.failures.append(f"a '{kind} ...' line does not parse")
            return None
        return converted

    def show(self, text):
        self.shown.append(text)

    def limit(self, label, values, low=None, high=None, unit=""):
        """Show the worst of values and fail it outside [low, high]."""
        if values is None:
            return
        values = list(values)
        self.show(f"{label} {span(values, unit)}")
        if high is not None and max(values) > high:
            self.failures.append(f"{label} {figure(max(values), unit)} above {figure(high, unit)}")
        if low is not None and min(values) < low:
            self.failures.append(f"{label} {figure(min(values), unit)} below {figure(low, unit)}")

    def record(self, label, values, unit=""):
        """Show figures that no limit judges."""
        if values is None:
            return
        self.show(f"{label} {span(values, unit)} (no limit)")

    def require(self, ok, text):
        if not ok:
            self.failures.append(text)


# bias: start-up, unit current, switched-capacitor settling in a phase, lv stress with the reference stopped
def bias(judge):
    judge.limit("unit current", judge.get("iunit_ua"), low=25, unit="µA")
    judge.record("vpre", judge.get("vpre_v"), "V")
    judge.limit("charge fraction", judge.get("charge_fraction"), low=0.99)
    residue = judge.get("residue_fraction")
    judge.limit("residue fraction", residue and [abs(value) for value in residue], high=0.01)
    judge.limit("lv peak", judge.get("lv_high_v"), high=LV_LIMIT, unit="V")
    power = judge.both("p_vdda_mw", "p_vddl_mw")
    judge.record("power", power and [sum(power)], "mW")


# cmos2cml: CML levels and delay at 1 GHz into D0 and the divider, tail headroom at three temperatures, lv stress
def cmos2cml(judge):
    judge.record("swing", judge.get("swing_v", 3), "V")
    judge.record("delay", judge.both("delay_rise_s", "delay_fall_s", scale=1e12), "ps")
    judge.record("power", judge.get("power_w", scale=1e3), "mW")
    drain, saturation = judge.get("tail_vds_v", 3), judge.get("tail_vdsat_v", 3)
    if drain and saturation:
        judge.limit("tail headroom", [d - s for d, s in zip(drain, saturation)], low=0.01, unit="V")
    judge.limit("lv peak", judge.get("lv_high_v", 2), high=LV_LIMIT, unit="V")


# cml_cell: one cell between two like it, delay and swing over 100 to 250 µA of tail current
def cml_cell(judge):
    judge.record("delay", judge.get("delay_ps", 7), "ps")
    judge.limit("swing", judge.get("swing_v", 7), low=0.24, high=0.36, unit="V")
    judge.limit("delay × current spread", judge.get("delay_current_spread"), high=0.10)


# cml2cmos: one converter on a line cell at 1 GHz with its phase loads, delay, Vce and isolation of out from aux
def cml2cmos(judge):
    judge.limit("rise delay", judge.get("delay_rise_ps"), low=0, high=120, unit="ps")
    judge.limit("fall delay", judge.get("delay_fall_ps"), low=0, high=120, unit="ps")
    judge.record("aux rise delay", judge.get("delay_aux_rise_ps"), "ps")
    judge.limit("Vce peak", judge.get("vce_max_v"), high=1.2, unit="V")
    judge.record("power", judge.get("power_uw"), "µW")
    judge.record("aux load shift", judge.get("aux_load_shift_ps"), "ps")


# cml_div8: divide by 8 from the 1 GHz reference through cmos2cml, at -40, 25 and 125 C whatever the crossing
def cml_div8(judge):
    periods = judge.get("clk_logic_period_s", 3, scale=1e9)
    if periods:
        judge.limit("period error", [abs(period - 8) * 1e3 for period in periods], high=8, unit="ps")
    judge.limit("clk_logic high", judge.get("clk_logic_high_v", 3), low=0.9 * judge.vlogic, unit="V")
    judge.record("power", judge.get("power_w", 3, scale=1e3), "mW")


# pfd: overlap and reset cycle at zero error, opening after enable, pulse widths for ±5, 20 and 200 ps of error
def pfd(judge):
    judge.limit("overlap", judge.get("overlap_ps"), low=60, high=120, unit="ps")
    judge.limit("reset cycle", judge.get("reset_ps"), high=500, unit="ps")
    judge.limit("opening after P0", judge.get("open_ps"), low=200, high=500, unit="ps")
    judge.record("gain", judge.get("gain", 5))


# pump: k against the cell tail, UP/DN mismatch over vctl 0.35 to 0.85 V at both rails, start-up release, cold start
def pump(judge):
    judge.limit("k", judge.get("k_cell", 4), low=0.784, high=0.816)
    mismatch = judge.get("mismatch_pct", 12)
    judge.limit("mismatch magnitude", mismatch and [abs(value) for value in mismatch], high=1, unit="%")
    judge.limit("kick current", judge.get("current"), high=0.1, unit="µA")
    ratio = judge.rows(r"after 100 ns, (\S+) of the operating point", 1)
    judge.limit("cold-start current ratio", None if ratio is None else [ratio[0][0]], low=0.98, high=1.02)


# loop_filter: preset pull-in from 0 V and 1.14 V, release step and filter capacitance
def loop_filter(judge):
    judge.record("pull-in", judge.both("pull_in_low_ns", "pull_in_high_ns"), "ns")
    steps = judge.rows(r"^release_step_mv = (\S+) (\S+)", 1)
    judge.record("release step", None if steps is None else steps[0], "mV")
    judge.limit("C_F", judge.get("cf_pf"), low=1, high=2, unit="pF")


# vtoi: transfer curve and monotonicity, output pole, lv stress with the bias alive and dead
def vtoi(judge):
    judge.record("tail current", judge.both("i_low_ua", "i_high_ua"), "µA")
    judge.limit("slope minimum", judge.get("gm_min"), low=-1, unit="µA/V")
    judge.limit("pole", judge.get("pole_mhz"), low=100, unit="MHz")
    judge.limit("lv peak", judge.get("lv_high_v", 2), high=LV_LIMIT, unit="V")


# replica: rise and fall delay of the replica and shifter at eight codes from 0 to the top (511)
def replica(judge):
    rows = judge.rows(r"^row code (\S+) rise_ps (\S+) fall_ps (\S+)", 8)
    if rows is None:
        return
    delays = {int(code): (rise, fall) for code, rise, fall in rows}
    unmeasured = sorted(code for code, pair in delays.items() if min(pair) <= 0)
    if unmeasured or 0 not in delays or 511 not in delays:
        judge.failures.append(f"codes {', '.join(map(str, unmeasured))} not measured" if unmeasured
                              else "code 0 or 511 missing")
        return
    if judge.vtile == 1.2:
        judge.limit("code 0", delays[0], high=250, unit="ps")
        judge.limit("code 511", delays[511], low=2200, unit="ps")
    else:
        judge.record("code 0", delays[0], "ps")
        judge.record("code 511", delays[511], "ps")


# level_shift: both edges from the tile supply to VDDL, and the static current with in high and low
def level_shift(judge):
    judge.limit("rise delay", judge.get("rise_ps"), low=0, high=100, unit="ps")
    judge.limit("fall delay", judge.get("fall_ps"), low=0, high=100, unit="ps")
    judge.record("static current", judge.both("high_ua", "low_ua"), "µA")


# pulse_gen: arrival to tp, release on q, on ck and by the 8-tap timeout, and the timer's restart
def pulse_gen(judge):
    for name in ("in_to_tp", "q_to_tp_fall", "timeout", "ck_to_tp_fall"):
        judge.record(name.replace("_", " "), judge.get(name, scale=1e12), "ps")
    judge.get("tp_rise")
    judge.get("restart")


# edge_detect: sampler decision and sel from tp with static phases, sel cleared when tp falls
def edge_detect(judge):
    judge.limit("tp to sel", judge.get("t_sel", scale=1e12), low=0, high=220, unit="ps")
    judge.record("tp low to sel clear", judge.get("t_clear", scale=1e12), "ps")
    judge.limit("other sels summed", judge.get("others_max"), high=judge.vlogic / 2, unit="V")


# clock_ff: clock to Q on both edges, relaunch one-shot width, and Q's edge count through run and relaunch
def clock_ff(judge):
    judge.limit("clock to Q", judge.both("ckq_rise", "ckq_fall", scale=1e12), low=0, high=100, unit="ps")
    judge.limit("one-shot", judge.get("shot_width", scale=1e12), low=100, high=150, unit="ps")
    edges = judge.get("q_edges")
    judge.show(f"Q edges {figure(edges[0])}" if edges else "Q edges missing")
    if edges:
        judge.require(abs(edges[0] - 6) < 0.5, f"{figure(edges[0])} Q edges, expected 6")


# clock_buf: 10 to 90 % slew into the 0.5 pF tile clock load, and its delay from Q
def clock_buf(judge):
    judge.limit("slew", judge.both("rise_slew_ps", "fall_slew_ps"), low=0, high=100, unit="ps")
    judge.record("delay", judge.both("rise_delay_ps", "fall_delay_ps"), "ps")


# prescale4: divide ratio and duty at 400 and 200 MHz from both start states
def prescale4(judge):
    rows = judge.rows(r"^row period (\S+) start (\S+) ratio (\S+) duty (\S+)", 4)
    if rows is None:
        return
    judge.limit("ratio", [row[2] for row in rows], low=3.98, high=4.02)
    judge.record("duty", [row[3] for row in rows])


# lock_detect: slow and fast flags for nine line delays from clamp to clamp
def lock_detect(judge):
    rows = judge.rows(r"^line (\S+): slow (\S+) fast (\S+)", 9)
    if rows is None:
        return
    wrong = [row for row in rows if (row[1], row[2]) != (float(row[0] > 1.125e-9), float(row[0] < 0.875e-9))]
    judge.show(f"{len(rows) - len(wrong)} of 9 lines flagged right")
    for line, slow, fast in wrong:
        judge.failures.append(f"line {figure(line * 1e9)} ns read slow {slow:g} fast {fast:g}")


# edge_mux: the controller core loop (pulse_gen, edge_detect, edge_mux, clock_ff, an inverter chain as replica)
# on phases from 30 ps sources through 300 Ohm, periods on the tap grid and free of glitches
def core(judge):
    periods = judge.get("nper")
    judge.limit("periods", periods, low=2)
    judge.record("mean period", judge.get("pmean", scale=1e9), "ns")
    judge.limit("off-grid periods", judge.get("offgrid"), high=0)
    judge.limit("glitches", judge.get("glitches"), high=0)
    judge.limit("sels high at once", judge.get("sel_peak"), high=1.5)
    judge.record("tp to ck", judge.get("tp_to_ck", scale=1e12), "ps")
    if judge.corner["name"] == "ff_hot":
        judge.failures.append("group nodes against VDDL and 1.32 V not measured by any deck")


# line: the line bench (benches/line.py) at a crossing, judged against the specification's range and preset
def line_range(judge):
    judge.limit("shortest", judge.get("delay_min_ns"), high=0.8, unit="ns")
    judge.limit("longest", judge.get("delay_max_ns"), low=1.25, unit="ns")
    judge.limit("preset", judge.get("delay_preset_ns"), low=0.8, high=1.2, unit="ns")


# block, deck under benches/cells, what it shows, judge
DECKS = [
    ("bias", "bias", "start-up, unit current, switch settling, lv stress with the reference stopped", bias),
    ("cmos2cml", "cmos2cml", "CML levels and delay at 1 GHz, tail headroom at three temperatures, lv stress",
     cmos2cml),
    ("cml_cell", "cml_cell", "delay and swing of one loaded cell over 100 to 250 µA", cml_cell),
    ("cml2cmos", "cml2cmos", "delay into the phase loads, Vce, isolation of out from aux", cml2cmos),
    ("cml_div8", "cml_div8", "divide by 8 of the 1 GHz reference at -40, 25 and 125 C", cml_div8),
    ("pfd", "pfd", "overlap and reset cycle, opening after enable, pulses for 5 to 200 ps of error", pfd),
    ("pump", "pump", "k, UP/DN mismatch over vctl 0.35 to 0.85 V at both rails, start-up release", pump),
    ("loop_filter", "loop_filter", "preset pull-in, release step, filter capacitance", loop_filter),
    ("vtoi", "vtoi", "transfer curve, output pole, lv stress with the bias alive and dead", vtoi),
    ("replica", "replica", "rise and fall delay with the shifter at eight codes", replica),
    ("level_shift", "level_shift", "both edges from the tile supply to VDDL, static current", level_shift),
    ("pulse_gen", "pulse_gen_timeout", "arrival to tp, release on q, on ck and by timeout", pulse_gen),
    ("edge_detect", "edge_detect_static", "sel from tp with static phases, clear on tp low", edge_detect),
    ("clock_ff", "clock_ff_timing", "clock to Q, relaunch one-shot, Q edges through run and relaunch", clock_ff),
    ("clock_buf", "clock_buf", "10 to 90 % slew and delay into 0.5 pF", clock_buf),
    ("prescale4", "prescale4", "divide ratio and duty at 400 and 200 MHz from both start states", prescale4),
    ("lock_detect", "lock_detect", "slow and fast flags for nine lines from clamp to clamp", lock_detect),
    ("edge_mux", "core", "controller core loop with an inverter chain as replica, periods on the tap grid", core),
]


class Run:
    def __init__(self, crossing, deck, returncode, text, error, cpu_s, wall_s):
        self.crossing, self.deck = crossing, deck
        self.returncode, self.text, self.error = returncode, text, error
        self.cpu_s, self.wall_s = cpu_s, wall_s


def verdict(run, judge_function, corner):
    """Figures shown and failures of one run: a non-zero exit, an error line, a missing figure or a limit."""
    judge = Judge(run.text, corner)
    judge_function(judge)
    failures = []
    if run.returncode != 0:
        failures.append(f"{'the line bench' if run.deck == 'line' else 'cellsim'} exited {run.returncode}")
    elif run.error:
        failures.append("error line in the log")
    if judge.missing:
        failures.append(f"not printed: {', '.join(judge.missing)}")
    return judge.shown, failures + judge.failures


def run_command(command, run_folder, output_name):
    """Run command from the project's root into a fresh run folder, its output into output_name;
    returns the exit code, the CPU seconds of the run and its wall seconds. A sign-off environment
    is dropped, so the command runs as a design run at its --corner."""
    shutil.rmtree(run_folder, ignore_errors=True)
    run_folder.mkdir(parents=True)
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    environment.pop("SIGNOFF_HEADER", None)
    start = time.monotonic()
    with open(run_folder / output_name, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, time.monotonic() - start


def simulate(crossing, deck, folder):
    run_folder = folder / crossing / deck
    command = [sys.executable, str(ROOT / "benches/cellsim.py"), deck,
               "--corner", crossing, "--folder", str(run_folder)]
    returncode, cpu_s, wall_s = run_command(command, run_folder, "cellsim.out")
    return read_run(crossing, deck, run_folder, returncode, cpu_s, wall_s)


def simulate_line(crossing, folder):
    """The line bench at a crossing; its own output holds the figures and, on a failure, the reason."""
    run_folder = folder / crossing / "line"
    command = [sys.executable, str(ROOT / "benches/line.py"), "--corner", crossing, "--folder", str(run_folder)]
    returncode, cpu_s, wall_s = run_command(command, run_folder, "bench.out")
    text = (run_folder / "bench.out").read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    error = first_error(text)
    if error is None and returncode != 0:
        error = lines[-1] if lines else "no output"
    return Run(crossing, "line", returncode, text, error, cpu_s, wall_s)


def read_run(crossing, deck, run_folder, returncode, cpu_s, wall_s):
    outer = (run_folder / "cellsim.out").read_text(errors="replace")
    log_path = run_folder / "run.log"
    inner = log_path.read_text(errors="replace") if log_path.exists() else ""

    # cellsim's own output holds ngspice's stdout again, so figures come from run.log when it exists
    text = inner or outer
    lines = [line.strip() for line in outer.splitlines() if line.strip()]
    error = first_error(inner)
    if error is None and "Traceback (most recent call last)" in outer:
        error = lines[-1]
    error = error or first_error(outer)
    if returncode != 0 and error is None:
        error = lines[-1] if lines else "no output"
    return Run(crossing, deck, returncode, text, error, cpu_s, wall_s)


def table_cell(text):
    return text.replace("\\", "\\\\").replace("|", "\\|").replace("*", "\\*").replace("`", "'")


def crossing_lines(name, corner):
    passives = {corner.get(kind) for kind in ("res", "cap", "hbt")}
    passive = passives.pop() if len(passives) == 1 else "mixed"
    base = cellsim.DESIGN_CORNERS[name][0] if name in cellsim.DESIGN_CORNERS else name
    return [f"``{name}``", f"``{base}``", corner["process"], f"{corner['temp']} C", f"{corner['vdd']} V",
            f"{corner['params']['vlogic']} V", f"{corner['params']['vtile']} V", passive or "typ"]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def line_section(line_results, corners):
    """The line bench's range at each of LINE_CROSSINGS."""
    lines = [
        "Line range",
        "----------",
        "",
        "The line bench (``benches/line.py``) runs at every crossing of rail (1.71 V with 1.14 V, 1.89 V",
        "with 1.26 V) and temperature (-40 and 125 C) for each process, whose passives stay those of its",
        "sign-off corner: typical for tt, wcs for ss and bcs for ff. ``ss_hot`` and ``ff_cold`` are two of",
        "the twelve. The bench presets the line, holds the pump up and then down, and exits non-zero",
        "unless the bias, the tail and the control have settled where it measures. The specification's",
        "line rows are held at every crossing: the shortest delay at most 0.8 ns, the longest at least",
        "1.25 ns and the preset 0.8 to 1.2 ns.",
        "",
    ]
    rows = []
    for crossing in LINE_CROSSINGS:
        shown, failures, _ = line_results[crossing]
        settings = crossing_lines(crossing, corners[crossing])
        result = "pass" if not failures else "**fail**: " + table_cell(", ".join(failures))
        rows.append([settings[0], *settings[2:6], settings[7], table_cell(", ".join(shown)) or "none", result])
    return lines + list_table(["Crossing", "MOS", "Temperature", "VDDA", "VDDL", "Passives", "Figures", "Verdict"],
                              rows, [14, 6, 10, 8, 8, 8, 26, 20])


def document(results, corners, cpu_s, wall_s, line_results=None, workers=WORKERS):
    """doc/crossings.rst from the runs, in the order of CROSSINGS and DECKS, then the line's range."""
    line_results = line_results or {}
    runs = sum(len(entries) for entries in results.values()) + len(line_results)
    failed = [(crossing, block, deck, failures) for crossing in CROSSINGS
              for block, deck, _, (_, failures, _) in results.get(crossing, []) if failures]
    failed += [(crossing, "line", "line", failures) for crossing, (_, failures, _) in line_results.items() if failures]
    lines = [
        f".. Generated by tools/crossings.py (``{COMMAND}``); rerun it instead of editing this file.",
        "",
        "Corner crossings",
        "================",
        "",
        "The sign-off corners pair slow devices with heat and fast devices with cold. Here every block's",
        "shortest design deck in ``benches/cells`` is run once more, outside CI, at the crossings that the",
        "specification's ranges of supply and temperature allow: slow devices at -40 C, fast devices at",
        "125 C with a 0.9 V tile supply, and each process corner with the other end of the passives.",
        "Each run goes through ``benches/cellsim.py`` with the crossing's models and supplies, and the",
        "line's range is the line bench's at twelve crossings of rail and temperature (Line range below).",
        f"{workers} runs go at a time. The {runs} runs took {cpu_s / 60:.1f} CPU-minutes in {wall_s / 60:.1f} minutes.",
        "",
        *list_table(["Crossing", "Base corner", "MOS", "Temperature", "VDDA", "VDDL", "Tile", "Passives"],
                    [crossing_lines(name, corners[name]) for name in CROSSINGS], [10, 12, 6, 12, 8, 8, 8, 10]),
        "A run passes when ``cellsim.py`` exits 0 (no ngspice error, failed measure or aborted run), every",
        "figure it needs is printed once and parses, and each figure falls inside the limits below. The",
        "limits come from the deck itself or from the plan's budget for the block. Limits that the plan",
        "states at ss_hot (edge_detect's 220 ps and clock_ff's 100 ps) are held at every crossing, since",
        "the crossings are there to find a worse case. Figures marked \"no limit\" are recorded and not",
        "judged. The replica's limits hold at a 1.2 V tile supply, so at ``ff_hot`` they are recorded only.",
        "",
        *list_table(["Block", "Deck", "Limits judged"],
                    [[block, f"``{deck}``", LIMITS[block]] for block, deck, _, _ in DECKS], [12, 18, 70]),
        "edge_mux has no deck of its own. It is exercised only inside ``core.sp``, the controller core",
        "loop, which judges the periods, glitches and sel but does not measure the mux's dynamic group",
        "nodes. Their level against VDDL and the lv devices' 1.32 V is not measured at ``ff_hot``, where",
        "the stress is worst, and that check is counted as failed until a bench measures it.",
        "",
    ]
    for crossing in (crossing for crossing in CROSSINGS if crossing in results):
        title = f"``{crossing}``"
        lines += [title, "-" * len(title), ""]
        rows = []
        for block, deck, shows, (shown, failures, run) in results[crossing]:
            result = "pass" if not failures else "**fail**: " + table_cell(", ".join(failures))
            rows.append([f"``{deck}``", shows, table_cell(", ".join(shown)) or "none", result])
        lines += list_table(["Deck", "Shows", "Figures", "Verdict"], rows, [14, 28, 38, 20])
    if line_results:
        lines += line_section(line_results, corners)
    lines += ["Failures", "--------", ""]
    if not failed:
        lines += ["Every run passed.", ""]
    for crossing, block, deck, failures in failed:
        if deck == "line":
            run = line_results[crossing][2]
        else:
            run = next(entry[3][2] for entry in results[crossing] if entry[1] == deck)
        first = f"``{run.error}``" if run.error else "none, cellsim exited 0"
        name = f"``{deck}``" if deck == block else f"``{deck}`` ({block})"
        lines += [f"* ``{crossing}``, {name}: {table_cell(', '.join(failures))}. First error line: {first}.", ""]
    return "\n".join(lines).rstrip() + "\n"


LIMITS = {
    "bias": "unit current ≥ 25 µA, charge fraction ≥ 0.99, residue ≤ 0.01, lv peak ≤ 1.32 V",
    "cmos2cml": "tail headroom ≥ 10 mV at three temperatures, lv peak ≤ 1.32 V with the bias alive and dead",
    "cml_cell": "swing 0.24 to 0.36 V at every current, delay × current within 10 %",
    "cml2cmos": "delay of out ≤ 120 ps on both edges, npn13G2 Vce ≤ 1.2 V",
    "cml_div8": "period within 8 ps of 8 ns, clk_logic high ≥ 0.9 VDDL, at each temperature",
    "pfd": "overlap 60 to 120 ps, reset cycle ≤ 500 ps, opening 200 to 500 ps after P0",
    "pump": "k within 2 % of 0.8, mismatch ≤ 1 %, kick current ≤ 0.1 µA, cold start within 2 %",
    "loop_filter": "C_F 1 to 2 pF",
    "vtoi": "monotonic (slope ≥ -1 µA/V), pole ≥ 100 MHz, lv peak ≤ 1.32 V",
    "replica": "every code measured, and at a 1.2 V tile code 0 ≤ 250 ps and code 511 ≥ 2200 ps on both edges",
    "level_shift": "delay ≤ 100 ps on both edges",
    "pulse_gen": "every measure found (no figure is limited)",
    "edge_detect": "sel ≤ 220 ps after tp, the other fifteen sels stay below VDDL/2",
    "clock_ff": "clock to Q ≤ 100 ps, one-shot 100 to 150 ps, exactly 6 Q edges",
    "clock_buf": "slew ≤ 100 ps on both edges",
    "prescale4": "ratio 4 within 0.02 in all four runs",
    "lock_detect": "each flag set exactly for a line more than two taps off",
    "edge_mux": "at least 2 periods, none off the tap grid, no glitch, one sel at a time, and at ff_hot the group "
                "nodes' level, which no deck measures",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/crossings", help="run folders, one per crossing and deck")
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--workers", type=int, default=WORKERS, help="runs at a time, each one ngspice thread")
    parser.add_argument("--line-only", action="store_true",
                        help="design runs only: the line's range alone, written to an --out other than the doc")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    if args.line_only and out == (ROOT / "doc/crossings.rst").resolve():
        raise SystemExit("--line-only writes a part of the runs; give an --out other than doc/crossings.rst")
    folder = (ROOT / args.folder).resolve()
    corners = cellsim.design_corners()
    missing = [name for name in CROSSINGS + LINE_CROSSINGS if name not in corners]
    if missing:
        raise SystemExit(f"crossings missing from cellsim.DESIGN_CORNERS: {', '.join(missing)}")

    start = time.monotonic()
    jobs = [] if args.line_only else [(crossing, entry) for crossing in CROSSINGS for entry in DECKS]
    jobs += [(crossing, ("line", "line", "", line_range)) for crossing in LINE_CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = [pool.submit(simulate_line, crossing, folder) if entry[1] == "line"
                   else pool.submit(simulate, crossing, entry[1], folder) for crossing, entry in jobs]
        runs = [future.result() for future in futures]
    wall = time.monotonic() - start

    results, line_results = {}, {}
    for (crossing, (block, deck, shows, judge_function)), run in zip(jobs, runs):
        shown, failures = verdict(run, judge_function, corners[crossing])
        if deck == "line":
            line_results[crossing] = (shown, failures, run)
        else:
            results.setdefault(crossing, []).append((block, deck, shows, (shown, failures, run)))
        print(f"{crossing} {deck}: {'pass' if not failures else 'FAIL ' + '. '.join(failures)} "
              f"({run.cpu_s:.0f} s CPU)", flush=True)
    cpu = sum(run.cpu_s for run in runs)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(document(results, corners, cpu, wall, line_results, args.workers))
    failed = (sum(1 for entries in results.values() for entry in entries if entry[3][1])
              + sum(1 for entry in line_results.values() if entry[1]))
    print(f"{failed} of {len(runs)} runs failed, {cpu / 60:.1f} CPU-minutes in {wall / 60:.1f} minutes; see {args.out}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
