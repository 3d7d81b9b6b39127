import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LIMIT_BYTES = 150 * 1024
WIDTHS = (1000, 800, 640, 480, 360)


def layer_properties():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, png, cell_name=None):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_plot: {gds}: no such file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        raise SystemExit(f"layout_plot: {gds}: unreadable layout ({error})")
    layout = view.cellview(index).layout()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise SystemExit(f"layout_plot: {gds}: no cell named {cell_name}")
        view.cellview(index).cell = cell
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.zoom_fit()

    # Shrink the image until the file fits in the limit
    box = view.cellview(index).cell.dbbox()
    for width in WIDTHS:
        height = max(1, int(round(width * box.height() / max(box.width(), 1e-9))))
        view.save_image_with_options(png, width, height, 0, 1, 0, box.enlarged(0.02 * box.width(), 0.02 * box.height()), False)
        if os.path.getsize(png) < LIMIT_BYTES:
            return width, height, os.path.getsize(png)
    os.remove(png)
    raise SystemExit(f"layout_plot: {png}: no size under {LIMIT_BYTES} bytes")


def main():
    parser = argparse.ArgumentParser(description="PNG plot of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell, by default the layout's own")
    options = parser.parse_args()
    width, height, size = plot(options.gds, options.png, options.cell)
    print(f"{options.png}: {width} x {height} pixels, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
