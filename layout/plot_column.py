"""Render a drawn block to a PNG in the PDK's colours. The defaults show the column's periphery
and its first three cells."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# drawn layers only, since implants and markers clutter the picture
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=300)
    parser.add_argument("--height", type=int, default=1889)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        default=[-2.7, -22.0, 2.7, 12.0])
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    for node in view.each_layer():
        info = (node.source_layer, node.source_datatype)
        node.visible = info in SHOWN
    view.zoom_box(db.DBox(*args.window))
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
