#!/usr/bin/env python3
"""model bench: the blocks that the z-domain model needs, its fit, the code search and the jitter estimate."""

import dataclasses
import json
import math
import pathlib
import sys
from concurrent import futures

import ctrl
import decks
import jitter
import measure
from spice import bench_arguments, bench_context, run_bench, parse_figures, settled_bias

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import params as model_params  # noqa: E402
from model import period as model_period  # noqa: E402
from model import search as model_search  # noqa: E402

TARGET = 4e-9
VTILE = 1.2

# line sweep: one operating point and transient at each control level (s, V)
# A line started from its operating point is within 0.1% of its delay after about 4.5 ns at tt, so
# each level runs 8 ns, and a level that the fit uses must not move by more than 0.4% between two
# launches 1.25 ns apart. The settled control moves from about 0.5 V at ff_cold to about 0.8 V at
# ss_hot, where 0.9 V gives 0.87 ns.
# 0.3 and 1.05 V reach the lines that the loop bench's start errors need (1.15 ns at ff_cold,
# 0.82 ns at ss_hot)
LEVELS = [0.3, 0.45, 0.6, 0.75, 0.9, 1.05]
LEVEL_TIME = 8e-9
# windows before the end of each level
WINDOW = (3.5e-9, 0.5e-9)
LAUNCH_EARLY = (4e-9, 2.75e-9)
LAUNCH_LATE = (2.75e-9, 1.5e-9)
SETTLE_TOLERANCE = 0.004
SEARCH_CLOCK = 2e-9
SEARCH_STOP = 22e-9
# At ss_hot the searched code's periods still differ from one to the next, so its run keeps
# SEARCH_STOP, while code 0 gives the same D_s and D_o from two periods as from three.
CODE0_STOP = 10e-9
# pump run: the PFD pumps' charge still creeps by 0.3% between windows 8 ns apart at ss_hot
PUMP_STOP = 36e-9
PUMP_WINDOWS = ((27e-9, 31e-9), (31e-9, 35e-9))
TAIL_DRAIN = 1.0
# feedback clock late by these errors (s); a late feedback is a slow line
PFD_ERRORS = [20e-12, -20e-12]
PFD_ENABLE = 1.2e-9
SWEEP_TAPS = (0, 4, 8, 12, 16)


def line_deck(bias, control, stop):
    """Line and converters on the V-to-I, fed from the settled bias's vbn, with the control from a source."""
    taps = " ".join(f"p{k}p p{k}n" for k in range(17))
    reference = decks.clock_pwl(decks.REFERENCE_PERIOD, stop, delay=0.2e-9)
    lines = [
        decks.supplies(),
        decks.driven_clock("ref", "ref_in", reference),
        f"vbn vbn 0 {bias['vbn']:.6g}",
        "xin ref_in xp xn vbn vdda vddl 0 cmos2cml",
        f"xline xp xn {taps} vtail vpl vdda 0 cml_line",
        f"xwires {taps} 0 line_wires",
        f"vctl vctl 0 {control}",
        "xvtoi vctl vtail vbn vdda 0 vtoi",

        # one line tail unit on a fixed drain
        f"vtailsense tailsense 0 {TAIL_DRAIN}",
        "xtailsense tailsense vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2",
    ]
    lines += [f"xconv{k} p{k}p p{k}n p{k}c p{k}a vbn vdda vddl 0 cml2cmos" for k in range(17)]
    lines += [f"xload{k} p{k}l p{k}c vddl 0 sg13g2_inv_2" for k in range(17)]
    return "\n".join(lines)


# The line decks use Sparse, not KLU: with KLU the line's operating point at ff_cold ends in NaN
# after about 80 s, while Sparse finds it in 5 s. Sparse takes 1.5 times as long a simulated ns and
# gives the same delays to 0.01 ps at tt.
LINE_OPTIONS = ".options method=trap reltol=2e-3 trtol=10 abstol=1e-10 vntol=1e-5"


def line_vectors():
    return [f"v(p{k}{side})" for k in SWEEP_TAPS for side in "pn"] + ["i(vtailsense)", "v(vtail)", "v(vpl)"]


def line_sweep_deck(bias, index, level):
    """One transient from the operating point at one control level, written to its own file."""
    vectors = line_vectors()
    return "\n".join([
        line_deck(bias, f"dc {level:.4f}", LEVEL_TIME),
        LINE_OPTIONS,
        ".control",
        f"save {' '.join(vectors)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran 5p {LEVEL_TIME * 1e9:.1f}n 0 10p",
        f"wrdata line_sweep_{index}.txt {' '.join(vectors)}",
        ".endc",
    ])


# The levels run side by side, each an ngspice run of its own.
SWEEP_WORKERS = 3


