#!/usr/bin/env python3
"""Picture of drawn cells side by side"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {1, 5, 8, 10, 30, 31, 36, 50, 67, 126}
TITLE_LAYER = (1000, 0)
SPACING = 8.0


def gather(paths):
    """One layout that holds every cell, side by side, each titled with its name."""
    layout = db.Layout()
    layout.dbu = 0.001
    figure = layout.create_cell("figure")
    x = 0.0
    for path in paths:
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            sys.exit(f"error: cannot read {path}: {str(error).splitlines()[0]}")
        tops = list(source.each_top_cell())
        if len(tops) != 1:
            sys.exit(f"error: {path} has {len(tops)} top cells")
        cell = layout.create_cell(source.cell(tops[0]).name)
        cell.copy_tree(source.cell(tops[0]))
        box = cell.dbbox()
        figure.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        title = db.DText(cell.name, x + box.width() / 2, -4.0)
        title.halign, title.size = db.HAlign.HAlignCenter, 4.0
        figure.shapes(layout.layer(*TITLE_LAYER)).insert(title)
        print(f"placed {cell.name} from {path}, {box.width():.1f} um by {box.height():.1f} um")
        x += box.width() + SPACING
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    layout = gather(arguments.gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "4")
    view.show_layout(layout, False)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN and layer.source_datatype == 0

    # Show the titles on a layer of their own
    title = lay.LayerPropertiesNode()
    title.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}"
    title.fill_color = title.frame_color = 0x000000
    view.insert_layer(view.end_layers(), title)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect so that nothing is cut
    box = layout.top_cell().dbbox()
    height = int(arguments.width * box.height() / box.width()) + 40
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"wrote {arguments.png}, {arguments.width} by {height} pixels, {arguments.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
