# ------------------------------------------------------------
# plot_layout.py  render the core slice layout to a PNG
# ------------------------------------------------------------

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS file to a PNG with the kit's layer colours.")
    parser.add_argument("gds", nargs="?", default="build/layout/core_slice.gds")
    parser.add_argument("png", nargs="?", default="doc/core_slice_layout.png")
    parser.add_argument("--width", type=int, default=2400, help="image width in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the slice's aspect ratio, with a small margin for the frame
    box = view.active_cellview().cell.dbbox()
    height = max(100, int(args.width * box.height() / box.width() * 1.08))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
