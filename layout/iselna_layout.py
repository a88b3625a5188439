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

def draw_cascode():
    raise NotImplementedError


# end of cascode


# MIRROR

VIA1 = (19, 0)
UNIT = {"w": "0.5u", "l": "3.6u"}  # RB and every replica base unit
UNIT_PITCH = 0.8


def via1_row(sheet, left, right, y):
    """One row of Via1 cuts at 0.41 um pitch, centred on y."""
    count = int((right - left - 0.19) / 0.41) + 1
    start = (left + right) / 2 - (count - 1) * 0.41 / 2
    for index in range(count):
        x = start + index * 0.41
        sheet.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_mirror():
    sheet = Sheet("iselna_mirror")

    # REPLICA PAIR
    # The pair sits at the west edge, which faces the cascode, so it shares Q1's temperature.
    # At a 7.4 um pitch the pSD gap clears pSD.b, and either device has room for more emitters.
    replica = [4.5, 11.9]
    sheet.place("npn13G2", {"Nx": 1}, replica[0], 0.0)  # xqr1
    sheet.place("npn13G2", {"Nx": 1}, replica[1], 0.0)  # xqr2

    # EMITTER RESISTOR
    # Both 31 um heads are strapped along their whole length, because a head fed at one end
    # would add several ohms to the 6.45 ohm resistor.
    re_x, re_y, re_right = 1.0, -6.03, 32.0
    sheet.place("rppd", {"w": "31u", "l": "0.5u"}, re_x, re_y)  # xre
    emit_head, vss_head = re_y + 0.78, re_y - 0.28

    sheet.box(METAL2, re_x, emit_head - 0.15, re_right, -2.0)
    via1_row(sheet, re_x, re_right, emit_head)
    for x in replica:
        sheet.box(METAL2, x - 0.925, -2.0, x + 0.925, 0.77)

    # GROUND
    for layer in (METAL1, METAL2):
        sheet.box(layer, 0.0, -9.2, re_right, vss_head + 0.15)
    for y in (vss_head, -7.0, -7.7, -8.4):
        via1_row(sheet, re_x, re_right, y)
    for x in (2.0, 10.0, 18.0, 26.0, 31.0):
        sheet.place("ptap1", {}, x, -9.6)
    sheet.label(METAL1, "vss", 0.3, -7.7)

    # BASE RESISTOR ROW
    # RB first, then xrr1 to xrr10, all in one orientation. The chain snakes through the heads:
    # bottom heads pair as (rb, rr1), (rr2, rr3) ... and top heads as (rr1, rr2) ...
    row_x, row_y = 17.0, -0.5
    for index in range(11):
        sheet.place("rppd", UNIT, row_x + index * UNIT_PITCH, row_y)  # xrb, xrr1 .. xrr10
    bottom, top = row_y - 0.43, row_y + 3.73
    for index in range(0, 10, 2):
        left = row_x + index * UNIT_PITCH
        sheet.box(METAL1, left + 0.02, bottom, left + UNIT_PITCH + 0.48, bottom + 0.3)
    for index in range(1, 10, 2):
        left = row_x + index * UNIT_PITCH
        sheet.box(METAL1, left + 0.02, top, left + UNIT_PITCH + 0.48, top + 0.3)

    # COLLECTORS AND IREF
    riser = row_x - 0.8
    sheet.box(METAL1, riser, bottom, row_x + 0.48, bottom + 0.3)
    sheet.box(METAL1, riser, bottom, riser + 0.4, 4.7)
    sheet.box(METAL1, 0.0, 4.2, riser + 0.4, 4.7)
    for x in replica:
        sheet.box(METAL1, x - 0.3, 1.01, x + 0.3, 4.2)
    sheet.label(METAL1, "iref", 0.3, 4.45)

    # BASES
    last = row_x + 10 * UNIT_PITCH
    sheet.box(METAL1, replica[0] - 0.3, -4.7, last + 0.48, -4.2)
    sheet.box(METAL1, last + 0.02, -4.2, last + 0.48, bottom + 0.3)
    for x in replica:
        sheet.box(METAL1, x - 0.3, -4.2, x + 0.3, -1.02)

    # BIAS
    sheet.box(METAL2, row_x + 0.02, top, row_x + 0.48, 5.4)
    sheet.box(VIA1, row_x + 0.155, top + 0.055, row_x + 0.345, top + 0.245)
    sheet.box(METAL2, 0.0, 5.0, row_x + 0.48, 5.4)
    sheet.label(METAL2, "bias", 0.3, 5.2)

    # BLEED
    # The PCell's l is the length of one stripe, not of the whole resistor. Eight stripes of
    # 46.97 um and their seven bends extract as 384 um, which is the schematic's length.
    bleed_x, bleed_y = 1.0, 5.8
    sheet.place("rppd", {"w": "0.5u", "l": "46.97u", "b": 7, "ps": "0.18u"},
                bleed_x, bleed_y, rotation=90, mirror=True)  # xrbleed
    sheet.box(METAL1, 0.4, 4.2, 0.9, bleed_y + 0.48)
    sheet.box(METAL1, 0.0, bleed_y + 4.78, bleed_x - 0.17, bleed_y + 5.24)
    sheet.label(METAL1, "vcas", 0.3, bleed_y + 5.01)

    # UNUSED SUPPLY
    sheet.box(METAL1, 0.0, 2.0, 1.0, 2.5)
    sheet.label(METAL1, "vcc", 0.5, 2.25)

    return sheet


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
