#!/usr/bin/env python3
"""Cold start, calibration and a long rippling run on the sampled model, and the lock-transient plot."""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402
from model import search as model_search  # noqa: E402
from model.dll import Dll  # noqa: E402
from model.period import period  # noqa: E402
from model.pulse import Output  # noqa: E402

LOCK_WINDOW = 15e-12
TARGET = 4e-9
TILE_SUPPLIES = (0.9, 1.2, 1.26)
COLD_CYCLES = 300
# long run: 20 us with a 50 mV, 7 MHz tile ripple, the supply held in 10 ns steps
LONG_RUN = 20e-6
RIPPLE = (0.05, 7e6)
STEP = 10e-9


def load(path):
    if not path:
        return model_params.typical()
    fields = json.loads(pathlib.Path(path).read_text())
    fields = {key: tuple(value) if isinstance(value, list) else value for key, value in fields.items()}
    return dataclasses.replace(model_params.typical(), **fields)


def cold_start(params):
    """Cycles from the preset's release to the first of a run that stays within the lock window."""
    dll = Dll(params)
    errors = [dll.preset()] + [dll.cycle(True) for _ in range(COLD_CYCLES)]
    outside = [index for index, error in enumerate(errors) if abs(error) > LOCK_WINDOW]
    if not outside or outside[-1] == len(errors) - 1:
        raise RuntimeError(f"the model does not lock within {COLD_CYCLES} cycles from the preset")
    return outside[-1] + 1, errors


def calibrate(params, v_tile):
    target = model_search.count_for_period(TARGET)
    code, count, ok = model_search.search(
        lambda code: model_search.count_for_period(period(params, code, v_tile)), target)
    return code, count, ok, period(params, code, v_tile)


def long_run(params, code):
    """Output periods over LONG_RUN with the tile supply rippling; each half period is a whole number of taps."""
    output = Output(params, code, 1.2)
    output.start(0.0)
    output.relaunch(0.0)
    time = 0.0
    while time < LONG_RUN:
        v_tile = 1.2 + RIPPLE[0] * math.sin(2 * math.pi * RIPPLE[1] * time)
        output.synth.v_tile = v_tile
        time += STEP
        output.advance(time)
    # the relaunched edge is off the grid by design
    edges = output.rising_edges()[1:]
    periods = [b - a for a, b in zip(edges, edges[1:])]
    return periods


# samples of the lock transient plotted, and samples shown ahead of the phase step
TRANSIENT_SAMPLES = 60
BEFORE_STEP = 3


def plot(loop_folder, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = pathlib.Path(loop_folder, "model_error.csv").read_text().splitlines()[1:]
    if len(rows) < TRANSIENT_SAMPLES:
        raise RuntimeError(f"{loop_folder}/model_error.csv holds {len(rows)} samples")
    time, transistors, model = zip(*([float(value) for value in row.split(",")] for row in rows))
    # the phase step is the largest fall of the transistors' error from one cycle to the next
    step = min(range(1, len(time)), key=lambda index: transistors[index] - transistors[index - 1])
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3), dpi=100)
    for axis, chosen, title in ((left, range(TRANSIENT_SAMPLES), "lock transient"),
                                (right, range(step - BEFORE_STEP, len(time)), "100 ps reference step")):
        axis.plot([time[i] for i in chosen], [transistors[i] for i in chosen], "o-", ms=3, label="transistors")
        axis.plot([time[i] for i in chosen], [model[i] for i in chosen], "s--", ms=3, label="model")
        axis.set_title(title)
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    left.set_ylabel("P16 - P0 (ps)")
    left.legend()
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "tools/model_runs.py", "Source": str(loop_folder)})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="model_params.json from a model bench run (default: typical)")
    parser.add_argument("--loop", help="loop bench folder holding model_error.csv, for the plot")
    parser.add_argument("--png", default="doc/plots/lock_transient.png")
    args = parser.parse_args()
    params = load(args.params)

    # cold start
    cycles, errors = cold_start(params)
    print(f"cold start: preset error {errors[0] * 1e12:.1f} ps, within {LOCK_WINDOW * 1e12:.0f} ps after "
          f"{cycles} cycles, {errors[-1] * 1e12:.2f} ps after {COLD_CYCLES}")

    # calibration
    codes = {}
    for v_tile in TILE_SUPPLIES:
        code, count, ok, value = calibrate(params, v_tile)
        codes[v_tile] = code
        print(f"calibration at {v_tile} V: code {code}, count {count}, {'done' if ok else 'failed'}, "
              f"period {value * 1e9:.4f} ns")

    # long run
    periods = long_run(params, codes[1.2])
    off_grid = [p for p in periods if abs(p / params.tap - round(p / params.tap)) > 1e-6]
    print(f"long run: {len(periods)} periods over {LONG_RUN * 1e6:.0f} us, {min(periods) * 1e9:.4f} to "
          f"{max(periods) * 1e9:.4f} ns, {len(off_grid)} off the tap grid")
    if off_grid or max(periods) > 2 * min(periods):
        raise SystemExit("long run: an output period is off the grid or an edge was lost")

    if args.loop:
        plot(args.loop, args.png)
        print(f"lock transient plotted from {args.loop} to {args.png}")


if __name__ == "__main__":
    main()
