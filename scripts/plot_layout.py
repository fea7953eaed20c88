"""Draw a GDS layout as a PNG for the documentation, in the PDK's KLayout layer colours.

Usage: plot_layout.py LAYOUT.gds IMAGE.png [--size PIXELS]
Run it with $PYTHON_EXE, which has the klayout module. make doc/cdac_layout.png draws the DAC.
"""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout")
    parser.add_argument("image")
    parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
    args = parser.parse_args()

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.layout, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(args.image, args.size, args.size, 0, 0, 0, view.box(), False)


if __name__ == "__main__":
    main()
