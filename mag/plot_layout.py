"""Render the load_pair layout to a PNG with the kit's layer colours and the port labels."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/mag/load_pair.gds")
parser.add_argument("--out", default="doc/load_pair_layout.png")
parser.add_argument("--size", type=int, default=1600, help="pixels along the longer side")
parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"), help="zoom to this box in um")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("apply-text-trans", "false")
view.set_config("default-text-size", "2.5")
view.set_config("text-font", "2")
view.load_layout(args.gds, True)
view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# the generated device cells label their own terminals; only the ports are kept
layout = view.active_cellview().layout()
top = view.active_cellview().cell
for index in top.called_cells():
    for layer in layout.layer_indexes():
        layout.cell(index).shapes(layer).clear(db.Shapes.STexts)

box = top.dbbox() if not args.window else db.DBox(*args.window)
scale = args.size / max(box.width(), box.height())
width, height = round(scale * box.width()), round(scale * box.height())
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(args.out, width, height)
print(f"{args.out}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
