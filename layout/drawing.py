"""Kit set-up, layers, density limits and drawing helpers shared by the drawn cells."""

import os
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

OUT = Path("build/gds")  # relative, since signoff plants faults in a copy of the tree

# LAYERS
GATPOLY, CONT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
METAL4, METAL5, TOPMETAL1 = (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4, METAL5: TOPVIA1}
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
            METAL5: (67, 25), TOPMETAL1: (126, 25)}

# DC CURRENT DENSITY
# The kit's tech LEF, in mA per um of width and mA a cut. Every strap and via array that
# carries bias current is recorded with its worst current (fast_hot, 1.65 V) and must stay
# within MARGIN of these.
DENSITY = {METAL1: 1.0, METAL2: 2.0, METAL3: 2.0, METAL4: 2.0, METAL5: 2.0, TOPMETAL1: 15.0}
CUT_CURRENT = {VIA1: 0.4, VIA2: 0.4, VIA3: 0.4, VIA4: 0.4, TOPVIA1: 1.4}
MARGIN = 0.8

# SPACE BESIDE A WIDE LINE
# The kit's M1.e and Mn.e: the least space beside a line wider than 0.3 um (Metal1) or 0.39 um
# (Metal2 to Metal5) over a parallel run of more than 1 um.
WIDE_SPACE = {METAL1: 0.22, METAL2: 0.24, METAL3: 0.24, METAL4: 0.24, METAL5: 0.24}
PORT_MA = 0.01  # a probe port's wire, which carries no bias
LAYER_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
               METAL5: "Metal5", TOPMETAL1: "TopMetal1", VIA1: "Via1", VIA2: "Via2",
               VIA3: "Via3", VIA4: "Via4", TOPVIA1: "TopVia1"}


# DRAWING

class Sheet:
    """One top cell, with coordinates in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.straps = []  # (wire, layer, width um or cut count, worst current mA, use of the limit)

    def place(self, pcell, params, x=0.0, y=0.0, rotation=0, mirror=False):
        """One kit PCell at (x, y); returns its bounding box in um."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"SG13_dev has no PCell {pcell}")
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return instance.dbbox()

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def via(self, bottom, top, x, y, columns=2, rows=2):
        """Via stack from layer name bottom to top, centred on (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": columns, "vt1_rows": rows}
        cell = self.layout.create_cell("via_stack", "SG13_dev", params)
        centre = cell.dbbox().center()
        self.top.insert(db.DCellInstArray(cell.cell_index(),
                                          db.DTrans(x - centre.x, y - centre.y)))
        return cell.dbbox().moved(x - centre.x, y - centre.y)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*PIN_TEXT[layer])).insert(db.DText(text, x, y))

    def strap(self, wire, layer, width, current):
        """Record a wire of the given width (um) carrying current (mA) at worst."""
        self._record(wire, layer, width, current, DENSITY[layer] * width)

    def cuts(self, wire, layer, count, current):
        """Record a via array of count cuts carrying current (mA) at worst."""
        self._record(wire, layer, count, current, CUT_CURRENT[layer] * count)

    def _record(self, wire, layer, size, current, limit):
        use = current / limit
        if use > MARGIN:
            raise ValueError(f"{self.name} {wire}: {current} mA on {size} of "
                             f"{LAYER_NAMES[layer]} is {use:.0%} of the kit's limit")
        self.straps.append((wire, layer, size, current, use))

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def snap(value):
    return round(value / 0.005) * 0.005


def cut_array(sheet, cut, left, bottom, right, top):
    """Fill a box with vias of one layer; returns the bounding box of the cuts."""
    size, space, margin = (0.42, 0.42, 0.1) if cut == TOPVIA1 else (0.19, 0.22, 0.05)

    def count(length, gap):
        return int((length - 2 * margin + gap) / (size + gap) + 1e-6)

    columns, rows = count(right - left, space), count(top - bottom, space)
    across = space
    if cut != TOPVIA1 and columns > 3 and rows > 3:
        # Arrays beyond 3 x 3 need 0.29 um in one direction (Vn.b1), taken along x.
        across = 0.29
        columns = count(right - left, across)
    x0 = snap(left + (right - left - columns * (size + across) + across) / 2)
    y0 = snap(bottom + (top - bottom - rows * (size + space) + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + across), y0 + row * (size + space)
            sheet.box(cut, x, y, x + size, y + size)
    return x0, y0, x + size, y + size


def cut_count(sheet, cut, left, bottom, right, top):
    """Cuts of one via layer drawn inside a box."""
    area = db.Region(db.DBox(left, bottom, right, top).to_itype(sheet.layout.dbu))
    cuts = db.Region(sheet.top.shapes(sheet.layout.layer(*cut)))
    return (cuts & area).count()


def stack(sheet, low, high, left, bottom, right, top):
    """Metal boxes from layer low to high over one footprint, with full via arrays.

    TopMetal1 is sized to enclose its TopVia1 array by 0.42 um rather than to the footprint."""
    layers = STACK[STACK.index(low):STACK.index(high) + 1]
    for layer in layers:
        if layer != TOPMETAL1:
            sheet.box(layer, left, bottom, right, top)
    for layer in layers[:-1]:
        cuts = cut_array(sheet, CUTS[layer], left, bottom, right, top)
    if high == TOPMETAL1:
        sheet.box(TOPMETAL1, cuts[0] - 0.42, cuts[1] - 0.42, cuts[2] + 0.42, cuts[3] + 0.42)


def record_stack(sheet, wire, low, high, box, current):
    """Record every via level of a stack from layer low to high over one footprint."""
    layers = STACK[STACK.index(low):STACK.index(high)]
    for layer in layers:
        sheet.cuts(wire, CUTS[layer], cut_count(sheet, CUTS[layer], *box), current)


# PCELL PINS

def pcell_pins(sheet, pcell, params, transform):
    """The PCell's pin shapes (Metal1 8/2, Metal2 10/2) in the top cell, lowest first."""
    cell = sheet.layout.create_cell(pcell, "SG13_dev", params)
    boxes = {}
    for layer in ((8, 2), (10, 2)):
        found = cell.begin_shapes_rec(sheet.layout.layer(*layer))
        shapes = []
        while not found.at_end():
            shapes.append(found.shape().dbbox().transformed(found.dtrans()).transformed(transform))
            found.next()
        boxes[layer] = sorted(shapes, key=lambda box: box.bottom)
    return boxes


def box_edges(box):
    return box.left, box.bottom, box.right, box.top


# STRAP TABLE

def strap_table(sheets):
    """The datasheet's current-density table, as reStructuredText."""
    lines = [".. Generated by layout/straps.py (make straps-table); do not edit.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - wire", "     - layer", "     - width or cuts",
             "     - worst current", "     - density", "     - share of the limit"]
    for sheet in sheets:
        for wire, layer, size, current, use in sheet.straps:
            cut = layer in CUT_CURRENT
            lines += [f"   * - {sheet.name}", f"     - {wire}", f"     - {LAYER_NAMES[layer]}",
                      f"     - {size} cuts" if cut else f"     - {size:g} um",
                      f"     - {current:g} mA",
                      f"     - {current / size:.3g} mA a cut" if cut
                      else f"     - {current / size:.3g} mA/um",
                      f"     - {use:.0%}"]
    return "\n".join(lines) + "\n"
