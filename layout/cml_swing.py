"""Swing replica of the CML line, drawn at the right end of the line's row."""
import math
import pathlib

import gdstk

import kit

WIDTH = 44.0
HEIGHT = kit.ROW_HEIGHT
VSS_RAIL, VDDA_RAIL, VTAIL_BUS, VPL_BUS = kit.VSS_RAIL, kit.VDDA_RAIL, kit.VTAIL_BUS, kit.VPL_BUS

NMOS_BOTTOM = 3.0
PMOS_TOP = 28.0
STRAP_INSET = 0.25
BAR_HEIGHT = 0.37
GATE_EXTENSION = 0.18
STRIP = 0.16

STRING_LEFT = 12.0
STRING_BOTTOM = 14.6
STRING_PITCH = 1.4
STRING_LENGTH = 30.0
REFERENCE_ROW = 4    # ref is the join above rbot1's row, vdda/6 below vdda


def request_swing_devices(devices):
    devices.request("swing_tail", "nmosHV", w="10u", l="0.5u", ng="2")
    devices.request("swing_load", "pmosHV", w="20u", l="0.4u", ng="4")
    devices.request("swing_shunt", "rppd", w="1u", l="22u", b="0", ps="0.18u")
    devices.request("swing_string", "rppd", w="0.5u", l="30u", b="0", ps="0.18u")
    devices.request("swing_input", "nmosHV", w="20u", l="0.5u", ng="2")
    devices.request("swing_amp_tail", "nmosHV", w="2.5u", l="0.5u", ng="1")
    devices.request("swing_diode", "pmosHV", w="10u", l="0.4u", ng="2")
    devices.request("swing_mirror", "pmosHV", w="25u", l="0.4u", ng="5")
    devices.request("swing_sink", "nmosHV", w="25u", l="0.5u", ng="5")
    devices.request("swing_cap", "cmim", w="20u", l="20u")
    devices.request("swing_ptap", "ptap1", w="0.78u", l="0.78u")
    devices.request("swing_ntap", "ntap1", w="1u", l="1u")


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return sorted(found)


