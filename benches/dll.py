#!/usr/bin/env python3
"""dll bench: the closed DLL on transistors under the controller's phase loads, preset and enable from the logic."""

import os
import re
import statistics

import cosim
import decks
import measure
from spice import (bench_arguments, bench_context, check_unshunted, convergence, held_point, initial_conditions,
                   run_bench, run_over_gmin, settled_bias, shunted_point, start_lines)

PERIOD = decks.REFERENCE_PERIOD
TAP = PERIOD / 16

# schedule (s)
# The run starts from the operating point in preset, with the bias held at a bias-only run's values
# and the rest of the DLL, less the divider, at a shunted operating point's (held_start).
# The logic lets the preset go on its fourth clk_logic edge, which the divider's start phase puts
# anywhere in one logic period (27.1 ns at tt, 30.1 ns in mismatch sample 1). So the transient stops
# when the preset falls and resumes for SETTLE, the window and one period more.
# The loop's error falls by e in about 8 reference cycles. Mismatch sample 2 started 32 ps fast, and
# its control still moved 2.0 mV over a window that began 18 ns after the release. From the held
# start it began 45 ps fast, and its error at the PFD inputs still moved 1.54 ps over a window that
# began 26 ns after the release. In the CI run of cf94ae2 sample 5 started 112 ps slow, and 30 ns
# after the release its control still moved 4.2 mV over the window.
SETTLE = 40e-9
WINDOW_LENGTH = 7e-9
LATEST_RELEASE = 40e-9
# The bias-only run that gives the operating point's bias voltages. At tt its vpre is within 0.4 mV
# of its 150 ns value after 100 ns, and at ss_hot still 4 mV off.
BIAS_SETTLE = {"tt": 100e-9}
LONGEST_BIAS_SETTLE = 150e-9
# A 20 ps step limit, where the other benches take 10 ps, halves the run. At tt without mismatch it
# moved single intervals by up to 0.4 ps and the worst interval from 1.43 to 1.73 ps.
MAX_STEP = "20p"

# settling limits over the window
# 2 mV of control is about 3 ps of line delay, 0.2 ps a tap.
VCTL_DRIFT = 2e-3
BIAS_DRIFT = 2e-3
PHASE_DRIFT = 1.5e-12

# acquisition
LOCK_WINDOW = 15e-12
LEAST_LOCK = 20

CML = [f"v(xdll.p{k}p)" for k in range(17)] + [f"v(xdll.p{k}n)" for k in range(17)]
PHASES = [f"v(p{k}c)" for k in range(1, 17)]
PFD_INPUTS = ["v(xdll.p0a)", "v(xdll.p16a)"]
PUMP_DRIVES = ["v(xdll.upb)", "v(xdll.dn)"]
LOGIC = ["v(preset)", "v(pfd_en)", "v(clk_logic)"]


def window_after(release, settle=SETTLE):
    return (release + settle, release + settle + WINDOW_LENGTH)


def dll_core():
    phases = " ".join(f"p{k}c" for k in range(1, 17))
    selects = " ".join(f"sel{k}" for k in range(1, 17))
    return "\n".join([
        f"xdll ref_in pfd_en preset {phases} clk_logic slow fast vctl vdda vddl 0 dll",
        # The phases carry the controller's own sampler and mux inputs, idle with tp low.
        f"xdetect 0 {phases} {selects} vddl 0 edge_detect",
        f"xmux {selects} {phases} 0 ck vddl 0 edge_mux",
    ])


def dll_deck(bias, vlogic, stop, preset_level=None, program=cosim.PROGRAM, steps=()):
    """The DLL under the controller's phase loads with the logic in the run; steps lists the
    reference's phase steps as (time, extra delay)."""
    reference = decks.clock_pwl(PERIOD, stop, delay=0.2e-9, steps=steps)
    lines = [
        decks.supplies(),
        decks.driven_clock("ref", "ref_in", reference),
        cosim.logic_lines(vlogic, program),
        # no controller runs here, so the logic's prescaled output is tied low
        "xclk_pre_tie clk_pre vbench 0 sg13g2_tielo",
        dll_core(),
        start_lines(bias, "xdll"),
    ]
    if preset_level is not None:
        lines[-1] = pulled_start(bias, preset_level)
        lines.append(preset_source(f"dc {preset_level:.6g}"))
    return "\n".join(lines)


