"""Writes the committed picture of a drawn block, doc/BLOCK_layout.png, from build/layout/BLOCK.gds.

Run by `make layout-png` with KLayout's Python module: python layout/plot_layout.py GDS PNG
"""

import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype, name, colour, dither pattern); drawn bottom first
LAYERS = [
    (64, 20, "nwell", 0x9AA8C8, 1),
    (65, 20, "diff", 0x3CB44B, 0),
    (65, 44, "tap", 0x8FD18F, 0),
    (66, 20, "poly", 0xF4A0B0, 0),
    (68, 20, "met1", 0x4363D8, 0),
    (69, 20, "met2", 0xF58231, 0),
    (70, 20, "met3", 0x911EB4, 0),
    (71, 20, "met4", 0x2AB0B0, 0),
    (89, 44, "capm", 0x808000, 3),
]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for layer, datatype, name, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    top = layout.top_cell()
    box = top.dbbox()
    # the longer side 1600 pixels
    scale = 1600 / max(box.width(), box.height())
    width = int(box.width() * scale) + 40
    height = int(box.height() * scale) + 40
    view.save_image(png, width, height)
    print(f"{png}: {top.name} {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