def tap_edges(waves):
    time = waves["time"]
    return [measure.crossings(time, measure.difference(waves[f"v(p{k}p)"], waves[f"v(p{k}n)"]), 0.0)
            for k in SWEEP_TAPS]


def line_sweep(context, bias):
    """(points, P0's crossings in the window by level), with a point at each control level of
    (vctl, line delay, tail current, vtail, vpl, CML high, CML low, drift)."""
    levels = LEVELS
    for index in range(len(levels)):
        (context.folder / f"line_sweep_{index}.txt").unlink(missing_ok=True)
    with futures.ThreadPoolExecutor(max_workers=SWEEP_WORKERS) as pool:
        for job in [pool.submit(context.run, f"line_sweep_{index}", line_sweep_deck(bias, index, level))
                    for index, level in enumerate(levels)]:
            job.result()

    points, launches = [], {}
    finish = LEVEL_TIME
    start, end = finish - WINDOW[0], finish - WINDOW[1]
    for index, level in enumerate(levels):
        path = context.folder / f"line_sweep_{index}.txt"
        if not path.exists():
            raise measure.MeasureError(f"the line sweep wrote no waves at vctl {level:.3f} V")
        waves = measure.read_wrdata(path)
        time = waves["time"]
        edges = tap_edges(waves)
        early = measure.chain_delay(edges, finish - LAUNCH_EARLY[0], finish - LAUNCH_EARLY[1], 0.6e-9)
        late = measure.chain_delay(edges, finish - LAUNCH_LATE[0], finish - LAUNCH_LATE[1], 0.6e-9)
        inside = [value for when, value in zip(time, waves["v(p8p)"]) if start <= when <= end]
        launches[level] = [edge for edge in edges[0] if start <= edge <= end]
        points.append((
            level,
            (early + late) / 2,
            -measure.time_mean(time, waves["i(vtailsense)"], start, end),
            measure.time_mean(time, waves["v(vtail)"], start, end),
            measure.time_mean(time, waves["v(vpl)"], start, end),
            max(inside),
            min(inside),
            (late - early) / late,
        ))
        print(f"# vctl {level:.3f} V: line {points[-1][1] * 1e12:.1f} ps ({early * 1e12:.1f} then {late * 1e12:.1f}), "
              f"tail {points[-1][2] * 1e6:.1f} uA")
    if min(point[2] for point in points) <= 0:
        raise measure.MeasureError("no tail current at some control level")
    return points, launches


def pump_deck(bias, vctl):
    """Pumps held up and held down, and PFD and pump pairs on clocks a fixed error apart, at one control."""
    lines = [
        decks.supplies(),
        f"vbn vbn 0 {bias['vbn']:.6g}",
        f"vctl vctl 0 {vctl:.4f}",
        "xvtoi vctl vtail vbn vdda 0 vtoi",
        "vsenseup vctl pumpup 0",
        "vsensedn vctl pumpdn 0",
        "xpumpup vbench 0 0 vbench pumpup vtail vddl 0 pump",
        "xpumpdn 0 vbench vbench 0 pumpdn vtail vddl 0 pump",
    ]
    enable = decks.clock_pwl(100e-9, PUMP_STOP, delay=PFD_ENABLE, duty=0.99)
    for index, error in enumerate(PFD_ERRORS):
        lines += [
            decks.driven_clock(f"pref{index}", f"pref{index}", decks.clock_pwl(decks.REFERENCE_PERIOD, PUMP_STOP, delay=0.3e-9)),
            decks.driven_clock(f"pfb{index}", f"pfb{index}", decks.clock_pwl(decks.REFERENCE_PERIOD, PUMP_STOP, delay=0.3e-9 + error)),
            decks.driven_clock(f"pen{index}", f"pen{index}", enable),
            f"xpfd{index} pref{index} pfb{index} pen{index} up{index} upb{index} dn{index} dnb{index} vddl 0 pfd",
            f"xpfdpump{index} up{index} upb{index} dn{index} dnb{index} pfdout{index} vtail vddl 0 pump",
            f"vsensepfd{index} vctl pfdout{index} 0",
        ]
    vectors = ["i(vsenseup)", "i(vsensedn)"] + [f"i(vsensepfd{index})" for index in range(len(PFD_ERRORS))]
    lines.append(decks.save_and_write("pump", vectors, stop=f"{PUMP_STOP * 1e9:.1f}n"))
    return "\n".join(lines)