# preset delay for design runs
# A bench source through PRESET_RESISTOR pulls the bias's vpre node. vpre reaches the filter only
# through the preset switch, so the IP and its preset circuit stay as they are, and the source acts
# on nothing once the logic has released the preset. The pull level is searched on short runs of
# the DLL held in preset, each from its own operating point with vpre and vctl started at the
# level. A stepped pull took too long, because after a 0.15 V step the line still moved 20 to 40 ps
# in the third of 12 ns. Started at the level, a slow line still moved 5.4 ps after 12 ns at tt.
PRESET_RESISTOR = 500
LINE_SLOPE_GUESS = 1.2e-9
PRESET_RUN = 20e-9
PRESET_TOLERANCE = 3e-12
PRESET_TRIES = 4
CALIBRATION_DRIFT = 5e-12


def preset_source(value):
    return "\n".join([f"vpreset_pull preset_pull 0 {value}",
                      f"rpreset_pull preset_pull xdll.vpre {PRESET_RESISTOR:g}"])


def pulled_start(bias, level):
    """start_lines with vpre, vctl and the filter capacitor begun at the pull level."""
    held = {node: value for node, value in bias.items() if node != "vpre"}
    return "\n".join([initial_conditions(held, "xdll"),
                      f".ic v(xdll.vpre)={level:.6g} v(vctl)={level:.6g} v(xdll.xfilter.xcf.1)={level:.6g}"])


def held_preset_deck(bias, level):
    """The DLL held in preset by kit tie cells, with vpre pulled to level.

    The controller's loads sit behind the converters' own stages and do not load the line, so
    this deck leaves them out."""
    reference = decks.clock_pwl(PERIOD, PRESET_RUN, delay=0.2e-9)
    phases = " ".join(f"p{k}c" for k in range(1, 17))
    return "\n".join([
        decks.supplies(),
        decks.driven_clock("ref", "ref_in", reference),
        "xpreset_tie preset vbench 0 sg13g2_tiehi",
        "xenable_tie pfd_en vbench 0 sg13g2_tielo",
        f"xdll ref_in pfd_en preset {phases} clk_logic slow fast vctl vdda vddl 0 dll",
        pulled_start(bias, level),
        preset_source(f"dc {level:.6g}"),
    ])


def next_level(tries, target):
    """The next pull level (V) from the (level, delay) pairs tried so far: a step along the guessed
    slope after one try, the secant through the last two after that."""
    level, delay = tries[-1]
    slope = LINE_SLOPE_GUESS
    if len(tries) > 1:
        earlier, before = tries[-2]
        if delay == before:
            raise measure.MeasureError(f"the line gives {delay * 1e9:.4f} ns at both {earlier:.4f} and "
                                       f"{level:.4f} V, so the pull does not reach it")
        slope = (before - delay) / (level - earlier)
        if slope <= 0:
            raise measure.MeasureError(f"the line is slower at {level:.4f} V than at {earlier:.4f} V")
    return level + (delay - target) / slope


def calibrate_preset(context, bias, target):
    """Pull level for a preset line delay within PRESET_TOLERANCE of target (s)."""
    tries = []
    level = bias["vpre"] + (decks.REFERENCE_PERIOD - target) / LINE_SLOPE_GUESS
    for index in range(PRESET_TRIES):
        name = f"preset_try{index}"
        context.run(name, held_preset_deck(bias, level) + "\n"
                    + decks.save_and_write(name, CML + ["v(vctl)"], stop=f"{PRESET_RUN * 1e9:g}n", maxstep=MAX_STEP))
        waves = context.waves(name)
        time = waves["time"]
        cml = [measure.crossings(time, measure.difference(waves[f"v(xdll.p{k}p)"], waves[f"v(xdll.p{k}n)"]), 0.0)
               for k in range(17)]
        delay = line_delay(cml, PRESET_RUN - 5 * PERIOD, PRESET_RUN - 2 * PERIOD)
        moved = delay - line_delay(cml, PRESET_RUN - 8 * PERIOD, PRESET_RUN - 5 * PERIOD)
        print(f"# pull {level:.4f} V: vctl {average(time, waves['v(vctl)'], PRESET_RUN - 3 * PERIOD, PRESET_RUN):.4f} V, "
              f"line {delay * 1e9:.4f} ns, moved {moved * 1e12:+.1f} ps over the three periods before")
        if abs(moved) > CALIBRATION_DRIFT:
            raise measure.MeasureError(f"the held line still moves {moved * 1e12:+.1f} ps at {level:.4f} V")
        tries.append((level, delay))
        if abs(delay - target) <= PRESET_TOLERANCE:
            return level
        level = next_level(tries, target)
    raise measure.MeasureError(f"no pull level within {PRESET_TRIES} tries gave {target * 1e9:.3f} ns "
                               f"within {PRESET_TOLERANCE * 1e12:.0f} ps")