class Mos:
    """A MOS PCell placed upright, with its gates and source/drain strips in the parent's frame."""

    def __init__(self, parent, device, x, y):
        self.parent = parent
        parent.add(gdstk.Reference(device, (x, y)))
        active = max(boxes(device, kit.ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.left, self.bottom = kit.snap(x + active[0]), kit.snap(y + active[1])
        self.right, self.top = kit.snap(x + active[2]), kit.snap(y + active[3])
        self.gates = [(kit.snap(x + b[0]), kit.snap(x + b[2])) for b in boxes(device, kit.GATPOLY)]
        self.strips = [kit.snap(x + (b[0] + b[2]) / 2) for b in boxes(device, kit.METAL1)]

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def gate_bar(self, side, contact_x, others=()):
        """Poly bar joining every gate above or below the active, with one contact at contact_x."""
        gates = list(self.gates)
        for other in others:
            gates += other.gates
        if side == "below":
            top = self.bottom - GATE_EXTENSION
            bottom = top - BAR_HEIGHT
        else:
            bottom = self.top + GATE_EXTENSION
            top = bottom + BAR_HEIGHT
        left = min(contact_x - 0.15, min(g[0] for g in gates))
        right = max(contact_x + 0.15, max(g[1] for g in gates))
        kit.rect(self.parent, kit.GATPOLY, left, bottom, right, top)
        y = (bottom + top) / 2
        kit.poly_contact(self.parent, contact_x, y)
        return y

    def strap(self, strips, y):
        """Metal2 strap over the given strips, with a Via1 on each."""
        for x in strips:
            kit.via(self.parent, x, y, kit.METAL1, kit.METAL2)
        kit.wire(self.parent, kit.METAL2, [(min(strips), y), (max(strips), y)], 0.29)

    def to_rail(self, strips, rail_y):
        for x in strips:
            start = self.bottom if rail_y < self.bottom else self.top
            kit.rect(self.parent, kit.METAL1, x - STRIP / 2, start, x + STRIP / 2, rail_y)


def stack(cell, x, y, bottom, top):
    """Via stack whose single-via pads are stretched upright to the metals' minimum area."""
    kit.via(cell, x, y, bottom, top)
    for level in range(kit.METALS.index(bottom), min(kit.METALS.index(top), 3) + 1):
        kit.centred(cell, kit.METALS[level], x, y, 0.29, 0.52)


def via_to_bus(cell, x, y, bus):
    """Metal1 to Metal3 stack at (x, y) and a Metal3 stub into the bus."""
    stack(cell, x, y, kit.METAL1, kit.METAL3)
    kit.wire(cell, kit.METAL3, [(x, y), (x, sum(bus) / 2)], 0.29)


def draw_swing(library, devices):
    """Draws the replica into a new cell "cml_swing" of library; the caller labels the ports."""
    cell = library.new_cell("cml_swing")
    m1, m2, m3 = kit.METAL1, kit.METAL2, kit.METAL3
    vss_y = sum(VSS_RAIL) / 2
    vdda_y = sum(VDDA_RAIL) / 2

    # rails and buses
    kit.rect(cell, m1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    kit.rect(cell, m1, 0, VDDA_RAIL[0], WIDTH, VDDA_RAIL[1])
    kit.rect(cell, m3, 0, VTAIL_BUS[0], WIDTH, VTAIL_BUS[1])
    kit.rect(cell, m3, 0, VPL_BUS[0], WIDTH, VPL_BUS[1])

    # half cell
    # Drawn as the line cell's on side (tail, npn rotated with its base on the left, load above,
    # shunt on the right from the vdda rail down), so rep carries the same wiring as outp.
    tail = Mos(cell, devices["swing_tail"], 3.57, NMOS_BOTTOM)
    y = tail.gate_bar("below", tail.left - 0.45)
    via_to_bus(cell, tail.left - 0.45, y, VTAIL_BUS)
    tail.to_rail(tail.sources, VSS_RAIL[1])

    npn_x, npn_y = tail.drains[0], 12.3
    cell.add(gdstk.Reference(devices["npn13G2"], (npn_x, npn_y), rotation=1.5 * math.pi))
    kit.via(cell, npn_x, tail.top - STRAP_INSET, m1, m2)
    kit.wire(cell, m2, [(npn_x, tail.top - STRAP_INSET), (npn_x, npn_y - 0.7)], 0.29)

    # base to vdda, just clear of the 1 um kept free for the line's last cell
    base_x = npn_x - 1.14
    kit.wire(cell, m1, [(base_x, npn_y), (2.0, npn_y), (2.0, vdda_y)], 0.3)

    load = Mos(cell, devices["swing_load"], 3.0, PMOS_TOP - 5.0)
    y = load.gate_bar("below", load.left - 0.45)
    via_to_bus(cell, load.left - 0.45, y, VPL_BUS)
    load.to_rail(load.sources, VDDA_RAIL[0] + 0.1)
    kit.rect(cell, kit.NWELL, load.left - 0.62, load.bottom - 0.62, load.right + 0.62, HEIGHT)

    shunt_x, shunt_y = 9.6, 6.9
    cell.add(gdstk.Reference(devices["swing_shunt"], (shunt_x, shunt_y)))
    shunt_foot = (shunt_x + 0.5, shunt_y - 0.28)

    # rep on a Metal2 trunk beside the npn, to the pair's gate on Metal3
    trunk_x = 9.0
    load_strap_y = load.bottom + STRAP_INSET
    load.strap(load.drains, load_strap_y)
    kit.wire(cell, m2, [(max(load.drains), load_strap_y), (trunk_x, load_strap_y),
                        (trunk_x, shunt_foot[1]), shunt_foot], 0.29)
    kit.via(cell, shunt_foot[0], shunt_foot[1], m1, m2)
    collector_x = npn_x + 1.13
    kit.wire(cell, m1, [(collector_x, npn_y), (trunk_x, npn_y)], 0.24)
    kit.via(cell, trunk_x, npn_y, m1, m2)

    # reference string
    string = devices["swing_string"]
    heads = []
    for row in range(6):
        y = STRING_BOTTOM + row * STRING_PITCH
        cell.add(gdstk.Reference(string, (STRING_LEFT, y), rotation=1.5 * math.pi))
        heads.append((STRING_LEFT - 0.28, STRING_LEFT + STRING_LENGTH + 0.28, y - 0.25))
    left_x, right_x = heads[0][0], heads[0][1]
    # rows from the bottom: rbot5 to rbot1, then rtop, joined at alternate ends
    joins = {lower: right_x if lower % 2 == 0 else left_x for lower in range(5)}
    for lower, side in joins.items():
        kit.wire(cell, m1, [(side, heads[lower][2]), (side, heads[lower + 1][2])], 0.3)
    kit.via(cell, left_x, heads[5][2], m1, m2)
    kit.wire(cell, m2, [(left_x, heads[5][2]), (left_x, vdda_y)], 0.29)
    kit.via(cell, left_x, vdda_y, m1, m2)
    kit.via(cell, left_x, heads[0][2], m1, m2)
    kit.wire(cell, m2, [(left_x, heads[0][2]), (left_x, vss_y)], 0.29)
    kit.via(cell, left_x, vss_y, m1, m2)
    ref_x, ref_y = joins[REFERENCE_ROW], (heads[REFERENCE_ROW][2] + heads[REFERENCE_ROW + 1][2]) / 2

    # sink mirror, both halves side by side on one gate bar
    sink = Mos(cell, devices["swing_sink"], 12.8, NMOS_BOTTOM)
    sink_diode = Mos(cell, devices["swing_sink"], 18.7, NMOS_BOTTOM)
    sink_gate_x = (sink.right + sink_diode.left) / 2
    y = sink.gate_bar("below", sink_gate_x, others=[sink_diode])
    sink.to_rail(sink.sources, VSS_RAIL[1])
    sink_diode.to_rail(sink_diode.sources, VSS_RAIL[1])
    drain_y = NMOS_BOTTOM + 5.0 - STRAP_INSET
    sink.strap(sink.drains, drain_y)
    sink_diode.strap(sink_diode.drains, drain_y)
    stack(cell, sink_gate_x, y, m1, m2)
    kit.wire(cell, m2, [(sink_gate_x, y), (sink_gate_x, drain_y), (min(sink_diode.drains), drain_y)], 0.29)
    vpl_x = sink.drains[1]
    kit.wire(cell, m2, [(vpl_x, drain_y), (vpl_x, sum(VPL_BUS) / 2)], 0.29)
    kit.via(cell, vpl_x, sum(VPL_BUS) / 2, m2, m3)

    # input pair
    # Two identical, unmirrored cells on either side of their tail, so both see the same gradient
    # and the same gate contact. common runs on a Metal2 strap along the pair's foot.
    input_rep = Mos(cell, devices["swing_input"], 24.6, NMOS_BOTTOM)
    amp_tail = Mos(cell, devices["swing_amp_tail"], 27.66, NMOS_BOTTOM)
    input_ref = Mos(cell, devices["swing_input"], 29.84, NMOS_BOTTOM)
    # One ThickGateOx box covers the row because the PCells' own boxes would sit closer than TGO.e.
    kit.rect(cell, kit.THICKGATEOX, sink.left - 0.27, NMOS_BOTTOM - 0.52, input_ref.right + 0.27, input_ref.top + 0.52)
    common_y = NMOS_BOTTOM + STRAP_INSET
    input_rep.strap(input_rep.sources + input_ref.sources, common_y)
    kit.via(cell, amp_tail.drains[0], common_y, m1, m2)
    amp_tail.to_rail(amp_tail.sources, VSS_RAIL[1])
    y = amp_tail.gate_bar("below", amp_tail.left - 0.45)
    via_to_bus(cell, amp_tail.left - 0.45, y, VTAIL_BUS)

    rep_gate_x = input_rep.left - 0.45
    ref_gate_x = input_ref.right + 0.45
    gate_y = input_rep.gate_bar("above", rep_gate_x)
    input_ref.gate_bar("above", ref_gate_x)
    stack(cell, rep_gate_x, gate_y, m1, m3)
    kit.via(cell, trunk_x, gate_y, m2, m3)
    kit.wire(cell, m3, [(trunk_x, gate_y), (rep_gate_x, gate_y)], 0.29)
    stack(cell, ref_gate_x, gate_y, m1, m3)
    stack(cell, ref_x, ref_y, m1, m3)
    kit.wire(cell, m3, [(ref_gate_x, gate_y), (ref_gate_x, ref_y), (ref_x, ref_y)], 0.29)

    # PMOS mirrors
    # The diodes sit in the middle above their input devices and the 1:2.5 copies outside, all in
    # one NWell, so the two mirrors also match each other.
    source = Mos(cell, devices["swing_mirror"], 19.3, PMOS_TOP - 5.0)
    diode_sense = Mos(cell, devices["swing_diode"], input_rep.drains[0] - 0.93, PMOS_TOP - 5.0)
    diode_ref = Mos(cell, devices["swing_diode"], input_ref.drains[0] - 0.93, PMOS_TOP - 5.0)
    copy = Mos(cell, devices["swing_mirror"], diode_ref.right + 1.2, PMOS_TOP - 5.0)
    for device in (source, diode_sense, diode_ref, copy):
        device.to_rail(device.sources, VDDA_RAIL[0] + 0.1)
    kit.rect(cell, kit.NWELL, source.left - 0.62, source.bottom - 0.62, copy.right + 0.62, HEIGHT)
    kit.rect(cell, kit.THICKGATEOX, source.left - 0.62, source.bottom - 0.62, copy.right + 0.62, source.top + 0.62)
    strap_y = source.bottom + STRAP_INSET

    sense_gate_x = (source.right + diode_sense.left) / 2
    y = source.gate_bar("below", sense_gate_x, others=[diode_sense])
    stack(cell, sense_gate_x, y, m1, m2)
    diode_sense.strap(diode_sense.drains, strap_y)
    kit.wire(cell, m2, [(sense_gate_x, y), (sense_gate_x, strap_y), (diode_sense.drains[0], strap_y),
                        (input_rep.drains[0], input_rep.top - STRAP_INSET)], 0.29)
    kit.via(cell, input_rep.drains[0], input_rep.top - STRAP_INSET, m1, m2)

    mirror_gate_x = (diode_ref.right + copy.left) / 2
    y = copy.gate_bar("below", mirror_gate_x, others=[diode_ref])
    stack(cell, mirror_gate_x, y, m1, m2)
    diode_ref.strap(diode_ref.drains, strap_y)
    kit.wire(cell, m2, [(mirror_gate_x, y), (mirror_gate_x, strap_y), (diode_ref.drains[0], strap_y),
                        (input_ref.drains[0], input_ref.top - STRAP_INSET)], 0.29)
    kit.via(cell, input_ref.drains[0], input_ref.top - STRAP_INSET, m1, m2)

    # vpl from the source, sink on Metal2 down to the sink diode's drains
    source.strap(source.drains, strap_y)
    kit.wire(cell, m2, [(max(source.drains), strap_y), (max(source.drains), sum(VPL_BUS) / 2)], 0.29)
    kit.via(cell, max(source.drains), sum(VPL_BUS) / 2, m2, m3)
    copy.strap(copy.drains, strap_y)
    kit.wire(cell, m2, [(max(copy.drains), strap_y), (max(copy.drains), drain_y),
                        (max(sink_diode.drains), drain_y)], 0.29)

    # reference bypass over the amplifier, top plate to ref
    cap_x, cap_y = 20.5, 5.0
    cell.add(gdstk.Reference(devices["swing_cap"], (cap_x, cap_y)))
    plate_top = cap_y + 20.6
    kit.rect(cell, kit.METAL5, cap_x + 8.0, plate_top - 0.1, cap_x + 12.0, vdda_y + 0.3)
    kit.via(cell, cap_x + 10.0, vdda_y, m1, kit.METAL5, columns=3)
    stack(cell, ref_x, ref_y, m3, kit.TOPMETAL1)
    kit.wire(cell, kit.TOPMETAL1, [(cap_x + 19.0, ref_y), (ref_x, ref_y)], kit.TOPMETAL_WIDTH)

    # substrate and well ties under the rails
    x = 1.5
    while x + 0.78 < WIDTH - 1.0:
        cell.add(gdstk.Reference(devices["swing_ptap"], (x, vss_y - 0.39)))
        x += 3.0
    for well_left, well_right in ((load.left - 0.62, load.right + 0.62), (source.left - 0.62, copy.right + 0.62)):
        # The ntap1 cell draws its own nBuLay, which must lie inside the one the deck grows 1 um
        # within the well, else their union leaves slivers under NBL.a. Its Metal1 also starts
        # 10 nm below the rail, so the rail is widened over the well.
        kit.rect(cell, m1, well_left, VDDA_RAIL[0] - 0.1, well_right, VDDA_RAIL[0])
        x = well_left + 1.0 + 0.24 + 0.1
        while x + 1.0 + 0.24 <= well_right - 1.0:
            cell.add(gdstk.Reference(devices["swing_ntap"], (x, HEIGHT - 1.24)))
            x += 3.0

    return cell


if __name__ == "__main__":
    root = pathlib.Path(__file__).resolve().parent.parent
    library = gdstk.Library("cml_swing")
    devices = kit.Devices(library, root / "build/layout/cml_swing")
    request_swing_devices(devices)
    devices.build()
    cell = draw_swing(library, devices)
    kit.pin(cell, kit.METAL1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1], "vss")
    kit.pin(cell, kit.METAL1, 0, VDDA_RAIL[0], WIDTH, VDDA_RAIL[1], "vdda")
    kit.pin(cell, kit.METAL3, 0, VTAIL_BUS[0], WIDTH, VTAIL_BUS[1], "vtail")
    kit.pin(cell, kit.METAL3, 0, VPL_BUS[0], WIDTH, VPL_BUS[1], "vpl")
    output = root / "build/layout/cml_swing.gds"
    library.write_gds(str(output))
    print(output)