def pump_charge(context, bias, vctl):
    """Held pump currents (A), and the PFD and pump charge as a gain (A) and an offset (C a cycle)."""
    (context.folder / "pump.txt").unlink(missing_ok=True)
    context.run("pump", pump_deck(bias, vctl))
    waves = context.waves("pump")
    time = waves["time"]
    values = {}
    for name, sign in [("i(vsenseup)", -1), ("i(vsensedn)", 1)] + [(f"i(vsensepfd{index})", -1) for index in range(len(PFD_ERRORS))]:
        early, late = (sign * measure.time_mean(time, waves[name], *window) for window in PUMP_WINDOWS)
        if abs(late - early) > 0.02 * abs(late) + 0.2e-6:
            raise measure.MeasureError(f"pump current {name} still moving: {early * 1e6:.2f} then {late * 1e6:.2f} uA")
        values[name] = late
    up, down = values["i(vsenseup)"], values["i(vsensedn)"]
    if min(up, down) <= 0:
        raise measure.MeasureError(f"pump carries no current (up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA)")
    charge = {error: values[f"i(vsensepfd{index})"] * decks.REFERENCE_PERIOD for index, error in enumerate(PFD_ERRORS)}
    error = PFD_ERRORS[0]
    gain = (charge[error] - charge[-error]) / (2 * error)
    if gain <= 0:
        raise measure.MeasureError(f"PFD and pump charge has the wrong sign ({gain:.3g} A)")
    print(f"# PFD and pump at vctl {vctl:.3f} V: charge a cycle "
          + ", ".join(f"{value * 1e15:.2f} fC at {delta * 1e12:+.0f} ps" for delta, value in charge.items()))
    return {"up": up, "down": down, "gain": gain, "offset": (charge[error] + charge[-error]) / 2}


# line step response: a small control step up and one down at the settled control
# The steps are made a fixed time after P0's crossing, where the pump's charge lands in the loop
# (converter, PFD and pump), so cycle 0 is the wavefront that has just left P0. At ss_hot the line
# still drifts by 0.16 ps/ns 6 ns after its operating point, by less than 0.01 ps/ns from 8 ns on,
# so the first step waits 10 ns. The line is within 1.4% of its settled change from cycle 8 on at
# every corner (the CI run of cf94ae2 carried 20 cycles), so each step is held 17 ns and the model
# carries 12 cycles: the last three wavefronts before the next step (cycles 13 to 15) give the
# settled change.
# An up and a down step together also cancel a drift that is left, and the line's asymmetry:
# the up step alone gives a bandwidth 0.5 to 1.6% lower.
STEP_SIZE = 20e-3
STEP_COUNT = 2
STEP_FIRST = 10e-9
STEP_HOLD = 17e-9
STEP_RAMP = 50e-12
STEP_AFTER_P0 = 0.2e-9
RESPONSE_CYCLES = 12
# the line must be within this fraction of its settled change in the last cycle carried
RESPONSE_SETTLED = 0.05


def step_times(p0_phase):
    """Start of each control step's ramp (s) and its sign, for P0 crossing at p0_phase within the period."""
    period = decks.REFERENCE_PERIOD
    first = round(STEP_FIRST / period) * period + p0_phase + STEP_AFTER_P0
    return [(first + index * STEP_HOLD, 1 if index % 2 == 0 else -1) for index in range(STEP_COUNT)]


def line_step_deck(bias, vctl, steps):
    low, high = vctl - STEP_SIZE / 2, vctl + STEP_SIZE / 2
    control = [(0.0, low)]
    for when, sign in steps:
        before, after = (low, high) if sign > 0 else (high, low)
        control += [(when, before), (when + STEP_RAMP, after)]
    stop = steps[-1][0] + STEP_HOLD
    source = "pwl(" + " ".join(f"{time * 1e9:.4f}n {level:.5f}" for time, level in control) + ")"
    vectors = " ".join(line_vectors()[:2 * len(SWEEP_TAPS)])
    return "\n".join([
        line_deck(bias, source, stop),
        LINE_OPTIONS,
        ".control",
        f"save {vectors}",
        f"tran 5p {stop * 1e9:.3f}n 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata line_step.txt {vectors}",
        ".endc",
    ])


def line_step(context, bias, vctl, p0_phase):
    """The line's step response at vctl, per reference cycle, and the line's slope there (s/V)."""
    steps = step_times(p0_phase)
    (context.folder / "line_step.txt").unlink(missing_ok=True)
    context.run("line_step", line_step_deck(bias, vctl, steps))
    response, change = line_step_response(context.waves("line_step"), steps)
    slope = -change / STEP_SIZE
    print(f"# line step response at vctl {vctl:.4f} V, {STEP_SIZE * 1e3:.0f} mV steps, by cycle: "
          + " ".join(f"{value:.3f}" for value in response))
    print(f"# line slope from the steps {slope * 1e9:.4f} ns/V")
    return response, slope


