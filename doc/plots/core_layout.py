"""Draws doc/plots/core_layout.png from build/layout/core.gds."""

import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]

# (layer, datatype), name, colour; drawn bottom up
LAYERS = [
    ((64, 20), "nwell", 0xB9DDB4),
    ((65, 20), "diff", 0x3C9A3C),
    ((66, 20), "poly", 0xD0312D),
    ((68, 20), "met1", 0x2F6FD0),
    ((69, 20), "met2", 0xD257A0),
    ((70, 20), "met3", 0x1FB5B5),
    ((89, 44), "capm", 0x7A4FB8),
    ((71, 20), "met4", 0xE69A00),
    ((72, 20), "met5", 0x6B6B6B),
]
HATCHED = {"met3", "capm", "met4", "met5"}


def main(gds=ROOT / "build/layout/core.gds", png=ROOT / "doc/plots/core_layout.png"):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if name in HATCHED else 0
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 560, 820)
    print(png)


if __name__ == "__main__":
    main(*[pathlib.Path(arg) for arg in sys.argv[1:]])
