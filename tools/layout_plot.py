"""Front-end layout picture"""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/klayout/tech/sky130A.lyp"
# the labels go on the met2 pin text layer, which the kit's palette shows
LABEL_LAYER = (69, 5)
PIXELS = 800
# margins around the block for the labels, in um, with the part names of the left column on the left
MARGIN = 28.0
LEFT_MARGIN = 80.0
ROW = 7.0


def pins(top, layout):
    """Port labels of the top cell as {name: (x, y)} in um."""
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y)
    return found


def pin_labels(found, box):
    """Label text and position of each pin, the DAC bits as one, staggered along each edge."""
    bits = sorted(name for name in found if name.startswith("dac") and name[3:].isdigit())
    labels = [(name, found[name]) for name in found if name not in bits]
    if bits:
        xs = [found[name][0] for name in bits]
        labels.append((f"{bits[0]}-{bits[-1]}" if len(bits) > 1 else bits[0],
                       (sum(xs) / len(xs), found[bits[0]][1])))
    placed = []
    edges = {"bottom": [], "top": [], "left": [], "right": []}
    for name, (x, y) in labels:
        distances = {"bottom": y - box.bottom, "top": box.top - y, "left": x - box.left, "right": box.right - x}
        edges[min(distances, key=distances.get)].append((x, y, name))
    for edge, items in edges.items():
        for order, (x, y, name) in enumerate(sorted(items)):
            row = order % 3
            if edge == "bottom":
                placed.append((name, x, box.bottom - ROW * (1.6 + row)))
            elif edge == "top":
                placed.append((name, x, box.top + ROW * (0.5 + row)))
            elif edge == "left":
                placed.append((name, box.left - MARGIN * 0.6, y))
            else:
                placed.append((name, box.right + 2.0, y))
    return placed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/rx_frontend.gds")
    parser.add_argument("--out", default="doc/img/rx_frontend_layout.png")
    parser.add_argument("--pixels", type=int, default=PIXELS)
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
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()
    found = pins(top, layout)
    if not found:
        sys.exit("layout_plot: the top cell carries no pin labels")

    # replace the pin texts, which print over each other, by one label layer
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            cell.shapes(index).clear(db.Shapes.STexts)
    label = layout.layer(*LABEL_LAYER)
    shapes = top.shapes(label)
    for name, x, y in pin_labels(found, box):
        shapes.insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    for inst in top.each_inst():
        part = inst.dbbox()
        if part.left < box.center().x - box.width() / 4:
            spot = db.DVector(box.left - LEFT_MARGIN + 2.0, part.center().y + ROW)
        else:
            spot = db.DVector(part.center().x, box.top + ROW * 0.5)
        shapes.insert(db.DText(inst.cell.name, db.DTrans(spot)))
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#ffffff")
    view.set_config("grid-show-ruler", "false")

    # frame the block with room for the labels
    frame = db.DBox(box.left - LEFT_MARGIN, box.bottom - MARGIN, box.right + MARGIN, box.top + MARGIN)
    view.zoom_box(frame)
    height = max(1, round(arguments.pixels * frame.height() / frame.width()))

    # write a small picture
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), arguments.pixels, height)
    print(f"layout_plot: wrote {out} ({box.width():.1f} by {box.height():.1f} um, {arguments.pixels} by "
          f"{height} pixels)")


if __name__ == "__main__":
    main()
