#!/usr/bin/env python3
"""Layout of the CML line: D0, c1 to c16 and D17 in one row, the swing replica at the right end."""
import argparse
import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import METAL1, METAL2, METAL3, METAL5, TOPMETAL1, GATPOLY, NWELL, rect, via, wire  # noqa: E402
import cml_swing  # noqa: E402

CELLS = 18
PITCH = 14.0
HEIGHT = kit.ROW_HEIGHT
VSS_RAIL, VDDA_RAIL, VTAIL_BUS, VPL_BUS = kit.VSS_RAIL, kit.VDDA_RAIL, kit.VTAIL_BUS, kit.VPL_BUS

# one cell, x from its left edge
NPN_X = 3.8
Q2_Y = 11.6
Q1_Y = 18.3
TAIL_ORIGIN = (NPN_X - 1.03, 2.4)
LOAD_Y = 23.3
LOAD_N_X = NPN_X - 3.3
LOAD_P_X = NPN_X + 1.0
SHUNT_P_X = NPN_X + 6.0
SHUNT_N_X = NPN_X + 8.0
SHUNT_Y = 7.0
TRIM_ORIGIN_X = NPN_X - 2.6
SPINE_N = NPN_X + 2.0
SPINE_P = NPN_X + 3.49    # on the outp load's outer drain, 1.5 um clear of spine_n
SPINE_BOTTOM = -0.8
TRACK = 0.3

# npn13G2 turned by 270 degrees: base strip on the left, collector strip on the right
BASE_X = NPN_X - 1.13
BASE_EDGE = NPN_X - 1.01
COLLECTOR_LEFT = NPN_X + 1.02


def request_cell_devices(devices):
    devices.request("line_tail", "nmosHV", w="10u", l="0.5u", ng=2)
    devices.request("line_load", "pmosHV", w="20u", l="0.4u", ng=4)
    devices.request("line_shunt", "rppd", w="1u", l="22u")
    devices.request("line_trim", "cmim", w="3.15u", l="3.2u")
    devices.request("line_ptap", "ptap1", w=f"{PITCH - 2.0:.1f}u", l="1u")
    devices.request("line_ntap", "ntap1", w="7u", l="1u")


def place(cell, device, x, y, rotation=0.0):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation))


