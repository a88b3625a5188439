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
