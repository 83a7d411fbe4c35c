"""Plots build/layout/rf_column.gds into doc/rf_column_layout.png, run as klayout -zz -r layout/plot_column.py."""
import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
PIECES = 3  # the tall column is cut into pieces shown side by side, bottom piece on the left

layout = pya.Layout()
layout.read(str(ROOT / "build" / "layout" / "rf_column.gds"))
column = layout.cell("rf_column")
box = column.bbox()
height = (box.height() + PIECES - 1) // PIECES
sheet = layout.create_cell("sheet")
for piece in range(PIECES):
    clip = layout.clip(column.cell_index(), pya.Box(box.left, box.bottom + piece * height,
                                                    box.right, box.bottom + (piece + 1) * height))
    offset = pya.Vector(piece * box.width() * 3 // 2, -piece * height)
    sheet.insert(pya.CellInstArray(clip, pya.Trans(offset)))

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.active_cellview().cell = sheet
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "rf_column_layout.png"), 600, 1300)
