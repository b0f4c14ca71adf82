# =============================================================================
# plot_core.py   generates the picture of the drawn core
# =============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

CELLS   = ["ridspa_stack", "ridspa_switch"]
COMBINED = "build/layout/ridspa_core.gds"
PICTURE = sys.argv[1] if len(sys.argv) > 1 else "doc/core_layout.png"

# Both cells side by side in one layout
core = db.Layout()
core.dbu = 0.001
top = core.create_cell("ridspa_core")
x = 0
for name in CELLS:
    source = db.Layout()
    source.read(f"build/layout/{name}.gds")
    cell = core.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + 20000
core.write(COMBINED)

view = lay.LayoutView()
view.load_layout(COMBINED, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PICTURE, 900, 560)
