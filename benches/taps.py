#!/usr/bin/env python3
"""taps bench: the CML line alone, its tail set for a 1 ns delay, and the spread of its sixteen intervals."""
import math
import os
import re
import sys

import decks
import line
import measure
from spice import ROOT, bench_arguments, bench_context, run_bench

PERIOD = decks.REFERENCE_PERIOD
TAP = PERIOD / 16
TAPS = 17

# schedule (s)
SETTLE = 6e-9
CYCLES = 4
STOP = SETTLE + (CYCLES + 1.5) * PERIOD

# tail search
TARGET_DELAY = PERIOD
DELAY_TOLERANCE = 2e-12
SEARCH_RUNS = 5
# The extracted line's 1 ns currents in this bench, from its first runs; the schematic line with
# its wire estimates needed 187, 233 and 160 uA.
FIRST_TAIL = {"tt": 191.4e-6, "ss_hot": 237.0e-6, "ff_cold": 164.5e-6}
STEP_RANGE = (0.5, 2.0)

# checks
FOLLOW = 3 * TAP
PERIOD_TOLERANCE = 3e-12
BIAS_SPREAD = 2e-3

# drive
SOURCE_DELAY = 0.2e-9
SOURCE_RAMP = 40e-12
# Each side sees 1.6 kohm, a cell's own load at tt (300 mV of swing at 187 uA of tail), so the
# input dummy is driven as the line drives its cells.
SOURCE_RESISTANCE = 1.6e3

# vbn from a bench current into three bias units with the bias block's capacitor, as in the bias
# block's output. The unit currents are the bias block's own at each corner (bias.sp), which puts
# vbn within 5 mV of that block's, so the converters load the taps as in the IP without the bias
# block's 150 ns start on a reference clock.
BIAS_UNIT = {"ff_cold": 37e-6, "tt": 53e-6, "ss_hot": 73e-6}

TIMEOUT = 1800


def line_netlist(netlist, signoff):
    """The cells of a run, with the schematic line added when the netlist does not define cml_line.

    Under sign-off the netlist must hold the extracted line, so a missing one is an error rather
    than a silent run of the schematic."""
    if re.search(r"^\s*\.subckt\s+cml_line\b", netlist, re.I | re.M):
        return netlist
    if signoff:
        raise measure.MeasureError("the sign-off netlist defines no cml_line")
    return netlist + "\n" + (ROOT / "circuits/cml_line.spice").read_text() + "\n"


def source_points(stop, period=PERIOD, delay=SOURCE_DELAY, ramp=SOURCE_RAMP):
    """(time, level) points of a 0..1 square wave with linear ramps, starting low."""
    points = [(0.0, 0)]
    start = delay
    while start + period / 2 + ramp <= stop:
        fall = start + period / 2
        points += [(start, 0), (start + ramp, 1), (fall, 1), (fall + ramp, 0)]
        start += period
    return points


def source_lines(vdd, stop):
    # The swing replica holds the on side vdda/6 below vdda (its six rppd segments) and the off
    # side sits at vdda, so the source swings between those levels.
    high, low = vdd, vdd * 5 / 6
    lines = []
    for side, invert in (("inp", False), ("inn", True)):
        levels = " ".join(f"{time * 1e12:.3f}p {(high if (level == 1) != invert else low):.6g}"
                          for time, level in source_points(stop))
        lines += [f"v{side} {side}_source 0 pwl({levels})",
                  f"r{side} {side}_source {side} {SOURCE_RESISTANCE:g}"]
    return lines


def taps_deck(vdd, tail, unit):
    taps = " ".join(f"p{k}p p{k}n" for k in range(TAPS))
    lines = [decks.supplies()] + source_lines(vdd, STOP) + [
        f"itail vdda vtail {tail:.6g}",
        "xtaildiode vtail vtail 0 0 sg13_hv_nmos w=10u l=0.5u ng=2",
        f"ibias vdda vbn {3 * unit:.6g}",
        "xbiasdiode vbn vbn 0 0 sg13_hv_nmos w=5u l=1u m=3",
        "xbiascap vbn 0 cap_cmim w=18u l=18u",
        f"xline inp inn {taps} vtail vpl vdda 0 cml_line",
    ]
    lines += [f"xconv{k} p{k}p p{k}n p{k}c p{k}a vbn vdda vddl 0 cml2cmos" for k in range(TAPS)]
    lines += [f"xload{k} p{k}l p{k}c vddl 0 sg13g2_inv_2" for k in range(TAPS)]
    return "\n".join(lines)


def run_deck(context, name, text):
    (context.folder / f"{name}.sp").write_text(f"* {name}\n{text}\n.end\n")
    context.simulate(name, TIMEOUT)
    return context.waves(name)


