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

# line sweep: one run, the control stepped through four levels (s, V)
# ngspice finds no operating point for the swing replica, so the run starts from zero with uic and
# the first level is held while the line, the swing loop and the tails come up (about 30 ns at tt,
# where vpl slews down from the rail). The swing loop rings for about 10 ns after each step, so a
# 0.15 V step is given 16 ns, and the levels that the fit uses must have settled to 0.4%.
# The settled control moves from about 0.5 V at ff_cold to above 0.9 V at ss_hot, where 0.9 V still
# gives 1.02 ns.
LEVELS = [0.45, 0.6, 0.75, 0.9, 1.05]
FIRST_LEVEL_TIME = 36e-9
LEVEL_TIME = 16e-9
RAMP = 0.5e-9
# windows before the end of each level
WINDOW = (3.5e-9, 0.5e-9)
LAUNCH_EARLY = (4e-9, 2.75e-9)
LAUNCH_LATE = (2.75e-9, 1.5e-9)
SETTLE_TOLERANCE = 0.004
SEARCH_CLOCK = 2e-9
SEARCH_STOP = 22e-9
# pump run: the pumps' start-up takes about 25 ns after their tail bias comes up
PUMP_STOP = 40e-9
PUMP_WINDOWS = ((31e-9, 35e-9), (35e-9, 39e-9))
TAIL_DRAIN = 1.0
# feedback clock late by these errors (s); a late feedback is a slow line
PFD_ERRORS = [20e-12, -20e-12]
PFD_ENABLE = 1.2e-9


def level_ends():
    return [FIRST_LEVEL_TIME + index * LEVEL_TIME for index in range(len(LEVELS))]


def line_sweep_deck(bias, levels):
    """Line and converters on the V-to-I, vctl stepped, fed from the settled bias's vbn."""
    taps = " ".join(f"p{k}p p{k}n" for k in range(17))
    ends = level_ends()
    stop = ends[-1]
    reference = decks.clock_pwl(decks.REFERENCE_PERIOD, stop, delay=0.2e-9)
    control = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        control += [(ends[index - 1], levels[index - 1]), (ends[index - 1] + RAMP, level)]
    lines = [
        decks.supplies(),
        decks.driven_clock("ref", "ref_in", reference),
        f"vbn vbn 0 {bias['vbn']:.6g}",
        "xin ref_in xp xn vbn vdda vddl 0 cmos2cml",
        f"xline xp xn {taps} vtail vpl vdda 0 cml_line",
        "vctl vctl 0 pwl(" + " ".join(f"{time * 1e9:.3f}n {level:.4f}" for time, level in control) + ")",
        "xvtoi vctl vtail vbn vdda 0 vtoi",

        # one line tail unit on a fixed drain
        f"vtailsense tailsense 0 {TAIL_DRAIN}",
        "xtailsense tailsense vtail 0 0 sg13_hv_nmos w=20u l=1u ng=2",
    ]
    lines += [f"xconv{k} p{k}p p{k}n p{k}c p{k}a vbn vdda vddl 0 cml2cmos" for k in range(17)]
    lines += [f"xload{k} p{k}l p{k}c vddl 0 sg13g2_inv_2" for k in range(17)]
    return "\n".join(lines)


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


def line_sweep_control(vectors, stop):
    lines = [
        ".options klu method=trap reltol=2e-3 trtol=10 abstol=1e-10 vntol=1e-5",
        ".control",
        f"save {' '.join(vectors)}",
        f"tran 5p {stop * 1e9:.1f}n 0 10p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata line_sweep.txt {' '.join(vectors)}",
        ".endc",
    ]
    return "\n".join(lines)