def line_step_response(waves, steps):
    """(Line delay after each control step, one value a reference cycle, as a fraction of the
    steps' settled change; the mean settled change for an upward step (s)).

    Cycle k is the wavefront launched k periods after the last one to leave P0 before the step.
    The settled change is taken over the last three wavefronts that reach P16 before the next step
    or the end of the run."""
    time = waves["time"]
    edges = tap_edges(waves)
    p0 = edges[0]
    period = decks.REFERENCE_PERIOD

    def delay(launch):
        # followed through the taps, so a slow line is not paired with the next wavefront
        return measure.chain_delay(edges, launch, launch, 0.6e-9)

    ends = [when for when, _ in steps[1:]] + [time[-1]]
    moves, changes = [], []
    for (step, sign), following in zip(steps, ends):
        before = [edge for edge in p0 if edge < step]
        after = [edge for edge in p0 if edge >= before[-1] and edge + 1.5 * period < following] if before else []
        if len(before) < 4 or len(after) < RESPONSE_CYCLES + 3:
            raise measure.MeasureError(f"too few wavefronts around the control step at {step * 1e9:.2f} ns")
        start = measure.mean([delay(edge) for edge in before[-4:-1]])
        end = measure.mean([delay(edge) for edge in after[-3:]])
        moves.append([sign * (delay(edge) - start) for edge in after[:RESPONSE_CYCLES]])
        changes.append(sign * (end - start))
    total = sum(changes)
    if total >= 0 or any(change >= 0 for change in changes):
        raise measure.MeasureError("a control step moved the line the wrong way or not at all ("
                                   + ", ".join(f"{change * 1e12:+.2f}" for change in changes) + " ps)")
    response = tuple(sum(values) / total for values in zip(*moves))
    if abs(response[-1] - 1) > RESPONSE_SETTLED:
        raise measure.MeasureError(f"the line is at {response[-1]:.3f} of its settled change {RESPONSE_CYCLES} "
                                   "cycles after a control step, so the response is longer than the model carries")
    return response, total / len(changes)


def replica_codes():
    """Coarse taps swept with the load bank at mid-range; the load bank's bits one at a time at coarse 16."""
    fine_mid = 1 << (model_params.FINE_BITS - 1)
    coarse = [(tap << model_params.FINE_BITS) | fine_mid for tap in range(1 << model_params.COARSE_BITS)]
    fine = [(16 << model_params.FINE_BITS) | load for load in [0] + [1 << bit for bit in range(model_params.FINE_BITS)]]
    return coarse, fine


# Q's high time in the replica sweep, per code: 1 ns and 12 ps a code. The slowest corner, ss_hot,
# takes 2.0 ns at code 120 and 5.6 ns at code 504, so every code keeps 0.4 ns or more to spare.
# The replica's fall delay depends on how long Q was high before it (at tt code 88 falls in 955 ps
# after 1.9 ns high, 983 ps after 6 ns and 986 ps after 8 ns), so this window is part of the
# measured rise less fall. The rise does not move.
REPLICA_BASE = 1e-9
REPLICA_PER_CODE = 12e-12
Q_RISE = 0.2e-9


def replica_high(code):
    return REPLICA_BASE + REPLICA_PER_CODE * code


def replica_drive(code, vlogic):
    """Breakpoints (s, V) of Q for one code: a rise, the high time, a fall."""
    high = replica_high(code)
    edge = decks.EDGE
    return [(0.0, 0.0), (Q_RISE, 0.0), (Q_RISE + edge, vlogic), (Q_RISE + high, vlogic), (Q_RISE + high + edge, 0.0)]


def replica_sweep(context, codes, vtile, name="replica"):
    """Rise and fall delay (s) of the replica into its level shifter at each code."""
    codes = sorted(set(codes))
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    half = context.vlogic / 2
    lines = [
        decks.supplies(vtile),
        decks.code_sources(0),
        decks.driven_clock("in", "q", [(time, 1 if level else 0) for time, level in replica_drive(codes[0], 1.0)]),
        f"xreplica q {bits} rt vtile vddl 0 replica",
        "xshift rt rs vtile vddl 0 level_shift",
        "xload rsl rs vddl 0 sg13g2_inv_1",
        ".options klu reltol=2e-3",
        ".control",
    ]
    for code in codes:
        drive = " ".join(f"{time:.4e} {level:.4g}" for time, level in replica_drive(code, context.vlogic))
        lines += [f"alter vcode{bit} dc={context.vlogic * ((code >> bit) & 1)}" for bit in range(decks.CODE_BITS)]
        lines += [
            f"alter @vin[pwl] = [ {drive} ]",
            f"tran 5p {(2 * replica_high(code) + 2 * Q_RISE) * 1e9:.2f}n 0 20p",
            f"meas tran rise_{code} trig v(q) val={half} rise=1 targ v(rs) val={half} rise=1",
            f"meas tran fall_{code} trig v(q) val={half} fall=1 targ v(rs) val={half} fall=1",
        ]
    lines.append(".endc")
    output = context.run(name, "\n".join(lines))
    names = [f"{edge}_{code}" for code in codes for edge in ("rise", "fall")]
    values = parse_figures(output, names)
    for code in codes:
        if max(values[f"rise_{code}"], values[f"fall_{code}"]) > replica_high(code):
            raise measure.MeasureError(f"code {code}: the replica's delay outlasts Q's {replica_high(code) * 1e9:.2f} ns "
                                       "high time in the sweep")
    return {code: (values[f"rise_{code}"], values[f"fall_{code}"]) for code in codes}


