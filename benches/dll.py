#!/usr/bin/env python3
"""dll bench: the closed DLL on transistors under the controller's phase loads."""

import decks
import measure
from spice import bench_arguments, bench_context, run_bench, initial_conditions, settled_bias

# schedule (s)
# The run starts without an operating point (see loop.py), so the preset also covers the bias
# restart. At tt the loop rings for 40 to 80 ns after the release, so the window sits at the end
# of 110 reference cycles.
RELEASE = 48e-9
STOP = 160e-9
WINDOW = (STOP - 10e-9, STOP - 1e-9)

PERIOD = decks.REFERENCE_PERIOD
TAP = PERIOD / 16

# settling limits over the window
# 2 mV of control is about 3 ps of line delay, 0.2 ps a tap.
VCTL_DRIFT = 2e-3
BIAS_DRIFT = 2e-3
PHASE_DRIFT = 1.5e-12

CML = [f"v(xdll.p{k}p)" for k in range(17)] + [f"v(xdll.p{k}n)" for k in range(17)]
PHASES = [f"v(p{k}c)" for k in range(1, 17)]
PFD_INPUTS = ["v(xdll.p0a)", "v(xdll.p16a)"]


def dll_deck(bias):
    phases = " ".join(f"p{k}c" for k in range(1, 17))
    selects = " ".join(f"sel{k}" for k in range(1, 17))
    reference = decks.clock_pwl(PERIOD, STOP, delay=0.2e-9)
    return "\n".join([
        decks.supplies(),
        decks.driven_clock("ref", "ref_in", reference),
        decks.flopped_control("preset", "preset", "clk_logic", decks.level_points([(0, 1), (RELEASE, 0)])),
        decks.flopped_control("enable", "pfd_en", "clk_logic", decks.level_points([(0, 0), (RELEASE, 1)])),
        f"xdll ref_in pfd_en preset {phases} clk_logic slow fast vctl vdda vddl 0 dll",
        # The phases carry the controller's own sampler and mux inputs, idle with tp low.
        f"xdetect 0 {phases} {selects} vddl 0 edge_detect",
        f"xmux {selects} {phases} 0 ck vddl 0 edge_mux",
        initial_conditions(bias, "xdll"),
        f".ic v(vctl)={bias['vpre']:.6g} v(xdll.xfilter.xcf.1)={bias['vpre']:.6g}",
    ])


def at(time, trace, when):
    return trace[min(range(len(time)), key=lambda index: abs(time[index] - when))]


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


def check_settled(waves, window=WINDOW):
    """Fail unless the bias and the control held still over the window."""
    time = waves["time"]
    for name, node, limit in (("bias", "v(xdll.vbn)", BIAS_DRIFT), ("control", "v(vctl)", VCTL_DRIFT)):
        if node not in waves:
            raise measure.MeasureError(f"the run saved no {node}")
        moved = drift(time, waves[node], *window)
        print(f"# {name} {node}: {average(time, waves[node], *window):.4f} V, moved {moved * 1e3:.2f} mV in the window")
        if abs(moved) > limit:
            raise measure.MeasureError(f"the {name} moved {abs(moved) * 1e3:.1f} mV over the window")


def window_edges(edges, window=WINDOW):
    return [edge for edge in edges if window[0] <= edge <= window[1]]


def check_edges(named_edges, window=WINDOW):
    """Fail when any phase has fewer edges in the window than reference periods, less one."""
    wanted = round((window[1] - window[0]) / PERIOD) - 1
    for name, edges in named_edges:
        count = len(window_edges(edges, window))
        if count < wanted:
            raise measure.MeasureError(f"{name}: {count} edges in the window, expected {wanted} or more")


def static_error(early, late, what, window=WINDOW):
    """Mean of late(k) against early(k + 1); fails while it still moves across the window."""
    errors = [error for when, error in measure.phase_errors(early, late, PERIOD) if window[0] <= when <= window[1]]
    if len(errors) < 4:
        raise measure.MeasureError(f"{what}: {len(errors)} comparisons in the window")
    half = len(errors) // 2
    moved = measure.mean(errors[half:]) - measure.mean(errors[:half])
    if abs(moved) > PHASE_DRIFT:
        raise measure.MeasureError(f"{what}: the phase error still moves {moved * 1e12:.2f} ps in the window")
    return measure.mean(errors)