def line_sweep(context, bias):
    """(vctl, line delay, tail current, vtail, vpl, CML high, CML low, drift) at each control level."""
    levels = LEVELS
    taps = [0, 4, 8, 12, 16]
    vectors = [f"v(p{k}{side})" for k in taps for side in "pn"]
    vectors += ["i(vtailsense)", "v(vtail)", "v(vpl)"]
    stop = level_ends()[-1]
    context.run("line_sweep", line_sweep_deck(bias, levels) + "\n" + line_sweep_control(vectors, stop))
    waves = context.waves("line_sweep")
    time = waves["time"]
    edges = [measure.crossings(time, measure.difference(waves[f"v(p{k}p)"], waves[f"v(p{k}n)"]), 0.0) for k in taps]

    points = []
    for level, finish in zip(levels, level_ends()):
        start, end = finish - WINDOW[0], finish - WINDOW[1]
        early = measure.chain_delay(edges, finish - LAUNCH_EARLY[0], finish - LAUNCH_EARLY[1], 0.6e-9)
        late = measure.chain_delay(edges, finish - LAUNCH_LATE[0], finish - LAUNCH_LATE[1], 0.6e-9)
        inside = [value for when, value in zip(time, waves["v(p8p)"]) if start <= when <= end]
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
    return points


# line step response: cycles after a control step that the model carries
RESPONSE_CYCLES = 12


def line_step_response(waves):
    """Line delay after the control steps of the sweep, one value a reference cycle, as a fraction of
    the steps' settled change.

    Cycle k is the wavefront launched k periods after the first one that leaves P0 during the
    control's ramp, which is where a pump correction meets the line in the loop."""
    time = waves["time"]
    edges = [measure.crossings(time, measure.difference(waves[f"v(p{k}p)"], waves[f"v(p{k}n)"]), 0.0)
             for k in (0, 4, 8, 12, 16)]
    p0 = edges[0]

    def delay(launch):
        # followed through the taps, so a slow line is not paired with the next wavefront
        return measure.chain_delay(edges, launch, launch, 0.6e-9)

    # Each step is weighted by its settled change, so a step near the end of the range, where the
    # line hardly moves, does not blow up its fractions.
    moves, changes = [], []
    for step, following in zip(level_ends(), level_ends()[1:]):
        before = [delay(edge) for edge in p0 if step - 3.5e-9 < edge < step]
        after = [edge for edge in p0 if step <= edge < following - 1e-9]
        if len(before) < 3 or len(after) < RESPONSE_CYCLES + 3:
            raise measure.MeasureError(f"too few wavefronts around the control step at {step * 1e9:.1f} ns")
        start = measure.mean(before)
        end = measure.mean([delay(edge) for edge in after[-3:]])
        moves.append([delay(edge) - start for edge in after[:RESPONSE_CYCLES]])
        changes.append(end - start)
    response = tuple(sum(values) / sum(changes) for values in zip(*moves))
    print("# line step response by cycle: " + " ".join(f"{value:.2f}" for value in response))
    return response


def replica_codes():
    """Coarse taps swept with the load bank at mid-range; the load bank's bits one at a time at coarse 16."""
    fine_mid = 1 << (model_params.FINE_BITS - 1)
    coarse = [(tap << model_params.FINE_BITS) | fine_mid for tap in range(1 << model_params.COARSE_BITS)]
    fine = [(16 << model_params.FINE_BITS) | load for load in [0] + [1 << bit for bit in range(model_params.FINE_BITS)]]
    return coarse, fine


# Q's high time in the replica sweep: the top codes' delay reaches about 4.4 ns at ss_hot.
REPLICA_HIGH = 6e-9


def replica_sweep(context, codes, vtile, name="replica"):
    """Rise and fall delay (s) of the replica into its level shifter at each code."""
    codes = sorted(set(codes))
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    half = context.vlogic / 2
    lines = [
        decks.supplies(vtile),
        decks.code_sources(0),
        decks.driven_clock("in", "q", [(0.2e-9, 0), (0.23e-9, 1), (REPLICA_HIGH + 0.2e-9, 1), (REPLICA_HIGH + 0.23e-9, 0)]),
        f"xreplica q {bits} rt vtile vddl 0 replica",
        "xshift rt rs vtile vddl 0 level_shift",
        "xload rsl rs vddl 0 sg13g2_inv_1",
        ".options klu reltol=2e-3",
        ".control",
    ]
    for code in codes:
        lines += [f"alter vcode{bit} dc={context.vlogic * ((code >> bit) & 1)}" for bit in range(decks.CODE_BITS)]
        lines += [
            f"tran 5p {2 * REPLICA_HIGH * 1e9 + 0.4:.1f}n 0 20p",
            f"meas tran rise_{code} trig v(q) val={half} rise=1 targ v(rs) val={half} rise=1",
            f"meas tran fall_{code} trig v(q) val={half} fall=1 targ v(rs) val={half} fall=1",
        ]
    lines.append(".endc")
    output = context.run(name, "\n".join(lines))
    names = [f"{edge}_{code}" for code in codes for edge in ("rise", "fall")]
    values = parse_figures(output, names)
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