def replica_table(sweep):
    """D_s of the replica and shifter, and its rise less fall, at every code.

    The coarse taps and the load bank are taken as separable, and the load bank's bits as
    additive, so 37 runs stand for all 512 codes. A code that was measured is taken as measured."""
    fine_mid = 1 << (model_params.FINE_BITS - 1)
    base = 16 << model_params.FINE_BITS

    def separable(value):
        weights = [value(base | (1 << bit)) - value(base) for bit in range(model_params.FINE_BITS)]

        def load_bank(load):
            return sum(weight for bit, weight in enumerate(weights) if (load >> bit) & 1)
        table = []
        for code in range(model_params.TOP_CODE + 1):
            if code in sweep:
                table.append(value(code))
                continue
            tap, load = model_params.split(code)
            table.append(value((tap << model_params.FINE_BITS) | fine_mid) + load_bank(load) - load_bank(fine_mid))
        return tuple(table)

    mean = separable(lambda code: sum(sweep[code]) / 2)
    skew = separable(lambda code: sweep[code][0] - sweep[code][1])
    falls = [code for code in range(1, len(mean)) if mean[code] < mean[code - 1] and code % 16]
    steps = [tap for tap in range(1, 32) if mean[tap << 4 | 8] < mean[(tap - 1) << 4 | 8]]
    if falls or steps:
        print(f"# replica not monotonic: load bank falls at {len(falls)} codes, coarse taps fall at "
              + (" ".join(str(tap) for tap in steps) or "none"))
    return mean, skew


def controller_timing(context, code, stop, name, vtile):
    """Output rising edges, and per level of Q the D_s (Q to tp), the D_o (selected phase to Q) and
    the half periods of each settled edge."""
    body = ctrl.controller_deck(code, stop, vtile=vtile, logic_period=SEARCH_CLOCK)
    vectors = ["v(q)", "v(xctrl.tp)"] + [f"v(p{k}c)" for k in range(1, 17)] + [f"v(xctrl.sel{k})" for k in range(1, 17)]
    body += "\n" + decks.save_and_write(name, vectors, stop=f"{stop * 1e9:.3f}n")
    context.run(name, body)
    waves = context.waves(name)
    time = waves["time"]
    half = context.vlogic / 2
    start = ctrl.relaunch_time(SEARCH_CLOCK)

    q_rise = measure.crossings(time, waves["v(q)"], half, "rise")
    q_edges = sorted([(edge, 1) for edge in q_rise] + [(edge, 0) for edge in measure.crossings(time, waves["v(q)"], half, "fall")])
    tp = measure.crossings(time, waves["v(xctrl.tp)"], half, "rise")
    phases = {k: measure.crossings(time, waves[f"v(p{k}c)"], half, "rise") for k in range(1, 17)}
    settled = [(edge, level) for edge, level in q_edges if edge > start][1:]
    if len(settled) < 4:
        raise measure.MeasureError(f"{name}: only {len(settled)} settled output edges")

    launch, output = {0: [], 1: []}, {0: [], 1: []}
    for edge, level in settled:
        arrivals = [when for when in tp if edge < when < edge + 3e-9]
        if arrivals and edge != settled[-1][0]:
            launch[level].append(arrivals[0] - edge)
        index = min(range(len(time)), key=lambda point: abs(time[point] - (edge - 10e-12)))
        chosen = [k for k in range(1, 17) if waves[f"v(xctrl.sel{k})"][index] > half]
        if len(chosen) != 1:
            raise measure.MeasureError(f"{name}: {len(chosen)} selects high before the edge at {edge * 1e9:.3f} ns")
        before = [when for when in phases[chosen[0]] if edge - 0.5e-9 < when < edge]
        if not before:
            raise measure.MeasureError(f"{name}: no rise of p{chosen[0]}c before the edge at {edge * 1e9:.3f} ns")
        output[level].append(edge - before[-1])
    if not all(launch.values()) or not all(output.values()):
        raise measure.MeasureError(f"{name}: a level of Q has no settled edge with its tp")
    halves = {0: [], 1: []}
    for (edge, level), (following, _) in zip(settled, settled[1:]):
        halves[level].append(following - edge)
    return q_rise, launch, output, halves