# settling
def average(time, trace, start, stop):
    """Time-weighted mean of a trace over [start, stop]; whole periods average out the pump ripple."""
    area = span = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            area += 0.5 * (trace[index - 1] + trace[index]) * (right - left)
            span += right - left
    if span < 0.9 * (stop - start):
        raise measure.MeasureError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return area / span


def drift(time, trace, start, stop):
    """Change of the two-period mean from the start to the end of [start, stop]."""
    return (average(time, trace, stop - 2 * PERIOD, stop)
            - average(time, trace, start, start + 2 * PERIOD))


def check_settled(waves, window):
    """Fail unless the bias and the control held still over the window."""
    time = waves["time"]
    for name, node, limit in (("bias", "v(xdll.vbn)", BIAS_DRIFT), ("control", "v(vctl)", VCTL_DRIFT)):
        if node not in waves:
            raise measure.MeasureError(f"the run saved no {node}")
        moved = drift(time, waves[node], *window)
        print(f"# {name} {node}: {average(time, waves[node], *window):.4f} V, moved {moved * 1e3:.2f} mV in the window")
        if abs(moved) > limit:
            raise measure.MeasureError(f"the {name} moved {abs(moved) * 1e3:.1f} mV over the window")


def cycle_intervals(phase_edges, window):
    """The sixteen intervals, the wrap last, of every cycle launched by a P1 edge in the window."""
    return [measure.interval_errors(phase_edges, PERIOD, launch, launch)[2]
            for launch in window_edges(phase_edges[0], window)]


def check_intervals_settled(phase_edges, window):
    """Fail when the median of any of the sixteen intervals moves by more than PHASE_DRIFT from the
    first half of the window's cycles to the second; returns the largest move.

    Medians keep a single odd cycle out of the settling test, so that it reaches the figure instead."""
    cycles = cycle_intervals(phase_edges, window)
    if len(cycles) < 4:
        raise measure.MeasureError(f"{len(cycles)} cycles in the window, too few to judge settling")
    half = len(cycles) // 2
    moves = [statistics.median(cycle[index] for cycle in cycles[half:])
             - statistics.median(cycle[index] for cycle in cycles[:half]) for index in range(16)]
    worst = max(range(16), key=lambda index: abs(moves[index]))
    if abs(moves[worst]) > PHASE_DRIFT:
        name = f"P{worst + 1} to P{worst + 2 if worst < 15 else 1}"
        raise measure.MeasureError(f"the interval {name} moved {moves[worst] * 1e12:+.2f} ps across the window")
    return abs(moves[worst])


# edges
def window_edges(edges, window):
    return [edge for edge in edges if window[0] <= edge <= window[1]]


def check_edges(named_edges, window):
    """Fail when any phase has fewer edges in the window than reference periods, less one."""
    wanted = round((window[1] - window[0]) / PERIOD) - 1
    for name, edges in named_edges:
        count = len(window_edges(edges, window))
        if count < wanted:
            raise measure.MeasureError(f"{name}: {count} edges in the window, expected {wanted} or more")


