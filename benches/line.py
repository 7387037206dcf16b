#!/usr/bin/env python3
"""line bench: the CML line under its own bias, V-to-I, pump and filter, pump held up, held down and preset."""

import decks
import measure
from spice import bench_arguments, bench_context, run_bench, initial_conditions, settled_bias

# schedule (s): preset, then the pump held up, then held down
# The run starts without an operating point (see loop.py), so the preset also covers the bias restart.
PRESET_END = 48e-9
UP_END = 72e-9
STOP = 100e-9
WINDOW = 4e-9
TAPS = [0, 4, 8, 12, 16]


def line_deck(bias):
    taps = " ".join(f"p{k}p p{k}n" for k in range(17))
    reference = decks.clock_pwl(decks.REFERENCE_PERIOD, STOP, delay=0.2e-9)
    up = decks.level_points([(0, 0), (PRESET_END, 1), (UP_END, 0)])
    down = decks.level_points([(0, 0), (UP_END, 1)])
    lines = [
        decks.supplies(),
        decks.driven_clock("ref", "ref_in", reference),
        decks.pwl_source("vpreset", "preset", decks.level_points([(0, 1), (PRESET_END, 0)])),
        decks.pwl_source("vup", "up", up),
        decks.pwl_source("vdn", "dn", down),
        "xupb upb up vbench 0 sg13g2_inv_1",
        "xdnb dnb dn vbench 0 sg13g2_inv_1",
        "xbias ref_in vbn vpre vdda vddl 0 bias",
        "xin ref_in xp xn vbn vdda vddl 0 cmos2cml",
        f"xline xp xn {taps} vtail vpl vdda 0 cml_line",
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
    parser = bench_arguments()
    args = parser.parse_args()
    context = bench_context(args)

    vectors = [f"v(p{k}{side})" for k in TAPS for side in "pn"] + [f"v(p{k}c)" for k in range(17)] + ["v(vctl)"]
    context.run("line", line_deck(settled_bias(context)) + "\n" + decks.save_and_write("line", vectors, stop=f"{STOP * 1e9}n", uic=True))
    waves = context.waves("line")
    time = waves["time"]
    taps = [measure.crossings(time, measure.difference(waves[f"v(p{k}p)"], waves[f"v(p{k}n)"]), 0.0) for k in TAPS]

    figures = {}
    for name, end in (("delay_preset_ns", PRESET_END), ("delay_min_ns", UP_END), ("delay_max_ns", STOP)):
        figures[name] = measure.chain_delay(taps, end - WINDOW, end - 1e-9, 0.6e-9)
        vctl = waves["v(vctl)"][min(range(len(time)), key=lambda index: abs(time[index] - end + 1e-9))]
        print(f"# {name}: vctl {vctl:.3f} V")

    converters = []
    for k in TAPS:
        cml = [edge for edge in taps[TAPS.index(k)] if PRESET_END - WINDOW <= edge <= PRESET_END - 1e-9]
        cmos = measure.crossings(time, waves[f"v(p{k}c)"], context.vlogic / 2)
        pairs = [pair for pair in measure.pair_after(cml, cmos, 0.3e-9) if pair[1] is not None]
        delays = [late - early for early, late in pairs]
        converters.append(f"{measure.mean(delays) * 1e12:.1f}" if delays else "none")
    print("# converter delay ps at the preset (P0 P4 P8 P12 P16): " + " ".join(converters))

    for name in ("delay_min_ns", "delay_max_ns", "delay_preset_ns"):
        print(f"{name} = {figures[name] * 1e9:.4f}")


if __name__ == "__main__":
    run_bench("line", main)
