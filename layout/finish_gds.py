# =============================================================================
# finish_gds.py   kit layers that Magic leaves out of the GDS
# =============================================================================

import sys

import klayout.db as db

POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
NBULAY    = (32, 0)
RECOG     = (99, 31)
TEXT      = (63, 0)


def finish(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    # EXTBlock over every rppd body
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            region = db.Region(cell.begin_shapes_rec(polyres))
            if region.is_empty():
                sys.exit(f"{path}: {cell.name} has no poly resistor")
            cell.shapes(extblock).insert(region)

    # The KLayout deck names an isolbox by a diode marker and a text on
    # its nBuLay. The marker stays off the well taps, which it would hide.
    top = layout.top_cell()
    wells = db.Region(top.begin_shapes_rec(layout.layer(*NBULAY))).merged()
    for well in wells.each():
        box = well.bbox()
        corner = db.Box(box.left + 800, box.bottom + 800, box.left + 1200, box.bottom + 1000)
        top.shapes(layout.layer(*RECOG)).insert(corner)
        top.shapes(layout.layer(*TEXT)).insert(db.Text("isolbox", db.Trans(corner.center())))

    layout.write(path)


for gds in sys.argv[1:]:
    finish(gds)