def static_error(early, late, what, window):
    """Mean of late(k) against early(k + 1); fails while it still moves across the window."""
    errors = [error for when, error in measure.phase_errors(early, late, PERIOD) if window[0] <= when <= window[1]]
    if len(errors) < 4:
        raise measure.MeasureError(f"{what}: {len(errors)} comparisons in the window")
    half = len(errors) // 2
    moved = measure.mean(errors[half:]) - measure.mean(errors[:half])
    if abs(moved) > PHASE_DRIFT:
        raise measure.MeasureError(f"{what}: the phase error still moves {moved * 1e12:.2f} ps in the window")
    return measure.mean(errors)


def converter_delay(cml, cmos, window):
    """Mean delay from each CML crossing in the window to its converter's next rising output."""
    pairs = measure.pair_after(window_edges(cml, window), cmos, 0.4e-9)
    if not pairs:
        raise measure.MeasureError("no CML edge in the window")
    missing = sum(late is None for _, late in pairs)
    if missing:
        raise measure.MeasureError(f"{missing} CML edges have no converter output edge after them")
    return measure.mean([late - early for early, late in pairs])


def wrap_interval(last, first, window):
    """Mean time from P16 to the next P1, over the window."""
    pairs = measure.pair_after(window_edges(last, window), first, 3 * TAP)
    wraps = [late - early for early, late in pairs if late is not None]
    if len(wraps) < len(pairs) or not wraps:
        raise measure.MeasureError("a P16 edge in the window has no P1 edge after it")
    return measure.mean(wraps)


# logic and acquisition
def preset_edges(time, preset, threshold):
    """(release, second preset or None): the first fall of the logic's preset and any rise after it."""
    falls = measure.crossings(time, preset, threshold, "fall")
    if not falls:
        raise measure.MeasureError("the logic never released the preset")
    again = measure.crossings(time, preset, threshold, "rise", start=falls[0])
    return falls[0], (again[0] if again else None)


def preset_release(time, preset, threshold):
    """Time at which the logic lets the preset go; a second preset fails the run."""
    release, again = preset_edges(time, preset, threshold)
    if again is not None:
        raise measure.MeasureError(f"the logic preset the line again at {again * 1e9:.2f} ns, "
                                   f"after releasing it at {release * 1e9:.2f} ns")
    return release


def flag_spans(time, flag, threshold, start, stop):
    """(rise, fall) of each high span of a lock flag between start and stop; an open span ends at stop."""
    spans = []
    level_high = flag[min(range(len(time)), key=lambda index: abs(time[index] - start))] > threshold
    begin = start if level_high else None
    for edge in sorted([(when, "rise") for when in measure.crossings(time, flag, threshold, "rise", start)]
                       + [(when, "fall") for when in measure.crossings(time, flag, threshold, "fall", start)]):
        if edge[0] > stop:
            break
        if edge[1] == "rise" and begin is None:
            begin = edge[0]
        elif edge[1] == "fall" and begin is not None:
            spans.append((begin, edge[0]))
            begin = None
    if begin is not None:
        spans.append((begin, stop))
    return spans


def pulses(time, trace, threshold, start, active="high"):
    """(start, end) of each active pulse that begins after start; active is "high" or "low"."""
    if active not in ("high", "low"):
        raise measure.MeasureError(f"unknown pulse level {active!r}")
    leading, trailing = ("rise", "fall") if active == "high" else ("fall", "rise")
    begins = measure.crossings(time, trace, threshold, leading, start=start)
    ends = measure.crossings(time, trace, threshold, trailing, start=start)
    found = []
    for begin in begins:
        end = next((edge for edge in ends if edge > begin), None)
        if end is None:
            break
        found.append((begin, end))
    return found


def first_correction(up, down, period=PERIOD):
    """(time, UP width less DN width) of the PFD's first comparison, from the pump's on-drive pulses.

    The PFD drives both switches on every comparison, so the first pulse of either opens it and the
    other's pulse that starts within a period belongs to the same comparison; a missing one counts
    as zero width."""
    if not up and not down:
        raise measure.MeasureError("the PFD gave no UP or DN pulse after the release")
    first = min(pulse[0] for pulse in up[:1] + down[:1])

    def width(found):
        pulse = next((pulse for pulse in found if first <= pulse[0] < first + period), None)
        return 0.0 if pulse is None else pulse[1] - pulse[0]

    return first, width(up) - width(down)


