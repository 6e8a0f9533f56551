import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                      "sg13g2.lyp")
WIDTH = 700
TEXT = (63, 0)

# FLOORPLAN
# Lower left corner of each cell in the hold core, in um. The capacitor's top-plate bus runs
# along its upper edge. The hold switch sits on it with held and node leaving its lower edge,
# the reset switch beside held, and the ramp source to the left.
FLOORPLAN = {
    "hold_capacitor": (0.0, 0.0),
    "ramp_source": (2.0, 214.0),
    "hold_switch": (80.0, 198.0),
    "reset_switch": (124.0, 198.5),
}


def assemble():
    """The drawn cells at their places, each named above its corner."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hold_core")
    texts = layout.layer(*TEXT)
    boxes = {}
    for name, (x, y) in FLOORPLAN.items():
        path = os.path.join(GDS, name + ".gds")
        if not os.path.exists(path):
            continue
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        # Only the port labels are kept; the PCells' own annotations clutter the picture.
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype != 2:
                shapes = cell.shapes(index)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        box = cell.dbbox().moved(x, y)
        top.shapes(texts).insert(db.DText(name, db.DTrans(box.left, box.top + 2.0)))
        boxes[name] = box
    return layout, top, boxes


def snapshot(view, box, height):
    view.zoom_box(box.enlarged(4.0, 8.0))  # room for the cell names above the cells
    return view.get_pixels_with_options(WIDTH, height)


def main(output):
    layout, top, boxes = assemble()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(LAYERS)
    view.max_hier()

    # PANELS
    # The whole floorplan, and under it the ramp source at a readable scale.
    panels = [snapshot(view, top.dbbox(), WIDTH)]
    if "ramp_source" in boxes:
        panels.append(snapshot(view, boxes["ramp_source"], 260))
    picture = lay.PixelBuffer(WIDTH, sum(panel.height() for panel in panels))
    row = 0
    for panel in panels:
        for y in range(panel.height()):
            for x in range(WIDTH):
                picture.set_pixel(x, row + y, panel.pixel(x, y))
        row += panel.height()
    picture.write_png(output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "hold_core.png"))
