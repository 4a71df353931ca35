import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# nwell, diff, tap, poly, rpm, li, m1 to m4 and their vias (m4 is the macro's wiring only)
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (86, 20), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)}
GAP_UM = 3.0


def main(out, paths):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0
    for path in paths:
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - cell.bbox().left, 0)))
        x += cell.bbox().width() + int(GAP_UM / layout.dbu)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = top.bbox()
    view.save_image(out, 1200, max(400, min(1200, round(1200 * box.height() / box.width()))))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py OUT.png CELL.gds [CELL.gds ...]")
    main(sys.argv[1], sys.argv[2:])
