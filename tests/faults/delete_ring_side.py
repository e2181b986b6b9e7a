# Deliberate test bug: this build step cuts the top side out of the
# guard ring of one built cell, on every layer the ring is drawn on. The ring
# check must fail on the damaged cell. It is run only on a copy of the project.
# With a cell name it damages that cell inside a block's GDS, such as the
# input pair that the OTA holds.
# ----------------------------------------------------------------------------
# delete_ring_side.py        cut one side out of a built ring
# ----------------------------------------------------------------------------

import sys

import klayout.db as kdb

RING_LAYERS = [(1, 0), (8, 0), (6, 0), (14, 0)]   # Activ, Metal1, Cont, pSD
BAND = 300


def main(gds, name=None):
    layout = kdb.Layout()
    layout.read(gds)
    cell = layout.cell(name) if name else layout.top_cells()[0]
    if cell is None:
        sys.exit(f"{gds}: no cell {name}")
    activ = kdb.Region(cell.begin_shapes_rec(layout.find_layer(1, 0))).merged()
    rings = [p for p in activ.each() if p.holes() == 1]
    if len(rings) != 1:
        sys.exit(f"{gds}: expected one ring, found {len(rings)}")
    outer = rings[0].bbox()
    cut = kdb.Region(kdb.Box(outer.left + BAND, outer.top - BAND, outer.right - BAND, outer.top))
    for layer, datatype in RING_LAYERS:
        index = layout.find_layer(layer, datatype)
        shapes = kdb.Region(cell.shapes(index))
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes - cut)
    layout.write(gds)


if __name__ == "__main__":
    main(*sys.argv[1:3])
