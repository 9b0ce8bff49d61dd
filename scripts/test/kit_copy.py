"""A kit cell copied under one of our names, for the XOR check's cases: as it is (a copy, which the
check must find), with one shape of LAYER moved by one grid step along x (no copy: a check that skipped
LAYER would find it equal), or with LAYER's shapes dropped.
usage: kit_copy.py KIT.gds KITCELL NAME OUT.gds [move LAYER | drop LAYER]   (LAYER as layer/datatype)"""
import sys

import klayout.db as db

GRID = 5  # nm, the kit's grid

kit_gds, kit_cell, name, out = sys.argv[1:5]
layout = db.Layout()
layout.read(kit_gds)
keep = layout.cell(kit_cell)
for c in [c for c in layout.each_cell() if c.cell_index() != keep.cell_index()]:
    c.delete()
keep.name = name
if len(sys.argv) > 5:
    mode, ld = sys.argv[5], sys.argv[6]
    shapes = keep.shapes(layout.layer(*(int(v) for v in ld.split("/"))))
    if shapes.is_empty():
        sys.exit(f"kit_copy: {kit_cell} has no shapes on {ld}")
    if mode == "move":
        before = db.Region(shapes).merged()
        next(iter(shapes.each())).transform(db.Trans(GRID, 0))
        if (db.Region(shapes).merged() ^ before).is_empty():
            sys.exit(f"kit_copy: moving the first shape on {ld} leaves the layer as it was")
    elif mode == "drop":
        shapes.clear()
    else:
        sys.exit(f"kit_copy: unknown mode {mode}")
layout.write(out)