def tap_edges(waves, edge):
    time = waves["time"]
    return [measure.crossings(time, measure.difference(waves[f"v(p{k}p)"], waves[f"v(p{k}n)"]), 0.0, edge)
            for k in range(TAPS)]


def follow_cycles(edges, start, cycles=CYCLES, period=PERIOD):
    """Edge times at P0 .. P16 of each wavefront launched at P0 in the cycles from start.

    Each tap must have its edge within FOLLOW of the tap before, so a missing edge is never
    replaced by the next wavefront's."""
    if len(edges) != TAPS:
        raise measure.MeasureError(f"expected {TAPS} taps, got {len(edges)}")
    stop = start + cycles * period
    launches = [edge for edge in edges[0] if start <= edge < stop]
    if len(launches) != cycles:
        raise measure.MeasureError(f"P0 has {len(launches)} edges between {start * 1e9:.1f} and "
                                   f"{stop * 1e9:.1f} ns, {cycles} expected")
    chains = []
    for cycle, launch in enumerate(launches, start=1):
        chain = [launch]
        for k in range(1, TAPS):
            following = [edge for edge in edges[k] if chain[-1] < edge <= chain[-1] + FOLLOW]
            if not following:
                raise measure.MeasureError(f"no P{k} edge within {FOLLOW * 1e12:.1f} ps of P{k - 1} in cycle "
                                           f"{cycle}, launched at {launch * 1e9:.3f} ns")
            chain.append(following[0])
        chains.append(chain)
    return chains


def check_periods(edges, chains, period=PERIOD, tolerance=PERIOD_TOLERANCE):
    """Worst |period - reference| at any tap over the cycles followed.

    Every tap must have exactly one edge a cycle between its first and last followed edges, so
    an extra or lost edge fails as well as a wrong period."""
    if len(chains) < 2:
        raise measure.MeasureError("a period needs two cycles or more")
    worst = 0.0
    for k, tap in enumerate(edges):
        first, last = chains[0][k], chains[-1][k]
        own = [edge for edge in tap if first <= edge <= last]
        if len(own) != len(chains):
            raise measure.MeasureError(f"P{k} has {len(own)} edges from {first * 1e9:.3f} to {last * 1e9:.3f} ns, "
                                       f"{len(chains)} expected")
        for earlier, later in zip(own, own[1:]):
            error = abs(later - earlier - period)
            if error > tolerance:
                raise measure.MeasureError(f"P{k} has a period of {(later - earlier) * 1e12:.1f} ps ending at "
                                           f"{later * 1e9:.3f} ns, against {period * 1e12:.1f} ps")
            worst = max(worst, error)
    return worst


def interval_errors(chains, tap=TAP):
    """Worst |interval - tap| over every interval P0->P1 .. P15->P16 of every cycle, with the sixteen
    mean intervals and the mean delay P0 to P16."""
    if not chains:
        raise measure.MeasureError("no cycle to measure")
    intervals = [[chain[k + 1] - chain[k] for chain in chains] for k in range(TAPS - 1)]
    worst = max(abs(value - tap) for values in intervals for value in values)
    means = [measure.mean(values) for values in intervals]
    delay = measure.mean([chain[-1] - chain[0] for chain in chains])
    return worst, means, delay


def check_settled(name, time, trace, start, stop, limit=BIAS_SPREAD):
    """Fail unless the period means of trace over the window lie within limit (V) of each other."""
    means = line.window_means(time, trace, start, stop)
    spread = max(means) - min(means)
    if spread > limit:
        raise measure.MeasureError(f"{name} not settled between {start * 1e9:.1f} and {stop * 1e9:.1f} ns: "
                                   f"its period means spread over {spread * 1e3:.2f} mV")
    return spread


def next_tail(history, target=TARGET_DELAY):
    """Next tail current from the (current, delay) pairs so far, taking the delay as a power of the current.

    The first step assumes delay proportional to 1/I, as in a constant-swing cell."""
    current, delay = history[-1]
    if len(history) == 1:
        slope = -1.0
    else:
        earlier, earlier_delay = history[-2]
        if earlier == current or delay <= 0 or earlier_delay <= 0:
            raise measure.MeasureError("the tail search repeated a current or measured no delay")
        slope = math.log(delay / earlier_delay) / math.log(current / earlier)
        if not slope < 0:
            raise measure.MeasureError(f"the line delay does not fall with the tail current: "
                                       f"{earlier_delay * 1e9:.4f} ns at {earlier * 1e6:.2f} uA, "
                                       f"{delay * 1e9:.4f} ns at {current * 1e6:.2f} uA")
    ratio = (target / delay) ** (1 / slope)
    return current * min(max(ratio, STEP_RANGE[0]), STEP_RANGE[1])