def check_first_correction(errors, first, balance, settled_error=0.0, settled_balance=0.0):
    """Fail unless the first comparison drives the pump the way the phase error before it needs.

    errors are (P0 time, P16 less P0) pairs at the CML nodes, and the last sample before the
    comparison is taken. Both the error and the UP less DN width are taken against their settled
    values, because the on-drive widths of the locked loop differ by the pump's own mismatch. A
    late P16 (a slow line) must give more UP."""
    before = [sample for sample in errors if first - PERIOD < sample[0] <= first]
    if not before:
        raise measure.MeasureError(f"no phase error sample in the period before the first comparison "
                                   f"at {first * 1e9:.2f} ns")
    error = before[-1][1]
    if (balance - settled_balance) * (error - settled_error) <= 0:
        side = "UP" if balance > settled_balance else "DN"
        raise measure.MeasureError(f"the first comparison at {first * 1e9:.2f} ns drives {side} by "
                                   f"{abs(balance - settled_balance) * 1e12:.1f} ps for an error of "
                                   f"{(error - settled_error) * 1e12:+.1f} ps, both against the settled loop")
    return error


def settled_balance(up, down, window):
    """Median of UP width less DN width over the comparisons that start in the window."""
    values = []
    for begin, end in up:
        if not window[0] <= begin <= window[1]:
            continue
        match = next((pulse for pulse in down if abs(pulse[0] - begin) < PERIOD / 2), None)
        if match is None:
            raise measure.MeasureError(f"the UP pulse at {begin * 1e9:.3f} ns has no DN pulse beside it")
        values.append((end - begin) - (match[1] - match[0]))
    if len(values) < 4:
        raise measure.MeasureError(f"{len(values)} comparisons in the window, too few for the settled balance")
    return statistics.median(values)


def settled_error(errors, window):
    values = [error for when, error in errors if window[0] <= when <= window[1]]
    if len(values) < 4:
        raise measure.MeasureError(f"{len(values)} phase error samples in the window")
    return statistics.median(values)


def line_delay(cml, start, stop):
    """Mean P0 to P16 delay of the wavefronts launched in [start, stop], at the CML nodes."""
    return measure.chain_delay(cml, start, stop, 3 * TAP)


def trace(waves, name):
    if name not in waves:
        raise measure.MeasureError(f"the run saved no {name}")
    return waves[name]


# figure
def interval_figure(phase_edges, window):
    """(worst single interval error, worst interval mean, largest move of a median) of P1 .. P16 in the window.

    Fails on a missing edge or on intervals that still move across the window."""
    check_edges([(f"P{k} converter", edges) for k, edges in enumerate(phase_edges, start=1)], window)
    moved = check_intervals_settled(phase_edges, window)
    worst, worst_mean, _ = measure.interval_errors(phase_edges, PERIOD, *window)
    return worst, worst_mean, moved


SOLVER = "klu method=trap reltol=2e-3 trtol=10 abstol=1e-10 vntol=1e-5"


def control(vectors, threshold, settle):
    """Save, run until the preset falls, resume for settle, the window and a period, and write the waves."""
    limit = LATEST_RELEASE + settle + WINDOW_LENGTH + PERIOD
    return "\n".join([
        cosim.keep_trtol(10),
        f".options {SOLVER}",
        ".control",
        f"save {' '.join(vectors)}",
        f"stop when v(preset) < {threshold:.4g}",
        f"tran 5p {limit * 1e9:g}n 0 {MAX_STEP}",
        "let release_point = time[length(time) - 1]",
        # a run whose preset never falls ends at the limit and fails its checks
        f"if release_point < {limit - PERIOD:.6e}",
        "  delete all",
        f"  let finish = release_point + {settle + WINDOW_LENGTH + PERIOD:.6e}",
        "  stop when time > $&finish",
        "  resume",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata dll.txt {' '.join(vectors)}",
        ".endc",
    ])


# The shunted operating point leaves every divider latch at its symmetric point. Held there, mismatch
# sample 8 released the preset 5 ns early and failed its settling check, so the divider is left to
# find its own state.
FREE = ("xdll.xdiv",)