def filter_capacitance(context, start):
    """C_F (F) from a 20 uA ramp into the filter with the preset switch open, near the settled control."""
    current = 20e-6
    lines = [
        decks.supplies(),
        f"vpre vpre 0 {start:.4f}",
        "xfilter ramp 0 vpre vddl 0 loop_filter",
        f"iramp 0 ramp {current}",
        f".ic v(ramp)={start - 0.03:.4f}",
        ".control",
        "tran 2p 5n uic",
        "meas tran ramp_start find v(ramp) at=1n",
        "meas tran ramp_end find v(ramp) at=5n",
        ".endc",
    ]
    values = parse_figures(context.run("filter", "\n".join(lines)), ["ramp_start", "ramp_end"])
    rise = values["ramp_end"] - values["ramp_start"]
    if rise <= 0:
        raise measure.MeasureError("the filter did not charge")
    return current * 4e-9 / rise


def lock_point(points):
    """Control voltage at a 1 ns line and K_line there (s/V), from a quadratic through the three
    levels nearest the 1 ns point."""
    import numpy
    period = decks.REFERENCE_PERIOD
    ordered = sorted(points)
    voltages = [point[0] for point in ordered]
    delays = [point[1] for point in ordered]
    pairs = [index for index in range(len(ordered) - 1) if (delays[index] - period) * (delays[index + 1] - period) <= 0]
    if not pairs:
        raise measure.MeasureError("no control level brackets a 1 ns line (ns: "
                                   + ", ".join(f"{delay * 1e9:.3f}" for delay in delays) + ")")
    low = pairs[0]
    if len(ordered) < 3:
        raise measure.MeasureError("the line fit needs three control levels")
    if low == 0:
        chosen = [0, 1, 2]
    elif low + 1 == len(ordered) - 1:
        chosen = [low - 1, low, low + 1]
    else:
        outer = low - 1 if abs(delays[low - 1] - period) < abs(delays[low + 2] - period) else low + 2
        chosen = sorted([low, low + 1, outer])
    for index in chosen:
        if len(ordered[index]) > 7 and abs(ordered[index][7]) > SETTLE_TOLERANCE:
            raise measure.MeasureError(f"line delay still moving at vctl {voltages[index]:.3f} V "
                                       f"({ordered[index][7] * 100:+.2f}% between two windows)")
    fit = numpy.polyfit([voltages[i] for i in chosen], [delays[i] for i in chosen], 2)
    roots = [root.real for root in numpy.roots(fit - numpy.array([0, 0, period]))
             if abs(root.imag) < 1e-12 and voltages[low] <= root.real <= voltages[low + 1]]
    if not roots:
        raise measure.MeasureError("the line fit has no 1 ns point between the bracketing levels")
    vctl = roots[0]
    slope = -numpy.polyval(numpy.polyder(fit), vctl)
    if slope <= 0:
        raise measure.MeasureError(f"the line gets slower with more control ({slope:.3g} s/V)")
    return vctl, slope


def at(points, column, vctl):
    return model_params.interpolate(sorted((point[0], point[column]) for point in points), vctl)


def pump_offset(k_line, pumps, c_f):
    """Line delay step (s) a cycle from the pumps' net charge at zero error.

    A charge into vctl raises the tail current and shortens the line, so it is a negative step."""
    return -k_line * pumps["offset"] / c_f


def fit(points, c_f, pumps, period_params, line_response=(), k_line=None):
    """Model parameters at this corner: the DLL from the block runs, the period synthesis as fitted.

    k_line is the line's slope from the small steps at the settled control, and the slope of the
    sweep's quadratic stands in without it."""
    vctl, sweep_slope = lock_point(points)
    k_line = k_line or sweep_slope
    return dataclasses.replace(
        period_params,
        line_response=tuple(line_response),
        beta=k_line * pumps["gain"] / c_f,
        k_line=k_line,
        icp=(pumps["up"] + pumps["down"]) / 2,
        c_f=c_f,
        vctl_lock=vctl,
        line=tuple((point[0], point[1]) for point in points),
        pump_offset=pump_offset(k_line, pumps, c_f),
    )


def bandwidth(params):
    """-3 dB bandwidth (Hz) of the model's closed loop with the line's step response, with its
    peaking and the first-order figure printed beside it."""
    try:
        closed, peaking = model_params.closed_loop(params.beta, params.line_response, params.f_ref)
    except ValueError as error:
        raise measure.MeasureError(f"no closed-loop bandwidth: {error}") from None
    first = model_params.first_order_bandwidth(params.beta, params.f_ref)
    print(f"# bandwidth {closed / 1e6:.2f} MHz with the line's step response, {peaking:.2f} dB peaking; "
          f"{first / 1e6:.2f} MHz for a line that follows at once (beta {params.beta:.4f})")
    return closed


