"""Draws iselna_cascode, iselna_mirror and iselna_ptat from the kit's SG13_dev PCells."""

import os
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

OUT = Path("build/gds")  # relative, since signoff plants faults in a copy of the tree

# LAYERS
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
METAL4, METAL5, TOPMETAL1 = (50, 0), (67, 0), (126, 0)
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
            METAL5: (67, 25), TOPMETAL1: (126, 25)}


# DRAWING

class Sheet:
    """One top cell, with coordinates in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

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

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


# CASCODE

VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4, METAL5: TOPVIA1}

PITCH = 13.2        # device pitch in x, the npn13G2 guard rings shared
ROW = 6.21          # Q2 row above Q1, rings shared as well
GAP = PITCH - 9.25  # clear width between two devices at the Metal2 level
SOUTH = -7.2        # edge facing the input match and the emitter inductor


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


def draw_cascode():
    sheet = Sheet("iselna_cascode")
    origins = [index * PITCH for index in range(4)]
    pairs = [origins[0] + PITCH / 2 + 3.7, origins[2] + PITCH / 2 + 3.7]
    centre = (pairs[0] + pairs[1]) / 2

    # Q1 AND Q2
    for x in origins:
        sheet.place("npn13G2", {"Nx": 5}, x, 0)
        sheet.place("npn13G2", {"Nx": 5}, x, ROW)

    # Q1 BASE TREE
    # Metal2 plates under each pair's base bars, joined at the pair centres and then at the
    # cell centre, so the four devices see the same strap by symmetry.
    for x in origins:
        sheet.box(METAL1, x - 0.975, -2.0, x + 8.375, -1.02)
        cut_array(sheet, VIA1, x - 0.975, -2.0, x + 8.375, -1.71)
    for first in origins[::2]:
        sheet.box(METAL2, first - 0.975, -2.9, first + PITCH + 8.375, -1.71)
    for x in pairs:
        sheet.box(METAL2, x - 1.0, -4.7, x + 1.0, -2.9)
    sheet.box(METAL2, pairs[0] - 1.0, -6.5, pairs[1] + 1.0, -4.7)
    sheet.box(METAL2, centre - 1.25, SOUTH, centre + 1.25, -6.5)
    sheet.label(METAL2, "b", centre, SOUTH + 0.4)

    # Q1 EMITTER TREE
    for x in origins:
        stack(sheet, METAL2, TOPMETAL1, x - 0.925, -0.785, x + 8.325, 0.77)
    for first in origins[::2]:
        sheet.box(TOPMETAL1, first - 1.3, -1.08, first + PITCH + 8.7, 1.065)
    for x in pairs:
        sheet.box(TOPMETAL1, x - 1.0, -2.9, x + 1.0, -1.08)
    sheet.box(TOPMETAL1, pairs[0] - 1.0, -4.7, pairs[1] + 1.0, -2.9)
    sheet.box(TOPMETAL1, centre - 1.25, SOUTH, centre + 1.25, -4.7)
    sheet.label(TOPMETAL1, "e", centre, SOUTH + 0.9)

    # MID STRAP
    # Narrow straps cross Q2's base bar, to keep mid off vcas.
    for x in origins:
        sheet.box(METAL1, x - 0.925, 1.02, x + 8.325, 2.0)
        cut_array(sheet, VIA1, x - 0.925, 1.71, x + 8.325, 2.0)
        for emitter in range(5):
            middle = x + 1.85 * emitter
            sheet.box(METAL2, middle - 0.4, 2.3, middle + 0.4, ROW - 0.785)
    sheet.box(METAL2, origins[0] - 0.925, 1.71, origins[3] + 8.325, 2.3)

    # Q2 BASE FEEDS
    # Each base bar is fed at both ends from stacks in the gaps, below the vcas bus.
    feeds = [origins[0] - 2.75] + [x + 8.325 + GAP / 2 for x in origins[:3]] + [origins[3] + 10.15]
    sheet.box(METAL1, feeds[0] - 1.75, 3.4, origins[0] - 0.975, ROW - 1.02)
    for x in origins[:3]:
        sheet.box(METAL1, x + 8.375, 3.4, x + PITCH - 0.975, ROW - 1.02)
    sheet.box(METAL1, origins[3] + 8.375, 3.4, feeds[4] + 1.75, ROW - 1.02)
    for x in feeds:
        stack(sheet, METAL1, TOPMETAL1, x - 1.75, 3.4, x + 1.75, 5.15)

    # Q2 COLLECTOR
    # Metal2 picks the current up along each collector bar (Metal1 carries only 1 mA/um) and
    # sits 0.68 um above the emitter strap to keep c off mid.
    for x in origins:
        sheet.box(METAL1, x - 0.925, ROW + 1.02, x + 8.325, ROW + 1.79)
        cut_array(sheet, VIA1, x - 0.925, ROW + 1.5, x + 8.325, ROW + 1.79)
    sheet.box(METAL2, origins[0] - 0.925, ROW + 1.45, origins[3] + 8.325, ROW + 2.95)
    top = ROW + 3.78
    sheet.box(METAL2, centre - 1.5, ROW + 2.95, centre + 1.5, top)
    sheet.label(METAL2, "c", centre, top - 0.3)

    # VCAS DECOUPLING
    # The bottom plate runs on at full width to the south edge, where vss is taken, so that
    # the return from the plate stays at a few pH.
    left = feeds[0] - 1.75 - 0.6 - 37.6
    bottom = SOUTH + 2.6
    sheet.place("cmim", {"w": "37u", "l": "37u"}, left, bottom)
    sheet.box(TOPMETAL1, left + 36.0, 3.2, feeds[4] + 1.95, 5.5)
    sheet.box(METAL5, left - 0.6, SOUTH, left + 37.6, bottom - 0.6)
    sheet.label(METAL5, "vss", left + 18.5, SOUTH + 0.5)

    # SUBSTRATE TIE
    sheet.place("ptap1", {}, left + 3.0, SOUTH + 0.6)
    sheet.via("Metal1", "Metal5", left + 1.2, SOUTH + 1.0, 2, 2)
    sheet.box(METAL1, left + 0.8, SOUTH + 0.69, left + 3.64, SOUTH + 1.29)

    # DIVIDER
    tap = left - 0.6 - 0.6 - 0.73
    divider = tap - 3.9
    lower = SOUTH + 1.1
    upper = lower + 28 + 1.22  # end to end, EXTBlock abutting
    sheet.place("rppd", {"w": "0.5u", "l": "28u"}, divider, lower)
    sheet.place("rppd", {"w": "2u", "l": "2u"}, divider, upper)
    sheet.box(METAL1, divider + 0.02, lower - 0.43, left + 1.0, lower - 0.13)
    junction = lower + 28.13
    sheet.box(METAL1, divider + 0.02, junction, divider + 0.48, upper - 0.13)
    sheet.box(METAL1, divider + 0.02, junction + 0.2, tap, junction + 0.76)
    sheet.via("Metal1", "TopMetal1", tap, junction + 0.48, 2, 2)
    sheet.box(TOPMETAL1, tap - 1.05, junction - 0.57, left + 2.0, junction + 1.53)
    sheet.label(METAL1, "vcas", divider + 0.25, junction + 0.48)
    sheet.label(METAL1, "vcc", divider + 1.0, upper + 2.28)
    return sheet


# end of cascode


# MIRROR

def draw_mirror():
    raise NotImplementedError


# end of mirror


# REFERENCE

def draw_ptat():
    raise NotImplementedError


# end of reference


# ALL CELLS


def main(names):
    drawers = {"iselna_cascode": draw_cascode, "iselna_mirror": draw_mirror,
               "iselna_ptat": draw_ptat}
    for name in names or drawers:
        print(drawers[name]().write())


if __name__ == "__main__":
    main(sys.argv[1:])
