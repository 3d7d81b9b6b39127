import argparse
import os

import klayout.lay as lay

LIMIT_BYTES = 150 * 1024


def main():
    parser = argparse.ArgumentParser(description="PNG plot of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell, by default the layout's own")
    options = parser.parse_args()
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    try:
        index = view.load_layout(options.gds, True)
    except RuntimeError as error:
        raise SystemExit(f"layout_plot: {options.gds}: unreadable layout ({error})")
    if options.cell:
        cell = view.cellview(index).layout().cell(options.cell)
        if cell is None:
            raise SystemExit(f"layout_plot: {options.gds}: no cell named {options.cell}")
        view.cellview(index).cell = cell
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Shrink the image until the file fits in the limit
    box = view.cellview(index).cell.dbbox()
    for width in (1000, 800, 640, 480, 360):
        height = max(1, int(round(width * box.height() / max(box.width(), 1e-9))))
        view.save_image_with_options(options.png, width, height, 0, 1, 0,
                                     box.enlarged(0.02 * box.width(), 0.02 * box.height()), False)
        if os.path.getsize(options.png) < LIMIT_BYTES:
            print(f"{options.png}: {width} x {height} pixels, {os.path.getsize(options.png)} bytes")
            return
    os.remove(options.png)
    raise SystemExit(f"layout_plot: {options.png}: no size under {LIMIT_BYTES} bytes")


if __name__ == "__main__":
    main()