def fit_period(params, replica, skew, launches, output):
    """Period synthesis fitted to the replica table and controller runs.

    launches maps a code to the Q-to-tp delays of a controller run at that code, and output holds
    D_o for each level of Q from the code-0 run. The replica table, taken alone, is moved onto the
    controller's D_s by an offset from the code-0 run and, with a second code, a scale as well; the
    rise less fall comes from code 0."""
    def mean_delay(code):
        return (measure.mean(launches[code][1]) + measure.mean(launches[code][0])) / 2

    rise, fall = measure.mean(launches[0][1]), measure.mean(launches[0][0])
    others = [code for code in launches if code != 0]
    scale = 1.0
    if others:
        code = others[0]
        scale = (mean_delay(code) - mean_delay(0)) / (replica[code] - replica[0])
    offset = mean_delay(0) - scale * replica[0]
    return dataclasses.replace(
        params,
        d_o=(measure.mean(output[1]) + measure.mean(output[0])) / 2,
        d_o_skew=measure.mean(output[1]) - measure.mean(output[0]),
        replica=tuple(scale * delay + offset for delay in replica),
        replica_skew=tuple(value + (rise - fall) - skew[0] for value in skew),
    )


def period_model(context, vtile):
    """The period synthesis at this corner and tile supply, the code-0 controller run behind it, and
    the output edges of the controller run at the searched code, by code."""
    coarse, fine = replica_codes()
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        sweep_job = pool.submit(replica_sweep, context, coarse + fine, vtile)
        edges0, launch0, output0, halves0 = controller_timing(context, 0, CODE0_STOP, "ctrl_code0", vtile)
        sweep = sweep_job.result()

    launches = {0: launch0}

    def fitted():
        table, skew = replica_table(sweep)
        return fit_aperture(fit_period(model_params.typical(), table, skew, launches, output0), halves0)

    # The load bank's weights change along the coarse taps, so the whole bank is measured at the
    # tap the search ends on and the next.
    tap = search_code(fitted(), vtile) >> model_params.FINE_BITS
    near = [(coarse_tap << model_params.FINE_BITS) | load for coarse_tap in (tap, tap + 1)
            if coarse_tap < 1 << model_params.COARSE_BITS for load in range(1 << model_params.FINE_BITS)
            if (coarse_tap << model_params.FINE_BITS) | load not in sweep]
    sweep.update(replica_sweep(context, near, vtile, name="replica_near"))

    # In the controller the replica path runs shorter than alone by more at long codes (at ss_hot
    # two taps at code 57 with the code-0 offset alone), so a run at the searched code sets a scale.
    code = search_code(fitted(), vtile)
    runs = {}
    if code:
        runs[code], launches[code], _, _ = controller_timing(context, code, SEARCH_STOP, "ctrl_fit", vtile)
    return fitted(), (edges0, launch0, output0), runs


def search_code(params, vtile, target=TARGET):
    """The model's search for a target period; fails when no code reaches it."""
    def count_at(code):
        return model_search.count_for_period(model_period.period(params, code, vtile))

    wanted = model_search.count_for_period(target)
    code, count, found = model_search.search(count_at, wanted)
    if not found:
        raise measure.MeasureError(f"the model's search found no code for {target * 1e9:.4f} ns (nearest {code}, count {count})")
    print(f"# search: code {code}, count {count} against {wanted}, model {model_period.period(params, code, vtile) * 1e9:.4f} ns")
    return code


def fit_aperture(params, halves):
    """Sampler aperture that makes the model's half periods at code 0 those of the transistors.

    A half period one tap longer than ceil((D_s + D_o) / tau) + L means that the phase edge due
    that soon after tp already counted as risen, which bounds the aperture from below; one that
    is not longer bounds it from above. The default stands when it lies within the bounds."""
    synth = model_period.Synth(params, 0)
    lower, upper = 0.0, params.tap
    for level, values in halves.items():
        x = (synth.d_s(level) + synth.d_o(level)) / params.tap
        taps = math.ceil(x - 1e-9)
        gap = (taps - x) * params.tap
        # the half period runs from grid + D_o(level) to the next grid point + D_o(other level)
        grid = measure.mean(values) + synth.d_o(level) - synth.d_o(1 - level)
        extra = round(grid / params.tap) - params.lead - taps
        if extra == 1:
            lower = max(lower, gap)
        elif extra == 0:
            upper = min(upper, gap)
        else:
            raise measure.MeasureError(f"half period after Q={level} is {extra} taps off ceil((D_s + D_o) / tau) + L")
    if lower >= upper:
        raise measure.MeasureError(f"no sampler aperture fits both half periods ({lower * 1e12:.1f} to {upper * 1e12:.1f} ps)")
    if lower < params.aperture <= upper:
        return params
    return dataclasses.replace(params, aperture=min(upper, lower + 5e-12))


