"""Plot of the three drawn cells from build/gds, as they are placed (doc/layout.png)."""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Lower-left corner of each cell in the plot, in um: the mirror's west edge faces the
# cascode's east edge, and the reference sits below both.
PLACES = {"iselna_cascode": (0.0, 70.0), "iselna_cascode_nofill": (0.0, 70.0),
          "iselna_mirror": (86.0, 75.0), "iselna_ptat": (0.0, 0.0)}
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(63, 0), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}
SHOWN_NOFILL = (8, 23)  # one blockage layer outlines the cascode's no-fill

# SHEET
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("iselna_cells")
for name, (x, y) in PLACES.items():
    source = db.Layout()
    source.read(f"build/gds/{name}.gds")
    cell = sheet.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox() if name != "iselna_cascode_nofill" else None
    if name == "iselna_cascode_nofill":
        box = sheet.cell("iselna_cascode").dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
for layer in list(sheet.layer_indexes()):
    info = sheet.get_info(layer)
    if (info.layer, info.datatype) in HIDDEN or (info.datatype == 23
                                                 and (info.layer, info.datatype) != SHOWN_NOFILL):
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
view.save_image("doc/layout.png", 1600, 1400)