def fit(points, c_f, pumps, period_params, line_response=()):
    """Model parameters at this corner: the DLL from the block runs, the period synthesis as fitted."""
    vctl, k_line = lock_point(points)
    return dataclasses.replace(
        period_params,
        line_response=tuple(line_response),
        beta=k_line * pumps["gain"] / c_f,
        k_line=k_line,
        icp=(pumps["up"] + pumps["down"]) / 2,
        c_f=c_f,
        vctl_lock=vctl,
        line=tuple((point[0], point[1]) for point in points),
        pump_offset=k_line * pumps["offset"] / c_f,
    )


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
    sweep = replica_sweep(context, coarse + fine, vtile)
    edges0, launch0, output0, halves0 = controller_timing(context, 0, 12e-9, "ctrl_code0", vtile)

    launches = {0: launch0}

    def fitted():
        table, skew = replica_table(sweep)
        return fit_aperture(fit_period(model_params.typical(), table, skew, launches, output0), halves0)

    # The load bank's weights change along the coarse taps, so the whole bank is measured at the
    # tap the search ends on and the next.
    tap = search_code(fitted(), vtile) >> model_params.FINE_BITS
    near = [(coarse_tap << model_params.FINE_BITS) | load for coarse_tap in (tap, tap + 1)
            if coarse_tap < 1 << model_params.COARSE_BITS for load in range(1 << model_params.FINE_BITS)]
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
    """Line sweep, pump and filter at this corner: (points, vctl at a 1 ns line, K_line, pumps, C_F)."""
    points = line_sweep(context, bias)
    vctl, k_line = lock_point(points)
    pumps = pump_charge(context, bias, vctl)
    c_f = filter_capacitance(context, vctl)

    print(f"# K_line {k_line * 1e9:.4f} ns/V at vctl {vctl:.4f} V")
    held = (pumps["up"] + pumps["down"]) / 2
    print(f"# Icp {pumps['up'] * 1e6:.2f} uA up and {pumps['down'] * 1e6:.2f} uA down held, "
          f"{pumps['gain'] * 1e6:.2f} uA from PFD and pump pulses (PFD gain {pumps['gain'] / held:.3f})")
    print(f"# Gm {at_slope(points, 2, vctl) * 1e6:.1f} uA/V per tail, "
          f"tail {at(points, 2, vctl) * 1e6:.1f} uA")
    print(f"# C_F {c_f * 1e12:.4f} pF")
    beta = k_line * pumps["gain"] / c_f
    offset = k_line * pumps["offset"] / c_f
    print(f"# beta {beta:.4f}, pump offset {offset * 1e12:.3f} ps a cycle (static error {offset / beta * 1e12:.2f} ps)")
    return points, vctl, k_line, pumps, c_f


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
    (points, vctl, k_line, pumps, c_f), (period_params, (edges0, launch0, output0), runs) = \
        blocks(context, bias, VTILE)
    print(f"bw_mhz = {model_params.bandwidth(k_line * pumps['gain'] / c_f) / 1e6:.3f}")
    params = fit(points, c_f, pumps, period_params, line_step_response(context.waves("line_sweep")))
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
           (("vtail", 3), ("vpl", 4), ("high", 5), ("low", 6))}
    print(f"jitter_ps = {jitter.estimate(context, bias, cml, VTILE) * 1e12:.3f}")


def at_slope(points, column, vctl):
    ordered = sorted((point[0], point[column]) for point in points)
    index = min(max(1, next((i for i, p in enumerate(ordered) if p[0] >= vctl), len(ordered) - 1)), len(ordered) - 1)
    (v0, y0), (v1, y1) = ordered[index - 1], ordered[index]
    return (y1 - y0) / (v1 - v0)


if __name__ == "__main__":
    run_bench("model", main)