def dll_blocks(context, bias):
    """Line sweep, line steps, pump and filter at this corner: (points, vctl at a 1 ns line, K_line
    from the steps, pumps, C_F, line step response)."""
    points, launches = line_sweep(context, bias)
    vctl, sweep_slope = lock_point(points)
    nearest = min(launches, key=lambda level: abs(level - vctl))
    p0_phase = measure.mean([edge % decks.REFERENCE_PERIOD for edge in launches[nearest]])
    # the steps, the pump and the filter at the lock point are three runs at once
    with futures.ThreadPoolExecutor(max_workers=3) as pool:
        step_job = pool.submit(line_step, context, bias, vctl, p0_phase)
        pump_job = pool.submit(pump_charge, context, bias, vctl)
        filter_job = pool.submit(filter_capacitance, context, vctl)
        response, k_line = step_job.result()
        pumps, c_f = pump_job.result(), filter_job.result()

    print(f"# K_line {k_line * 1e9:.4f} ns/V at vctl {vctl:.4f} V from the steps, "
          f"{sweep_slope * 1e9:.4f} ns/V from the sweep's quadratic")
    held = (pumps["up"] + pumps["down"]) / 2
    print(f"# Icp {pumps['up'] * 1e6:.2f} uA up and {pumps['down'] * 1e6:.2f} uA down held, "
          f"{pumps['gain'] * 1e6:.2f} uA from PFD and pump pulses (PFD gain {pumps['gain'] / held:.3f})")
    print(f"# Gm {at_slope(points, 2, vctl) * 1e6:.1f} uA/V per tail, "
          f"tail {at(points, 2, vctl) * 1e6:.1f} uA")
    print(f"# C_F {c_f * 1e12:.4f} pF")
    beta = k_line * pumps["gain"] / c_f
    offset = pump_offset(k_line, pumps, c_f)
    print(f"# beta {beta:.4f} from the blocks, pump offset {offset * 1e12:+.3f} ps a cycle "
          f"(static error {offset / beta * 1e12:+.2f} ps, positive when P16 is late)")
    return points, vctl, k_line, pumps, c_f, response


def blocks(context, bias, vtile):
    """dll_blocks and period_model, measured side by side as two ngspice runs at once."""
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        dll = pool.submit(dll_blocks, context, bias)
        period = pool.submit(period_model, context, vtile)
        return dll.result(), period.result()


def main():
    parser = bench_arguments()
    args = parser.parse_args()
    context = bench_context(args)

    # blocks at this corner
    bias = settled_bias(context)
    (points, _, k_line, pumps, c_f, response), (period_params, (edges0, launch0, output0), runs) = \
        blocks(context, bias, VTILE)
    params = fit(points, c_f, pumps, period_params, response, k_line)
    print(f"bw_mhz = {bandwidth(params) / 1e6:.3f}")
    (context.folder / "model_params.json").write_text(json.dumps(dataclasses.asdict(params), indent=1))

    measured0 = measure.mean(ctrl.settled_periods(edges0, ctrl.relaunch_time(SEARCH_CLOCK)))
    print(f"# code 0: D_s {measure.mean(launch0[1]) * 1e12:.1f} and {measure.mean(launch0[0]) * 1e12:.1f} ps, "
          f"D_o {measure.mean(output0[1]) * 1e12:.1f} and {measure.mean(output0[0]) * 1e12:.1f} ps after Q rises and falls")
    print(f"# code 0: period {measured0 * 1e9:.4f} ns on transistors, {model_period.period(params, 0) * 1e9:.4f} ns "
          f"in the model with a {params.aperture * 1e12:.1f} ps sampler aperture")

    # search on the model, then the code on transistors
    code = search_code(params, VTILE)
    # the fit's own run at the searched code serves when the search ends on the same code
    if code in runs:
        edges = runs[code]
    else:
        edges, _, _, _ = controller_timing(context, code, SEARCH_STOP, "ctrl_search", VTILE)
    searched = measure.mean(ctrl.settled_periods(edges, ctrl.relaunch_time(SEARCH_CLOCK)))
    print(f"# search: code {code} gives {searched * 1e9:.4f} ns on transistors")
    print(f"search_err_ps = {abs(searched - TARGET) * 1e12:.2f}")

    # jitter
    cml = {name: at(points, column, params.vctl_lock) for name, column in
           (("vtail", 3), ("vpl", 4))}
    print(f"jitter_ps = {jitter.estimate(context, bias, params.vctl_lock, cml, VTILE) * 1e12:.3f}")


def at_slope(points, column, vctl):
    ordered = sorted((point[0], point[column]) for point in points)
    index = min(max(1, next((i for i, p in enumerate(ordered) if p[0] >= vctl), len(ordered) - 1)), len(ordered) - 1)
    (v0, y0), (v1, y1) = ordered[index - 1], ordered[index]
    return (y1 - y0) / (v1 - v0)


if __name__ == "__main__":
    run_bench("model", main)
