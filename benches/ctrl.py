#!/usr/bin/env python3
"""ctrl bench: the controller on transistors, fed by phase sources, at codes 0 and top."""
import argparse
import sys

import decks
import measure
from spice import Context, SimulationError

LOGIC_PERIOD = 8e-9
RUN_AT = 4e-9


def controller_deck(code, stop, vtile="{vtile}", offset=0.0, duty=0.5):
    ph = " ".join(decks.PHASES)
    bits = " ".join(f"code{bit}" for bit in range(decks.CODE_BITS))
    logic_clock = decks.clock_pwl(LOGIC_PERIOD, stop, delay=1e-9)
    run = decks.level_points([(0, 0), (RUN_AT - 2e-9, 1)])
    relaunch = decks.level_points([(0, 0), (RUN_AT - 2e-9 + LOGIC_PERIOD, 1), (RUN_AT - 2e-9 + 2 * LOGIC_PERIOD, 0)])
    return "\n".join([
        decks.supplies(vtile),
        decks.phase_sources(stop, offset=offset, duty=duty),
        decks.code_sources(code),
        decks.driven_clock("clk_logic", "clk_logic", logic_clock),
        decks.flopped_control("run", "run", "clk_logic", run),
        decks.flopped_control("relaunch", "relaunch", "clk_logic", relaunch),
        f"xctrl {ph} {bits} relaunch run q tile_clk clk_pre vtile vddl 0 controller",
        "ctile tile_clk 0 0.5p",
    ])


def run_controller(context, code, stop, name, vtile="{vtile}", offset=0.0, duty=0.5):
    """Rising edges of q (s) at one code; the run starts from a flopped run and relaunch."""
    body = controller_deck(code, stop, vtile, offset, duty)
    body += "\n" + decks.save_and_write(name, ["v(q)", "v(relaunch)", "v(run)"], stop=f"{stop * 1e9:.3f}n")
    context.run(name, body)
    waves = context.waves(name)
    return measure.crossings(waves["time"], waves["v(q)"], context.vlogic / 2, "rise")


def settled_periods(edges, after):
    """Periods whose first edge comes after the relaunch and one more period."""
    late = [edge for edge in edges if edge > after]
    if len(late) < 4:
        raise measure.MeasureError(f"only {len(late)} output edges after {after * 1e9:.1f} ns")
    return measure.periods(late[1:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    context = Context(args.corner)

    start = RUN_AT - 2e-9 + LOGIC_PERIOD
    results = {}
    bad = 0
    for label, code, stop in (("min", 0, 40e-9), ("max", decks.TOP_CODE, 60e-9)):
        edges = run_controller(context, code, stop, f"ctrl_{label}")
        values = settled_periods(edges, start + LOGIC_PERIOD)
        results[label] = measure.mean(values)
        bad += measure.glitches(edges[[i for i, e in enumerate(edges) if e > start][0]:], results[label])
        print(f"# code {code}: {len(values)} periods, mean {results[label] * 1e9:.4f} ns, "
              f"min {min(values) * 1e9:.4f}, max {max(values) * 1e9:.4f}")

    print(f"period_min_ns = {results['min'] * 1e9:.4f}")
    print(f"period_max_ns = {results['max'] * 1e9:.4f}")
    print(f"glitches = {bad}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"ctrl: {error}", file=sys.stderr)
        sys.exit(1)
