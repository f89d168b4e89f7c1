#!/usr/bin/env python3
# Layout plot

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top (the kit's other layers stay hidden)
SHOWN = {
    "NWell": (31, 0),
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}


def main():
    parser = argparse.ArgumentParser(description="Render build/layout/CELL.gds to doc/CELL_layout.png")
    parser.add_argument("cell")
    parser.add_argument("--width", type=int, default=640, help="image width in pixels")
    args = parser.parse_args()

    gds = os.path.join("build", "layout", args.cell + ".gds")
    png = os.path.join("doc", args.cell + "_layout.png")
    if not os.path.exists(gds):
        sys.exit(f"layout_png: {gds} not found, run make {gds} first")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView(True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # Hide every layer but the drawn ones and their labels
    wanted = set(SHOWN.values())
    for node in view.each_layer():
        layer = (node.source_layer, node.source_datatype)
        node.visible = layer in wanted or (layer[0], 0) in wanted and node.source_datatype == 25
        if layer == SHOWN["NWell"]:
            node.dither_pattern = 1

    # Keep only the top cell's labels (the ports)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in [shape for shape in shapes.each(db.Shapes.STexts)]:
                shapes.erase(text)

    # Size the image to the cell's aspect ratio
    box = top.dbbox().enlarged(3.0, 1.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box)

    print(f"layout_png: {gds}, {top.name} {box.width():.2f} x {box.height():.2f} um, {args.width} x {height} px")
    os.makedirs("doc", exist_ok=True)
    view.save_image_with_options(png, args.width, height, 0, 2, 0, box, False)
    print(f"layout_png: wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
