"""SG13G2 layers, kit devices and hand-drawn vias for the line's layout scripts."""
import os
import pathlib
import sys
import tempfile

import gdstk

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
PRIMITIVES = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
PCELLS = KIT / "libs.tech/klayout/python"

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
THICKGATEOX = (44, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2), TOPMETAL1: (126, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# the line's row, which its cells and the swing replica share by abutment (um)
ROW_HEIGHT = 30.2
VSS_RAIL = (0.0, 1.2)
VDDA_RAIL = (29.0, 30.2)
VTAIL_BUS = (1.6, 1.9)
VPL_BUS = (22.0, 22.3)

# rules used by the drawing (um)
GRID = 0.005
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05      # on every side, which meets both the plain and the end-of-line rule
INNER_PAD = 0.39
TOPVIA_SIZE = 0.42
TOPVIA_BELOW = 0.1
TOPMETAL_WIDTH = 1.64
CONTACT = 0.16
CONTACT_POLY = 0.07
CONTACT_METAL = 0.05


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Axis-aligned box, corners in either order."""
    left, right = sorted((snap(x0), snap(x1)))
    bottom, top = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, layer, points, width):
    """Manhattan path of boxes through points, each segment widened to width with square ends."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment {x0, y0} -> {x1, y1} is not Manhattan")
        rect(cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2,
             max(x0, x1) + width / 2, max(y0, y1) + width / 2)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Via stack from metal bottom up to metal top at (x, y), pads on every metal between."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError("a via stack runs upward")
    pitch = VIA_SIZE + VIA_SPACE
    width = columns * VIA_SIZE + (columns - 1) * VIA_SPACE
    height = rows * VIA_SIZE + (rows - 1) * VIA_SPACE
    for level in range(low, high):
        if VIAS[level] == TOPVIA1:
            continue
        for column in range(columns):
            for row in range(rows):
                centred(cell, VIAS[level], x - (width - VIA_SIZE) / 2 + column * pitch,
                        y - (height - VIA_SIZE) / 2 + row * pitch, VIA_SIZE, VIA_SIZE)
    for level in range(low, min(high, 4) + 1):
        pad_width, pad_height = width + 2 * VIA_ENCLOSURE, height + 2 * VIA_ENCLOSURE
        if low < level < high:
            # a pad between two vias joins no wire, so it must meet the metal's minimum area alone
            pad_width, pad_height = max(pad_width, INNER_PAD), max(pad_height, INNER_PAD)
        centred(cell, METALS[level], x, y, pad_width, pad_height)
    if high == 5:
        # TopVia1 needs a wider Metal5 pad and the top metal's own minimum width
        centred(cell, METAL5, x, y, TOPVIA_SIZE + 2 * TOPVIA_BELOW, TOPVIA_SIZE + 2 * TOPVIA_BELOW)
        centred(cell, TOPVIA1, x, y, TOPVIA_SIZE, TOPVIA_SIZE)
        centred(cell, TOPMETAL1, x, y, TOPMETAL_WIDTH, TOPMETAL_WIDTH)


def poly_contact(cell, x, y):
    """GatPoly pad with one contact and its Metal1 landing."""
    centred(cell, GATPOLY, x, y, CONTACT + 2 * CONTACT_POLY, CONTACT + 2 * CONTACT_POLY)
    centred(cell, CONT, x, y, CONTACT, CONTACT)
    centred(cell, METAL1, x, y, CONTACT + 2 * CONTACT_METAL, CONTACT + 2 * CONTACT_METAL)


def pin(cell, layer, x0, y0, x1, y1, name):
    """Port shape on the metal's pin layer, labelled at its centre on the pin and text layers.

    Magic takes a label on the pin layer as a port, and KLayout reads the text layer."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    for kind in (PIN[layer], TEXT[layer]):
        cell.add(gdstk.Label(name, centre, layer=kind[0], texttype=kind[1]))


class Devices:
    """Kit devices as gdstk cells: npn13G2 from the kit's primitive library, the rest from its PCells.

    The PCells run in KLayout's Python module, are flattened into one cell per device under our own
    name and handed over through a GDS file, so the drawing itself stays plain gdstk."""

    def __init__(self, library, folder):
        self.library = library
        self.folder = pathlib.Path(folder)
        self.requests = {}
        self.cells = {}
        primitives = gdstk.read_gds(str(PRIMITIVES))
        npn = next(cell for cell in primitives.cells if cell.name == "npn13G2")
        for cell in [npn] + npn.dependencies(True):
            if cell.name not in {known.name for known in library.cells}:
                library.add(cell)
        self.cells["npn13G2"] = npn

    def request(self, name, pcell, **parameters):
        self.requests[name] = (pcell, parameters)

    def build(self):
        """Run every requested PCell once; returns nothing, the cells are then in self.cells."""
        sys.path[:0] = [str(PCELLS), str(PCELLS / "pycell4klayout-api/source/python")]
        import klayout.db as db
        sys.modules.setdefault("pya", db)
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

        layout = db.Layout()
        layout.dbu = 0.001
        for name, (pcell, parameters) in self.requests.items():
            wrapper = layout.create_cell(name)
            variant = layout.create_cell(pcell, "SG13_dev", parameters)
            if variant is None:
                raise RuntimeError(f"the kit has no PCell {pcell}")
            wrapper.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
            wrapper.flatten(True)
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / "pcells.gds"
        with tempfile.TemporaryDirectory() as scratch:
            staged = pathlib.Path(scratch) / "pcells.gds"
            layout.write(str(staged))
            staged.replace(path)
        drawn = gdstk.read_gds(str(path))
        for cell in drawn.top_level():
            if cell.name in self.requests:
                self.library.add(cell)
                self.cells[cell.name] = cell
        missing = set(self.requests) - set(self.cells)
        if missing:
            raise RuntimeError("PCells not drawn: " + ", ".join(sorted(missing)))

    def __getitem__(self, name):
        return self.cells[name]
