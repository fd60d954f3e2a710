#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  picture of the drawn column for the README
# ==============================================================================
"""Render the column's GDS, cut into slices side by side, to a small PNG.

    python3 doc/plot_layout.py build/layout/column.gds doc/column_layout.png
"""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 640
SLICES = 4
GAP_UM = 2.0
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    column = layout.top_cell()
    outline = column.bbox()

    # The column is tall and narrow, so it is cut into slices set side by side,
    # bottom slice on the left
    gap = int(GAP_UM / layout.dbu)
    step = (outline.height() + SLICES - 1) // SLICES
    sheet = layout.create_cell("column_sheet")
    for index in range(SLICES):
        bottom = outline.bottom + index * step
        piece = db.Box(outline.left, bottom, outline.right, min(bottom + step, outline.top))
        clipped = layout.clip(column.cell_index(), piece)
        shift = db.Trans(index * (outline.width() + gap) - outline.left, -bottom)
        sheet.insert(db.CellInstArray(clipped, shift))

    with tempfile.TemporaryDirectory() as folder:
        sheet_gds = os.path.join(folder, "sheet.gds")
        options = db.SaveLayoutOptions()
        options.add_cell(sheet.cell_index())
        layout.write(sheet_gds, options)

        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(sheet_gds, True)
        if LAYER_PROPERTIES.exists():
            view.load_layer_props(str(LAYER_PROPERTIES))
        view.max_hier()
        box = sheet.dbbox().enlarged(0.5, 0.5)
        height_px = int(WIDTH_PX * box.height() / box.width())
        view.save_image_with_options(png, WIDTH_PX, height_px, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
