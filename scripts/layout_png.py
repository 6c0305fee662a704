import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) < 3:
        sys.exit("usage: layout_png.py OUT.png CELL.gds...")
    output, sources = arguments[0], arguments[1:]
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # SIDE BY SIDE
    # Each cell goes in as an instance, 10 um right of the one before
    layout = db.Layout()
    top = layout.create_cell("readchan_cells")
    x = 0.0
    for path in sources:
        if not os.path.isfile(path):
            sys.exit(f"layout_png.py: no {path}")
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0

    # PICTURE
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("readchan_cells")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 900, 700)


if __name__ == "__main__":
    main(sys.argv[1:])
