#!/usr/bin/env python3
"""line bench: the CML line under its own bias, V-to-I, pump and filter, preset, pump held up, then held down."""
import os
import sys

import decks
import measure
from spice import bench_arguments, bench_context, run_bench, run_over_gmin, initial_conditions, read_raw_ascii

# schedule (s)
# The run starts from the operating point with the bias block held at a bias-only run's state, so
# the preset only has to settle the line: a uic start also had to restart the bias and took 72 ns.
# Near either end the pump's current fades, so each held phase is long enough for vctl to stop.
# Held up, the line at ff_cold still shortens by 0.4 ps/ns after 34 ns. Held down, vctl at ss_hot
# moves 0.9 mV in the window that ends 34 ns on. At 20 ns the preset delay lies 0.4 to 0.7 ps above
# its value at 30 ns.
PRESET_END = 20e-9
UP_END = 54e-9
STOP = 88e-9
BIAS_SETTLE = 150e-9
TAPS = [0, 4, 8, 12, 16]

# measurement window, in reference periods before the end of each phase
# A slow line needs a wider window for its wavefronts to reach P16 before the control moves on,
# so the window grows a period at a time until WAVEFRONTS of them arrive, up to WIDEST.
NARROWEST = 4
WIDEST = 12
WAVEFRONTS = 2
CELL_STEP = 0.5

# settling limits
BIAS_TOLERANCE = 0.01
CONTROL_STEP = 2e-3


