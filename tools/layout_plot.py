"""Front-end layout picture"""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/rx_frontend.gds")
    parser.add_argument("--out", default="doc/img/rx_frontend_layout.png")
    parser.add_argument("--pixels", type=int, default=900)
    arguments = parser.parse_args()
    gds = pathlib.Path(arguments.gds)
    if not gds.is_file():
        sys.exit(f"layout_plot: {gds} is missing (run make layout)")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"layout_plot: {LAYER_PROPERTIES} is missing")

    # load and show every layer of the kit's palette
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    height = max(1, round(arguments.pixels * box.height() / box.width()))

    # write a small picture
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), arguments.pixels, height)
    print(f"layout_plot: wrote {out} ({box.width():.1f} by {box.height():.1f} um)")


if __name__ == "__main__":
    main()
