# ------------------------------------------------------------------
# plot_core.py   picture of the drawn core cells
# ------------------------------------------------------------------

# out and cells come from klayout -rd (make plot)

import pya

GAP = 20.0
WIDTH = 900
HEIGHT = 700

combined = pya.Layout()
combined.dbu = 0.001
top = combined.create_cell("layout_core")

offset = 0.0
for path in cells.split():
    source = pya.Layout()
    source.read(path)
    cell = combined.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    shift = pya.DCplxTrans(offset - box.left, -box.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))
    offset += box.width() + GAP

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(combined)
view.cellview(index).cell_name = "layout_core"
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)
