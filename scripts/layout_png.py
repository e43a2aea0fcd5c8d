#!/usr/bin/env python3
"""Picture of a drawn cell from its GDS, captioned with the file it came from."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

CAPTION_LAYER = db.LayerInfo(1000, 0)


def caption_text(layout, gds):
    top = layout.top_cell()
    box = top.dbbox()
    return f"{top.name}, {box.width():.1f} x {box.height():.1f} um, from {gds}"


def add_caption(layout, text):
    """Caption as polygons under the cell."""
    top = layout.top_cell()
    box = top.dbbox()
    generator = db.TextGenerator.default_generator()
    height = box.width() / 70
    region = generator.text(text, layout.dbu, height / generator.dheight())
    shift = db.Trans(db.Vector(int(box.left / layout.dbu), int((box.bottom - 2.5 * height) / layout.dbu)))
    layer = layout.layer(CAPTION_LAYER)
    top.shapes(layer).insert(region.transformed(shift))


def render(layout, layers, png, width):
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(layers)
    caption = lay.LayerPropertiesNode()
    caption.source = f"{CAPTION_LAYER.layer}/{CAPTION_LAYER.datatype}@1"
    caption.fill_color = 0xffffff
    caption.frame_color = 0xffffff
    caption.dither_pattern = 0
    view.insert_layer(view.end_layers(), caption)
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400, help="pixels")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    layers = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            print(f"layout_png: {path}: no such file", file=sys.stderr)
            return 1

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"layout_png: {args.gds}: {error}", file=sys.stderr)
        return 1
    if len(layout.top_cells()) != 1 or layout.top_cell().dbbox().empty():
        print(f"layout_png: {args.gds}: not one drawn top cell", file=sys.stderr)
        return 1

    add_caption(layout, caption_text(layout, args.gds))
    render(layout, layers, args.png, args.width)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
