# ----------------------------------------------------------------------------
# plot_layout.py   a built cell's layout, as PNG
# ----------------------------------------------------------------------------
"""Render a cell's GDS with KLayout's default layer colours.

    $PYTHON_EXE doc/plot_layout.py GDS OUT_PNG [--size PIXELS]

Run with the Python that has the klayout module.
"""

import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(prog="plot_layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