def window_means(time, trace, start, stop, period=decks.REFERENCE_PERIOD):
    """Means of trace over each whole reference period in [start, stop]."""
    if len(time) != len(trace) or len(time) < 2:
        raise measure.MeasureError("a trace needs matching time and value vectors")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise measure.MeasureError(f"the trace does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    means = []
    left = start
    while left + period <= stop + 1e-15:
        right = left + period
        means.append(measure.time_mean(time, trace, left, right))
        left = right
    if not means:
        raise measure.MeasureError("the window is shorter than one reference period")
    return means


def check_settled(name, time, trace, start, stop, tolerance, target=None):
    """Fail unless every period mean of trace in the window lies within tolerance (relative) of target.

    Without a target the last period mean of the window stands for the settled value."""
    means = window_means(time, trace, start, stop)
    reference = means[-1] if target is None else target
    if reference == 0:
        raise measure.MeasureError(f"{name}: settled value is zero")
    worst = max(abs(mean - reference) for mean in means) / abs(reference)
    if worst > tolerance:
        raise measure.MeasureError(f"{name} not settled between {start * 1e9:.1f} and {stop * 1e9:.1f} ns: "
                                   f"{worst * 100:.2f}% from {reference:.4f} V")
    return worst


def check_stopped(name, time, trace, start, stop, step):
    """Fail unless trace moves less than step (V) over the window."""
    points = [value for moment, value in zip(time, trace) if start <= moment <= stop]
    if len(points) < 2 or time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise measure.MeasureError(f"{name}: no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    moved = max(points) - min(points)
    if moved >= step:
        raise measure.MeasureError(f"{name} still moving between {start * 1e9:.1f} and {stop * 1e9:.1f} ns: "
                                   f"{moved * 1e3:.1f} mV")
    return moved


def follow_wavefronts(tap_edges, start, end, period=decks.REFERENCE_PERIOD):
    """Delays of the wavefronts launched at the first tap in [start, end) that reach the last tap by end.

    tap_edges holds the edge times of every tap in order. A step from one tap to the next must be
    shorter than CELL_STEP of a period, so a wavefront is never taken for its neighbour. Also returns
    the furthest tap that any of these wavefronts reached."""
    if len(tap_edges) < 2:
        raise measure.MeasureError("a chain needs two taps or more")
    delays = []
    furthest = 0
    for launch in (edge for edge in tap_edges[0] if start <= edge < end):
        current = launch
        reached = 0
        for index, edges in enumerate(tap_edges[1:], start=1):
            following = [edge for edge in edges if current < edge <= current + CELL_STEP * period]
            if not following or following[0] > end:
                break
            current = following[0]
            reached = index
        furthest = max(furthest, reached)
        if reached == len(tap_edges) - 1:
            delays.append(current - launch)
    return delays, furthest


def line_window(name, tap_edges, end, period=decks.REFERENCE_PERIOD):
    """Start of the narrowest window before end in which WAVEFRONTS wavefronts cross the chain, and their mean delay."""
    for periods in range(NARROWEST, WIDEST + 1):
        start = end - periods * period
        delays, furthest = follow_wavefronts(tap_edges, start, end, period)
        if len(delays) >= WAVEFRONTS:
            return start, sum(delays) / len(delays)
    launched = len([edge for edge in tap_edges[0] if start <= edge < end])
    if not launched:
        raise measure.MeasureError(f"{name}: no edge at P0 between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    raise measure.MeasureError(f"{name}: {len(delays)} of {launched} wavefronts launched between {start * 1e9:.1f} "
                               f"and {end * 1e9:.1f} ns reached P{len(tap_edges) - 1} in time, "
                               f"{WAVEFRONTS} needed; the furthest tap reached was P{furthest}")


def bias_state(context):
    """Every node of the bias block and its clock driver at the end of a bias-only run.

    The run ends at the same phase of the reference clock as the line run begins, so the switched
    capacitors and clock phases start where they were. Without them the core restarted and took
    about 40 ns to settle again at tt."""
    reference = decks.clock_pwl(decks.REFERENCE_PERIOD, BIAS_SETTLE, delay=0.2e-9)
    body = "\n".join([
        decks.supplies(),
        decks.driven_clock("clock", "ref_in", reference),
        "xbias ref_in vbn vpre vdda vddl 0 bias",
        ".options klu method=trap reltol=2e-3 trtol=10 abstol=1e-10 vntol=1e-5",
        ".control",
        "set filetype=ascii",
        f"tran 5p {BIAS_SETTLE * 1e9:.1f}n {BIAS_SETTLE * 1e9 - 2:.1f}n 10p",
        "write bias.raw",
        ".endc",
    ])
    context.run("bias", body)
    values = read_raw_ascii(context.folder / "bias.raw")
    state = {}
    for name, trace in values.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith(("xbias.", "clock_")) or node in ("vbn", "vpre", "ref_in"):
            state[node] = trace[-1]
    if "vbn" not in state or "vpre" not in state or not any(node.startswith("xbias.") for node in state):
        raise measure.MeasureError("the bias run saved none of the bias nodes")
    return state


def line_deck(bias):
    taps = " ".join(f"p{k}p p{k}n" for k in range(17))
    reference = decks.clock_pwl(decks.REFERENCE_PERIOD, STOP, delay=0.2e-9)
    lines = [
        decks.supplies(),
        decks.driven_clock("clock", "ref_in", reference),
        decks.driven_clock("preset", "preset", decks.level_points([(0, 1), (PRESET_END, 0)])),
        decks.driven_clock("up", "up", decks.level_points([(0, 0), (PRESET_END, 1), (UP_END, 0)])),
        decks.driven_clock("dn", "dn", decks.level_points([(0, 0), (UP_END, 1)])),
        "xupb upb up vbench 0 sg13g2_inv_1",
        "xdnb dnb dn vbench 0 sg13g2_inv_1",
        "xbias ref_in vbn vpre vdda vddl 0 bias",
        "xin ref_in xp xn vbn vdda vddl 0 cmos2cml",
        f"xline xp xn {taps} vtail vpl vdda 0 cml_line",
        f"xwires {taps} 0 line_wires",
        "xpump up upb dn dnb vctl vtail vddl 0 pump",
        "xfilter vctl preset vpre vddl 0 loop_filter",
        "xvtoi vctl vtail vbn vdda 0 vtoi",
        initial_conditions(bias, ""),
        f".ic v(vctl)={bias['vpre']:.6g} v(xfilter.xcf.1)={bias['vpre']:.6g}",
    ]
    lines += [f"xconv{k} p{k}p p{k}n p{k}c p{k}a vbn vdda vddl 0 cml2cmos" for k in range(17)]
    lines += [f"xload{k} p{k}l p{k}c vddl 0 sg13g2_inv_2" for k in range(17)]
    return "\n".join(lines)


def main():
    # Sign-off runs the bench bare; a design option there would change what the row measures.
    if os.environ.get("SIGNOFF_HEADER") and len(sys.argv) > 1:
        raise measure.MeasureError("options are for design runs only: " + " ".join(sys.argv[1:]))
    parser = bench_arguments()
    args = parser.parse_args()
    context = bench_context(args)

    bias = bias_state(context)
    vectors = ([f"v(p{k}{side})" for k in range(17) for side in "pn"] + [f"v(p{k}c)" for k in range(17)]
               + ["v(vctl)", "v(vbn)", "v(vtail)"])
    run_over_gmin(context, "line", line_deck(bias) + "\n" + decks.save_and_write("line", vectors, stop=f"{STOP * 1e9:.1f}n"))
    waves = context.waves("line")
    time = waves["time"]
    taps = [measure.crossings(time, measure.difference(waves[f"v(p{k}p)"], waves[f"v(p{k}n)"]), 0.0)
            for k in range(17)]

    figures = {}
    for name, end in (("delay_preset_ns", PRESET_END), ("delay_min_ns", UP_END), ("delay_max_ns", STOP)):
        start, figures[name] = line_window(name, taps, end)
        stop = end - 1e-9
        bias_error = check_settled("vbn", time, waves["v(vbn)"], start, stop, BIAS_TOLERANCE, target=bias["vbn"])
        tail_error = check_settled("vtail", time, waves["v(vtail)"], start, stop, BIAS_TOLERANCE)
        moved = 0.0
        if name != "delay_preset_ns":
            moved = check_stopped("vctl", time, waves["v(vctl)"], start, stop, CONTROL_STEP)
        control = measure.mean([value for moment, value in zip(time, waves["v(vctl)"]) if start <= moment <= stop])
        print(f"# {name}: {figures[name] * 1e9:.4f} ns from {start * 1e9:.0f} ns, vctl {control:.3f} V "
              f"(moved {moved * 1e3:.2f} mV), vbn within {bias_error * 100:.2f}%, vtail within {tail_error * 100:.2f}%")

    converters = []
    for k in TAPS:
        cml = [edge for edge in taps[k] if PRESET_END - NARROWEST * decks.REFERENCE_PERIOD <= edge <= PRESET_END - 1e-9]
        cmos = measure.crossings(time, waves[f"v(p{k}c)"], context.vlogic / 2)
        pairs = [pair for pair in measure.pair_after(cml, cmos, 0.3e-9) if pair[1] is not None]
        if not pairs:
            raise measure.MeasureError(f"converter P{k} gave no edge at the preset")
        converters.append(f"{measure.mean([late - early for early, late in pairs]) * 1e12:.1f}")
    print("# converter delay ps at the preset (P0 P4 P8 P12 P16): " + " ".join(converters))

    for name in ("delay_min_ns", "delay_max_ns", "delay_preset_ns"):
        print(f"{name} = {figures[name] * 1e9:.4f}")


if __name__ == "__main__":
    run_bench("line", main)