def held_start(context, deck):
    """.ic lines that hold the DLL's nodes at the deck's shunted operating point, less the divider's
    and those the deck already starts."""
    point = shunted_point(context, "start", deck, "method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5")
    started = re.findall(r"v\(([^)]+)\)=", deck)
    return held_point(point, "\n".join([context.netlist, context.levels(), deck]), "xdll", started, FREE)


def run(context, bias, settle=SETTLE, preset_level=None):
    cosim.compile_logic(context.folder, decks.RESET_CODE)
    vectors = (CML + PHASES + PFD_INPUTS + PUMP_DRIVES + LOGIC
               + ["v(xdll.p0o)", "v(vctl)", "v(xdll.vbn)", "v(slow)", "v(fast)"])
    limit = LATEST_RELEASE + settle + WINDOW_LENGTH + PERIOD
    deck = dll_deck(bias, context.vlogic, limit, preset_level)
    if preset_level is not None:
        # Design runs with a pulled preset are nominal and start through the gmin ladder as before.
        # With the pull source in the deck, KLU refused one of the held start's .ic lines and the
        # run aborted at every corner of make dll-presets.
        run_over_gmin(context, "dll", "\n".join([deck, control(vectors, context.vlogic / 2, settle)]))
        return context.waves("dll")
    body = "\n".join([deck, held_start(context, deck), control(vectors, context.vlogic / 2, settle)])
    context.run("dll", body)
    print(f"# {check_unshunted(context.folder, 'dll')}; operating point by "
          f"{convergence((context.folder / 'dll.log').read_text())}")
    return context.waves("dll")


def analyse(waves, vlogic, settle=SETTLE, design=False):
    """Print the run's figures; design runs also print the preset delay and the lock count."""
    time = trace(waves, "time")
    half = vlogic / 2

    # release and the first comparison
    release, again = preset_edges(time, trace(waves, "v(preset)"), half)
    if again is not None and not design:
        preset_release(time, waves["v(preset)"], half)
    window = window_after(release, settle)
    if again is None and time[-1] < window[1] + PERIOD - 1e-12:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the window from "
                                   f"{window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns and a period after it")
    cml = [measure.crossings(time, measure.difference(trace(waves, f"v(xdll.p{k}p)"),
                                                      trace(waves, f"v(xdll.p{k}n)")), 0.0)
           for k in range(17)]
    preset = line_delay(cml, release - 4 * PERIOD, release - PERIOD)
    print(f"# preset released at {release * 1e9:.2f} ns, line delay {preset * 1e9:.4f} ns before it")
    errors = measure.phase_errors(cml[0], cml[16], PERIOD)
    up = pulses(time, trace(waves, "v(xdll.upb)"), half, release, "low")
    down = pulses(time, trace(waves, "v(xdll.dn)"), half, release, "high")
    first, balance = first_correction(up, down)
    if again is not None:
        print(f"preset_delay_ns = {preset * 1e9:.4f}")
        second_attempt(time, waves, half, errors, (first, balance), release, again)
    settled = (settled_error(errors, window), settled_balance(up, down, window))
    print(f"# first comparison at {first * 1e9:.2f} ns: UP on {balance * 1e12:+.1f} ps longer than DN, "
          f"{settled[1] * 1e12:+.1f} ps in the window")
    try:
        error = check_first_correction(errors, first, balance, *settled)
        print(f"# its error {error * 1e12:+.1f} ps, {settled[0] * 1e12:+.1f} ps in the window: right sign")
    except measure.MeasureError as wrong:
        # Near lock the first error is within the pump's own spread, so only a design run's set
        # preset makes the sign a check.
        if design:
            raise
        print(f"# {wrong}")

    # lock count
    # The figure does not rest on it, so outside design runs a count that the rules refuse is only
    # printed. The preset switch's charge at the release can move the error away from zero by more
    # than half the lock window before the pump's correction reaches the line (8 ps in one sample).
    try:
        held = measure.held_cycles(errors, LOCK_WINDOW, release, window[1], PERIOD)
        print(f"# {held} cycles held within {LOCK_WINDOW * 1e12:.0f} ps at the end of the window")
    except measure.MeasureError as refused:
        if design:
            raise
        held = None
        print(f"# no lock count: {refused}")
    if design:
        print(f"preset_delay_ns = {preset * 1e9:.4f}")
        print(f"lock_cycles = {held}")
        if held < LEAST_LOCK:
            raise measure.MeasureError(f"the loop held lock for {held} cycles, fewer than {LEAST_LOCK}")

    # settled window
    check_settled(waves, window)
    outputs = [measure.crossings(time, trace(waves, name), half) for name in ["v(xdll.p0o)"] + PHASES]
    aux = [measure.crossings(time, trace(waves, name), half) for name in PFD_INPUTS]
    check_edges([(f"P{k} CML", edges) for k, edges in enumerate(cml)] + [("P0 converter", outputs[0])]
                + list(zip(("p0a", "p16a"), aux)), window)
    worst, worst_mean, moved = interval_figure(outputs[1:], window)

    delays = [converter_delay(cml[k], outputs[k], window) for k in range(17)]
    print("# converter delay ps P0..P16: " + " ".join(f"{delay * 1e12:.1f}" for delay in delays))
    spe_cml = static_error(cml[0], cml[16], "CML nodes", window)
    spe_pfd = static_error(aux[0], aux[1], "PFD inputs", window)
    print(f"# static phase error ps: {spe_cml * 1e12:.2f} at the CML nodes, {spe_pfd * 1e12:.2f} at the PFD inputs")
    print(f"# wrap interval P16 to P1: {wrap_interval(outputs[16], outputs[1], window) * 1e12:.2f} ps")
    print(f"# window {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns: interval medians moved at most "
          f"{moved * 1e12:.2f} ps, worst interval mean {worst_mean * 1e12:.2f} ps")
    flags = {name: window_edges(measure.crossings(time, trace(waves, f"v({name})"), half), window)
             for name in ("slow", "fast")}
    print(f"# lock flags rising in the window: slow {len(flags['slow'])} fast {len(flags['fast'])}")
    print(f"interval_err_ps = {worst * 1e12:.3f}")


