"""Plot of the three drawn cells from build/gds, side by side (doc/layout.png)."""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PLACES = {"iselna_cascode": (0, 1), "iselna_mirror": (1, 1), "iselna_ptat": (0, 0)}  # column, row
GAP = 10.0  # um between cells
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(63, 0), (8, 25), (10, 25), (126, 25)}  # PCell and port texts clutter the plot

# SHEET
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("iselna_core")
cells = {}
for name in PLACES:
    source = db.Layout()
    source.read(f"build/gds/{name}.gds")
    cells[name] = sheet.create_cell(name)
    cells[name].copy_tree(source.top_cell())
row_height = max(cell.dbbox().height() for name, cell in cells.items() if PLACES[name][1] == 0)
x = 0.0
for name, (column, row) in PLACES.items():
    box = cells[name].dbbox()
    x = 0.0 if column == 0 else x
    y = row * (row_height + GAP)
    top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(x - box.left, y - box.bottom)))
    x += box.width() + GAP
for layer in list(sheet.layer_indexes()):
    info = sheet.get_info(layer)
    if (info.layer, info.datatype) in HIDDEN:
        sheet.clear_layer(layer)

# PICTURE
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.show_layout(sheet, False)
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()
view.save_image("doc/layout.png", 900, 400)
