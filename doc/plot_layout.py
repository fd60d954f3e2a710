#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  picture of the drawn column for the README
# ==============================================================================
"""Render the column's GDS, turned on its side, to a small PNG.

    python3 doc/plot_layout.py build/layout/column.gds doc/column_layout.png
"""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1600
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    column = layout.top_cell()

    # The column is tall and narrow, so it is drawn with its top to the right
    turned = layout.create_cell("column_turned")
    turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
    with tempfile.TemporaryDirectory() as folder:
        turned_gds = os.path.join(folder, "turned.gds")
        options = db.SaveLayoutOptions()
        options.add_cell(turned.cell_index())
        layout.write(turned_gds, options)

        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(turned_gds, True)
        if LAYER_PROPERTIES.exists():
            view.load_layer_props(str(LAYER_PROPERTIES))
        view.max_hier()
        box = turned.dbbox().enlarged(0.5, 0.5)
        height_px = max(100, int(WIDTH_PX * box.height() / box.width()))
        view.save_image_with_options(png, WIDTH_PX, height_px, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