def second_attempt(time, waves, half, errors, comparison, release, again):
    """Design runs: print what the first acquisition did before the logic preset the line again, then fail.

    The set preset puts the error far outside the pump's own spread, so its first comparison is
    judged against zero."""
    first, balance = comparison
    error = check_first_correction(errors, first, balance)
    print(f"# first comparison at {first * 1e9:.2f} ns: UP on {balance * 1e12:+.1f} ps longer than DN "
          f"for an error of {error * 1e12:+.1f} ps: right sign")
    trail = [(when, value) for when, value in errors if release <= when <= again]
    print("# error after the release, every 4 ns: " + " ".join(
        f"{when * 1e9:.0f}:{value * 1e12:+.0f}" for when, value in trail[::4]) + " (ns:ps)")
    for name in ("slow", "fast"):
        spans = flag_spans(time, trace(waves, f"v({name})"), half, release, again)
        print(f"# {name} high " + (", ".join(f"{begin * 1e9:.1f} to {end * 1e9:.1f} ns" for begin, end in spans)
                                   or "never") + " before the second preset")
    raise measure.MeasureError(f"the logic preset the line again at {again * 1e9:.2f} ns, "
                               f"after releasing it at {release * 1e9:.2f} ns")


def main():
    parser = bench_arguments()
    parser.add_argument("--preset-delay", type=float,
                        help="design runs only: preset line delay (ns), set by a bench source pulling vpre")
    parser.add_argument("--settle", type=float,
                        help=f"design runs only: time from the release to the window (ns), default {SETTLE * 1e9:g}")
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_HEADER") and (args.preset_delay is not None or args.settle is not None):
        parser.error("--preset-delay and --settle are for design runs only, never under sign-off")
    context = bench_context(args)
    settle = SETTLE if args.settle is None else args.settle * 1e-9

    bias = settled_bias(context, settle=BIAS_SETTLE.get(context.corner, LONGEST_BIAS_SETTLE))
    level = None
    if args.preset_delay is not None:
        level = calibrate_preset(context, bias, args.preset_delay * 1e-9)
    waves = run(context, bias, settle, level)
    analyse(waves, context.vlogic, settle, design=args.preset_delay is not None)


if __name__ == "__main__":
    run_bench("dll", main)