def search_tail(delay_at, first, runs=SEARCH_RUNS, target=TARGET_DELAY, tolerance=DELAY_TOLERANCE):
    """Tail current whose line delay lies within tolerance of target, by at most runs calls of
    delay_at(current, number), which returns the delay and the run's results.

    Returns the current, its delay, the number of runs and the last run's results."""
    history = []
    current = first
    for number in range(1, runs + 1):
        delay, results = delay_at(current, number)
        history.append((current, delay))
        if abs(delay - target) <= tolerance:
            return current, delay, number, results
        if number < runs:
            current = next_tail(history, target)
    tried = ", ".join(f"{delay * 1e9:.4f} ns at {current * 1e6:.2f} uA" for current, delay in history)
    raise measure.MeasureError(f"the tail search found no delay within {tolerance * 1e12:g} ps of "
                               f"{target * 1e9:g} ns in {runs} runs: {tried}")


def bias_unit(corner):
    if corner not in BIAS_UNIT:
        raise measure.MeasureError(f"no bias unit current for corner {corner}")
    return BIAS_UNIT[corner]


def main():
    # Sign-off runs the bench bare; a design option there would change what the row measures.
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if signoff and len(sys.argv) > 1:
        raise measure.MeasureError("options are for design runs only: " + " ".join(sys.argv[1:]))
    args = bench_arguments().parse_args()
    if args.behavioural or args.vtile is not None:
        raise measure.MeasureError("the taps bench takes no behavioural blocks and no tile supply")
    context = bench_context(args)
    cells = line_netlist(context.netlist, signoff)
    unit = bias_unit(context.corner)
    vectors = ([f"v(p{k}{side})" for k in range(TAPS) for side in "pn"]
               + ["v(vbn)", "v(vtail)", "v(vpl)"])

    def delay_at(current, number):
        name = f"taps{number}"
        deck = "\n".join([context.header, cells, taps_deck(context.vdd, current, unit),
                          decks.save_and_write(name, vectors, step="5p", stop=f"{STOP * 1e9:.1f}n", maxstep="5p")])
        waves = run_deck(context, name, deck)
        edges = {edge: tap_edges(waves, edge) for edge in ("rise", "fall")}
        chains = {edge: follow_cycles(edges[edge], SETTLE) for edge in edges}
        delay = measure.mean([chain[-1] - chain[0] for edge in chains for chain in chains[edge]])
        print(f"# {name}: tail {current * 1e6:.2f} uA, delay {delay * 1e9:.4f} ns", flush=True)
        return delay, (waves, edges, chains)

    first = FIRST_TAIL.get(context.corner, FIRST_TAIL["tt"])
    tail, delay, runs, (waves, edges, chains) = search_tail(delay_at, first)

    # state behind the figure
    time = waves["time"]
    window = (SETTLE, SETTLE + (CYCLES + 1) * PERIOD)
    spreads = [check_settled(node, time, waves[f"v({node})"], *window) for node in ("vbn", "vtail", "vpl")]
    period_error = max(check_periods(edges[edge], chains[edge]) for edge in edges)
    levels = [value for moment, value in zip(time, waves["v(p8p)"]) if window[0] <= moment <= window[1]]

    # intervals
    worst = 0.0
    means = {}
    for edge in edges:
        error, means[edge], _ = interval_errors(chains[edge])
        worst = max(worst, error)

    print(f"# tail current {tail * 1e6:.2f} uA after {runs} of at most {SEARCH_RUNS} runs, "
          f"delay P0 to P16 {delay * 1e9:.4f} ns")
    print(f"# vbn, vtail and vpl period means within {spreads[0] * 1e3:.2f}, {spreads[1] * 1e3:.2f} and "
          f"{spreads[2] * 1e3:.2f} mV from {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns, "
          f"tap periods within {period_error * 1e12:.2f} ps of {PERIOD * 1e9:g} ns")
    print(f"# P8 swings from {min(levels):.3f} to {max(levels):.3f} V, the source from {context.vdd * 5 / 6:.3f} "
          f"to {context.vdd:.3f} V, vpl at {measure.time_mean(time, waves['v(vpl)'], *window):.3f} V")
    for edge in edges:
        print(f"# mean intervals P0->P1 .. P15->P16, {edge} (ps): "
              + " ".join(f"{value * 1e12:.2f}" for value in means[edge]))
    print(f"interval_err_ps = {worst * 1e12:.3f}")


if __name__ == "__main__":
    run_bench("taps", main)
