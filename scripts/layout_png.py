"""Draw a PNG of a built GDS with the kit's layer colours."""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no {args.gds}; run make layout first")
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    if os.path.isfile(layer_file):
        view.load_layer_props(layer_file)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
