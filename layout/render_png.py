"""Render a drawn cell's GDS to a small PNG for the documents."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern
LAYERS = [
    ((31, 0), "#c8e6c9", 1),
    ((1, 0), "#2e7d32", 0),
    ((14, 0), "#ffcc80", 2),
    ((5, 0), "#d32f2f", 0),
    ((128, 0), "#7b1fa2", 0),
    ((8, 0), "#1565c0", 2),
    ((10, 0), "#f9a825", 2),
    ((30, 0), "#00838f", 2),
    ((50, 0), "#6d4c41", 2),
    ((67, 0), "#9e9e9e", 3),
    ((36, 0), "#ef6c00", 3),
    ((126, 0), "#5d4037", 3),
    ((134, 0), "#455a64", 3),
]


def main(source, target, largest=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    scale = largest / max(box.width(), box.height())
    view.zoom_box(box)
    view.save_image(target, round(box.width() * scale), round(box.height() * scale))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_png.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