def draw_cell(devices, name, last=False):
    """One CML cell; outputs leave by Metal2 spines to the bottom edge, toward the converter row."""
    cell = gdstk.Cell(name)

    # devices
    # Every cell is drawn alike and in the same orientation, so each tap sees the same wiring.
    place(cell, devices["npn13G2"], NPN_X, Q2_Y, -math.pi / 2)
    place(cell, devices["npn13G2"], NPN_X, Q1_Y, -math.pi / 2)
    place(cell, devices["line_tail"], *TAIL_ORIGIN)
    place(cell, devices["line_load"], LOAD_N_X, LOAD_Y)
    place(cell, devices["line_load"], LOAD_P_X, LOAD_Y)
    place(cell, devices["line_shunt"], SHUNT_P_X, SHUNT_Y)
    place(cell, devices["line_shunt"], SHUNT_N_X, SHUNT_Y)
    place(cell, devices["line_trim"], TRIM_ORIGIN_X, Q1_Y - 1.6)
    place(cell, devices["line_trim"], TRIM_ORIGIN_X, Q2_Y - 1.6)
    place(cell, devices["line_ptap"], 1.0, 0.1)
    place(cell, devices["line_ntap"], 1.0, 29.2)
    rect(cell, NWELL, LOAD_N_X - 0.62, 22.3, LOAD_P_X + 4.04, HEIGHT)

    # tail: sources down to vss, gate bar below the active area to vtail, drain up to the emitters
    tail_x, tail_y = TAIL_ORIGIN
    for finger in (0.07, 1.83):
        rect(cell, METAL1, tail_x + finger, VSS_RAIL[1] - 0.2, tail_x + finger + 0.16, tail_y)
    rect(cell, GATPOLY, tail_x + 0.34, 1.92, tail_x + 2.53, 2.22)
    kit.poly_contact(cell, NPN_X + 1.35, 2.07)
    via(cell, NPN_X + 1.35, 1.75, METAL1, METAL3)
    rect(cell, METAL1, NPN_X + 1.22, 1.7, NPN_X + 1.48, 2.1)
    via(cell, NPN_X, 7.0, METAL1, METAL2)
    wire(cell, METAL2, [(NPN_X, 7.0), (NPN_X, Q1_Y)], TRACK)

    # loads: sources up to vdda, one gate bar for both to vpl
    for origin in (LOAD_N_X, LOAD_P_X):
        for finger in (0.07, 1.63, 3.19):
            rect(cell, METAL1, origin + finger, LOAD_Y + 5.0, origin + finger + 0.16, VDDA_RAIL[0] + 0.2)
    rect(cell, GATPOLY, LOAD_N_X + 0.34, LOAD_Y - 0.48, LOAD_P_X + 3.08, LOAD_Y - 0.18)
    gate_x = NPN_X + 0.56
    kit.poly_contact(cell, gate_x, 22.62)
    rect(cell, GATPOLY, gate_x - 0.15, 22.7, gate_x + 0.15, LOAD_Y - 0.4)
    via(cell, gate_x, 22.15, METAL1, METAL3)
    rect(cell, METAL1, gate_x - 0.13, 22.15, gate_x + 0.13, 22.62)

    # load drains onto Metal3 bars, then down the spines
    for finger in (0.93, 2.49):
        via(cell, LOAD_N_X + finger, LOAD_Y + 0.4, METAL1, METAL3)
        via(cell, LOAD_P_X + finger, LOAD_Y + 1.2, METAL1, METAL3)
    wire(cell, METAL3, [(LOAD_N_X + 0.93, LOAD_Y + 0.4), (SPINE_N, LOAD_Y + 0.4)], TRACK)
    wire(cell, METAL3, [(LOAD_P_X + 0.93, LOAD_Y + 1.2), (LOAD_P_X + 2.49, LOAD_Y + 1.2)], TRACK)
    via(cell, SPINE_N, LOAD_Y + 0.4, METAL2, METAL3)
    via(cell, SPINE_P, LOAD_Y + 1.2, METAL2, METAL3)
    wire(cell, METAL2, [(SPINE_N, LOAD_Y + 0.4), (SPINE_N, SPINE_BOTTOM + TRACK / 2)], TRACK)
    wire(cell, METAL2, [(SPINE_P, LOAD_Y + 1.2), (SPINE_P, SPINE_BOTTOM + TRACK / 2)], TRACK)

    # collectors onto the spines
    # The stubs start on the strips, clear of the emitter's Metal1.
    for spine, y in ((SPINE_N, Q1_Y + 0.5), (SPINE_P, Q2_Y + 0.5)):
        rect(cell, METAL1, COLLECTOR_LEFT, y - TRACK / 2, spine, y + TRACK / 2)
        via(cell, spine, y, METAL1, METAL2)

    # shunts: top ends in the vdda rail, bottom ends across to the spines
    via(cell, SHUNT_P_X + 0.5, 6.72, METAL1, METAL2)
    wire(cell, METAL2, [(SPINE_P, 6.72), (SHUNT_P_X + 0.5, 6.72)], TRACK)
    via(cell, SHUNT_N_X + 0.5, 6.72, METAL1, METAL3)
    via(cell, SPINE_N, 6.72, METAL2, METAL3)
    wire(cell, METAL3, [(SPINE_N, 6.72), (SHUNT_N_X + 0.5, 6.72)], TRACK)

    # trim capacitors: bottom plates on one Metal5 sheet to vdda, top plates strapped to the spines
    rect(cell, METAL5, TRIM_ORIGIN_X - 0.6, Q2_Y + 2.2, TRIM_ORIGIN_X + 3.75, Q1_Y - 2.2)
    rect(cell, METAL5, TRIM_ORIGIN_X - 0.6, Q1_Y + 2.2, TRIM_ORIGIN_X + 0.4, VDDA_RAIL[1] - 0.3)
    via(cell, TRIM_ORIGIN_X - 0.1, VDDA_RAIL[1] - 0.6, METAL1, METAL5)
    for spine, y in ((SPINE_N, Q1_Y), (SPINE_P, Q2_Y)):
        via(cell, spine, y, METAL2, TOPMETAL1)
        rect(cell, TOPMETAL1, TRIM_ORIGIN_X + 2.8, y - kit.TOPMETAL_WIDTH / 2, spine, y + kit.TOPMETAL_WIDTH / 2)

    # outputs to the next cell's bases: P to Q1, N to Q2
    if not last:
        next_base = PITCH + BASE_EDGE
        for spine, y in ((SPINE_P, Q1_Y - 0.5), (SPINE_N, Q2_Y - 0.5)):
            via(cell, spine, y, METAL1, METAL2)
            rect(cell, METAL1, spine, y - TRACK / 2, next_base, y + TRACK / 2)
    return cell


def draw_line(folder):
    library = gdstk.Library("cml_line", unit=1e-6, precision=1e-9)
    devices = kit.Devices(library, folder)
    request_cell_devices(devices)
    cml_swing.request_swing_devices(devices)
    devices.build()

    middle = draw_cell(devices, "line_cell")
    last = draw_cell(devices, "line_cell_last", last=True)
    swing = cml_swing.draw_swing(library, devices)
    library.add(middle, last)

    top = gdstk.Cell("cml_line")
    library.add(top)
    for index in range(CELLS):
        place(top, last if index == CELLS - 1 else middle, index * PITCH, 0.0)
    swing_x = CELLS * PITCH
    place(top, swing, swing_x, 0.0)
    width = swing_x + cml_swing.WIDTH

    # rails and buses run the whole row
    kit.pin(top, METAL1, 0.0, VSS_RAIL[0], width, VSS_RAIL[1], "vss")
    kit.pin(top, METAL1, 0.0, VDDA_RAIL[0], width, VDDA_RAIL[1], "vdda")
    kit.pin(top, METAL3, 0.0, VTAIL_BUS[0], width, VTAIL_BUS[1], "vtail")
    kit.pin(top, METAL3, 0.0, VPL_BUS[0], width, VPL_BUS[1], "vpl")

    # input on D0's bases
    kit.pin(top, METAL1, BASE_X - 0.12, Q1_Y - 0.6, BASE_X + 0.12, Q1_Y + 0.6, "inp")
    kit.pin(top, METAL1, BASE_X - 0.12, Q2_Y - 0.6, BASE_X + 0.12, Q2_Y + 0.6, "inn")

    # phases at the spines' ends on the bottom edge, where the converter row sits
    for tap in range(17):
        left = tap * PITCH
        for side, spine in (("p", SPINE_P), ("n", SPINE_N)):
            kit.pin(top, METAL2, left + spine - TRACK / 2, SPINE_BOTTOM, left + spine + TRACK / 2,
                    SPINE_BOTTOM + 0.5, f"p{tap}{side}")
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/cml_line.gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    library = draw_line(out.parent)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
