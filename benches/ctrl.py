#!/usr/bin/env python3
"""ctrl bench: the controller on transistors, fed by phase sources, at codes 0 and top."""

import decks
import measure
from spice import bench_arguments, bench_context, run_bench

LOGIC_PERIOD = 8e-9
FIRST_EDGE = 1e-9


def relaunch_time(logic_period):
    """run rises on the first edge of the flops' clock and relaunch on the second."""
    return FIRST_EDGE + logic_period


def controller_deck(code, stop, vtile="{vtile}", offset=0.0, duty=0.5, logic_period=LOGIC_PERIOD):
    ph = " ".join(decks.PHASES)
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    logic_clock = decks.clock_pwl(logic_period, stop, delay=FIRST_EDGE)
    run = decks.level_points([(0, 1)])
    launch = FIRST_EDGE + 0.5e-9
    relaunch = decks.level_points([(0, 0), (launch, 1), (launch + logic_period, 0)])
    return "\n".join([
        decks.supplies(vtile),
        decks.phase_sources(stop, offset=offset, duty=duty),
        decks.code_sources(code),
        decks.driven_clock("clk_logic", "clk_logic", logic_clock),
        decks.flopped_control("run", "run", "clk_logic", run),
        decks.flopped_control("relaunch", "relaunch", "clk_logic", relaunch),
        f"xctrl {ph} {bits} relaunch run run q tile_clk clk_pre vtile vddl 0 controller",
        "ctile tile_clk 0 0.5p",
    ])


def run_controller(context, code, stop, name, vtile="{vtile}", offset=0.0, duty=0.5, logic_period=LOGIC_PERIOD):
    """Rising edges of q (s) at one code; the run starts from a flopped run and relaunch."""
    body = controller_deck(code, stop, vtile, offset, duty, logic_period)
    body += "\n" + decks.save_and_write(name, ["v(q)", "v(relaunch)", "v(run)"], stop=f"{stop * 1e9:.3f}n")
    context.run(name, body)
    waves = context.waves(name)
    return measure.crossings(waves["time"], waves["v(q)"], context.vlogic / 2, "rise")


def settled_periods(edges, after):
    """Periods after the first one that follows the relaunch."""
    late = [edge for edge in edges if edge > after]
    if len(late) < 3:
        raise measure.MeasureError(f"only {len(late)} output edges after {after * 1e9:.1f} ns")
    return measure.periods(late[1:])


def main():
    parser = bench_arguments()
    args = parser.parse_args()
    context = bench_context(args)

    start = relaunch_time(LOGIC_PERIOD)
    results = {}
    bad = 0
    for label, code, stop in (("min", 0, 25e-9), ("max", decks.TOP_CODE, 45e-9)):
        edges = run_controller(context, code, stop, f"ctrl_{label}")
        values = settled_periods(edges, start)
        results[label] = measure.mean(values)
        # the relaunched edge is off the grid by design, so counting starts at the next one
        bad += measure.glitches([edge for edge in edges if edge > start][1:], results[label])
        print(f"# code {code}: {len(values)} periods, mean {results[label] * 1e9:.4f} ns, "
              f"min {min(values) * 1e9:.4f}, max {max(values) * 1e9:.4f}")

    print(f"period_min_ns = {results['min'] * 1e9:.4f}")
    print(f"period_max_ns = {results['max'] * 1e9:.4f}")
    print(f"glitches = {bad}")


if __name__ == "__main__":
    run_bench("ctrl", main)
