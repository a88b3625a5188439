"""Plot of the delivery cell from build/gds (doc/layout.png): the macro iselna_core, the kit's ESD
cells at rf_in, the ground straps, and the no-fill over the macro and the inductor keep-outs."""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(63, 0), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}
SHOWN_NOFILL = (8, 23)  # one blockage layer outlines the no-fill, the keep-outs included

# SHEET
sheet = db.Layout()
sheet.read("build/gds/iselna_delivery.gds")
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
view.save_image("doc/layout.png", 1600, 1000)
