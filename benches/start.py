#!/usr/bin/env python3
"""start bench: the whole IP's operating point at one corner and the first nanoseconds from it."""

import decks
import measure
from spice import bench_arguments, bench_context, convergence, run_bench, settled_bias, start_lines

STOP = 18e-9
LOGIC_PERIOD = 8e-9
CODE = 200
DLL = "xdut.xdll"
DIVIDER = ["half", "quarter", "eighth"]
LINE_TAPS = [0, 4, 8, 12, 16]
# a CML pair closer than this at time zero has not taken a state
DEFINED = 0.1


def start_deck(bias):
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    reference = decks.clock_pwl(decks.REFERENCE_PERIOD, STOP, delay=0.2e-9)
    held = decks.level_points([(0, 0)])
    return "\n".join([
        decks.supplies(),
        decks.code_sources(CODE),
        decks.driven_clock("ref", "ref_in", reference),
        decks.flopped_control("preset", "preset", "clk_logic", held),
        decks.flopped_control("enable", "pfd_en", "clk_logic", held),
        decks.flopped_control("run", "run", "clk_logic", held),
        decks.flopped_control("relaunch", "relaunch", "clk_logic", held),
        f"xdut ref_in pfd_en preset {bits} relaunch run run tile_clk clk_pre clk_logic slow fast q vctl "
        "vdda vddl vtile 0 clockgen",
        "ctile tile_clk 0 0.5p",
        start_lines(bias, DLL),
    ])


def undefined_pairs(waves, pairs, margin=DEFINED):
    """Names of the differential pairs whose two sides are within margin at the first point."""
    return [name for name, (plus, minus) in pairs.items()
            if abs(waves[plus][0] - waves[minus][0]) < margin]


def first_regular_edge(edges, period, tolerance=0.01):
    """The first edge that the next one follows by period, within tolerance."""
    for earlier, later in zip(edges, edges[1:]):
        if abs(later - earlier - period) <= tolerance * period:
            return earlier
    raise measure.MeasureError(f"no two edges {period * 1e9:g} ns apart")


def line_delays(tap_edges, step_limit=0.6e-9):
    """(launch time, P0 to P16 delay) for every wavefront that crosses the whole line."""
    delays = []
    for launch in tap_edges[0]:
        try:
            delays.append((launch, measure.chain_delay(tap_edges, launch, launch, step_limit)))
        except measure.MeasureError:
            continue
    if not delays:
        raise measure.MeasureError("no wavefront crossed the line")
    return delays


def main():
    args = bench_arguments().parse_args()
    context = bench_context(args)
    bias = settled_bias(context)

    divider = {stage: (f"v({DLL}.xdiv.{stage}p)", f"v({DLL}.xdiv.{stage}n)") for stage in DIVIDER}
    pairs = {f"p{k}": (f"v({DLL}.p{k}p)", f"v({DLL}.p{k}n)") for k in LINE_TAPS}
    vectors = list(dict.fromkeys(name for pair in list(pairs.values()) + list(divider.values()) for name in pair))
    vectors += ["v(clk_logic)", "v(vctl)", f"v({DLL}.vbn)", f"v({DLL}.vtail)", f"v({DLL}.vpl)"]
    context.run("start", start_deck(bias) + "\n"
                + decks.save_and_write("start", vectors, stop=f"{STOP * 1e9}n"))
    print(f"# operating point: {convergence((context.folder / 'start.log').read_text())}")

    waves = context.waves("start")
    time = waves["time"]
    undefined = undefined_pairs(waves, pairs)
    if undefined:
        raise measure.MeasureError("no state at the operating point: " + ", ".join(undefined))

    # The divider's latches start from their symmetric point and take a state within the first
    # nanosecond, so clk_logic can give an early runt edge before it settles to 8 ns.
    for stage, period in zip(DIVIDER, (2e-9, 4e-9, 8e-9)):
        edges = measure.crossings(time, measure.difference(*(waves[name] for name in divider[stage])), 0.0)
        print(f"# {stage} rising ns: " + " ".join(f"{edge * 1e9:.3f}" for edge in edges))
        first_regular_edge(edges, period)
    logic = measure.crossings(time, waves["v(clk_logic)"], context.vlogic / 2)
    print("# clk_logic rising ns: " + " ".join(f"{edge * 1e9:.3f}" for edge in logic))
    release = first_regular_edge(logic, LOGIC_PERIOD)
    taps = [measure.crossings(time, measure.difference(*(waves[name] for name in pairs[f"p{k}"])), 0.0)
            for k in LINE_TAPS]
    delays = line_delays(taps)
    print("# line delay ps by launch: " + " ".join(f"{when * 1e9:.1f}:{delay * 1e12:.1f}"
                                                   for when, delay in delays))
    for name in ("v(vctl)", f"v({DLL}.vbn)", f"v({DLL}.vtail)", f"v({DLL}.vpl)"):
        trace = waves[name]
        print(f"# {name}: {trace[0]:.4f} V at the operating point, {trace[-1]:.4f} V at the end")

    settled = [delay for when, delay in delays if when >= 6e-9]
    if len(settled) < 4:
        raise measure.MeasureError("too few wavefronts after 6 ns")
    print(f"release_edge_ns = {release * 1e9:.3f}")
    print(f"line_delay_ns = {settled[-1] * 1e9:.4f}")
    print(f"line_drift_ps = {(settled[-1] - settled[0]) * 1e12:.2f}")
    print(f"vbn_move_mv = {(waves[f'v({DLL}.vbn)'][-1] - waves[f'v({DLL}.vbn)'][0]) * 1e3:.2f}")


if __name__ == "__main__":
    run_bench("start", main)