def converter_delay(cml, cmos, window=WINDOW):
    """Mean delay from each CML crossing in the window to its converter's next rising output."""
    pairs = measure.pair_after(window_edges(cml, window), cmos, 0.4e-9)
    if not pairs:
        raise measure.MeasureError("no CML edge in the window")
    missing = sum(late is None for _, late in pairs)
    if missing:
        raise measure.MeasureError(f"{missing} CML edges have no converter output edge after them")
    return measure.mean([late - early for early, late in pairs])


def wrap_interval(last, first, window=WINDOW):
    """Mean time from P16 to the next P1, over the window."""
    pairs = measure.pair_after(window_edges(last, window), first, 3 * TAP)
    wraps = [late - early for early, late in pairs if late is not None]
    if len(wraps) < len(pairs) or not wraps:
        raise measure.MeasureError("a P16 edge in the window has no P1 edge after it")
    return measure.mean(wraps)


def main():
    parser = bench_arguments()
    parser.add_argument("--reuse", action="store_true", help="design runs only: measure the waves already in the folder")
    args = parser.parse_args()
    context = bench_context(args)

    vectors = CML + PHASES + PFD_INPUTS + ["v(xdll.p0o)", "v(vctl)", "v(xdll.vbn)", "v(slow)", "v(fast)"]
    if not args.reuse:
        body = dll_deck(settled_bias(context)) + "\n" + decks.save_and_write("dll", vectors, stop=f"{STOP * 1e9}n", uic=True)
        context.run("dll", body)
    waves = context.waves("dll")
    time = waves["time"]
    half = context.vlogic / 2

    check_settled(waves)
    cml = [measure.crossings(time, measure.difference(waves[f"v(xdll.p{k}p)"], waves[f"v(xdll.p{k}n)"]), 0.0)
           for k in range(17)]
    outputs = [measure.crossings(time, waves[name], half) for name in ["v(xdll.p0o)"] + PHASES]
    aux = [measure.crossings(time, waves[name], half) for name in PFD_INPUTS]
    check_edges([(f"P{k} CML", edges) for k, edges in enumerate(cml)]
                + [(f"P{k} converter", edges) for k, edges in enumerate(outputs)]
                + list(zip(("p0a", "p16a"), aux)))

    delays = [converter_delay(cml[k], outputs[k]) for k in range(17)]
    print("# converter delay ps P0..P16: " + " ".join(f"{delay * 1e12:.1f}" for delay in delays))
    start = [error for when, error in measure.phase_errors(cml[0], cml[16], PERIOD) if when > RELEASE][:3]
    print("# phase error at the CML nodes after the preset: " + " ".join(f"{error * 1e12:.1f}" for error in start) + " ps")
    spe_cml = static_error(cml[0], cml[16], "CML nodes")
    spe_pfd = static_error(aux[0], aux[1], "PFD inputs")
    print(f"# static phase error ps: {spe_cml * 1e12:.2f} at the CML nodes, {spe_pfd * 1e12:.2f} at the PFD inputs")
    print(f"# wrap interval P16 to P1: {wrap_interval(outputs[16], outputs[1]) * 1e12:.2f} ps")

    worst, worst_mean, _ = measure.interval_errors(outputs[1:], PERIOD, *WINDOW)
    print(f"# worst interval mean over the window: {worst_mean * 1e12:.2f} ps")
    flags = [at(time, waves[name], WINDOW[1]) > half for name in ("v(slow)", "v(fast)")]
    print(f"# lock flags at the end: slow {int(flags[0])} fast {int(flags[1])}")
    print(f"interval_err_ps = {worst * 1e12:.3f}")


if __name__ == "__main__":
    run_bench("dll", main)
