"""Cells placed apart in one GDS for one run of the kit's DRC deck, and each cell's placed box for
drc_verdict.py, which names every violation by the box it lies in.
usage: python3 drc_batch.py OUT.gds BOXES.json CELL.gds...
Each cell is a flat copy of its own GDS's top cell, in one row, its bounding box GAP_UM from its
neighbour's. A cell that cannot be placed is left out of the GDS and recorded in BOXES.json with its
reason, so that its verdict fails while the others are checked: DRC-0005 its GDS missing, DRC-0006 one
that does not read, holds not exactly one top cell, a top cell not named as the file, or no shape.
BOXES.json: {"top": TOP, "gap_um": GAP_UM, "cells": {NAME: {"box": [left, bottom, right, top]} (um) or
{"error": "DRC-000N: ..."}}}."""
import json
import os
import sys
from pathlib import Path

import klayout.db as db

TOP = "drc_batch"
# No rule of the deck may relate shapes of two cells. The farthest any rule of the deck reaches on the
# layers that cells draw is the latch-up rules' 20 um (LU.b: N+Activ in PWell with no pSD tie within
# LU_b = 20 um, the tie sized by 20 um; LU.a: the same within NWell, sg13g2_maximal.drc), which
# damage-drc-batch-tie-removed holds the batch to; the widest spacing in the kit's rule table is LBE.d's
# 150 um (LBE to EdgeSeal); its larger values are widths, areas, ratios, density windows (not run) and
# counts per chip (npn13G2.bR's emitters: no gap parts those, and no cell draws an npn). 200 um is
# beyond every spacing.
GAP_UM = 200

out_gds, out_boxes, paths = sys.argv[1], sys.argv[2], sys.argv[3:]
batch = db.Layout()
batch.dbu = 0.001
top = batch.create_cell(TOP)
gap = round(GAP_UM / batch.dbu)
cells = {}
x = 0


def read(path, name):
    """(the GDS's layout, its top cell, None) or (None, None, why it cannot be placed)"""
    if not os.path.isfile(path):
        return None, None, f"DRC-0005: {path} is missing: {name} is not checked"
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:  # a truncated or garbled GDS
        return None, None, f"DRC-0006: {path} does not read ({str(e).splitlines()[0] if str(e) else type(e).__name__})"
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        return None, None, f"DRC-0006: {path} holds top cells {' '.join(c.name for c in tops) or '(none)'}, not {name} alone"
    if tops[0].bbox().empty():
        return None, None, f"DRC-0006: {path} holds no shape: {name} would be checked as nothing"
    return layout, tops[0], None


for path in paths:
    name = Path(path).stem
    layout, cell, error = read(path, name)
    if error:
        cells[name] = {"error": error}
        continue
    placed = batch.create_cell(name)
    placed.copy_tree(cell)
    box = placed.bbox()
    top.insert(db.CellInstArray(placed.cell_index(), db.Trans(x - box.left, 0)))
    box = box.moved(x - box.left, 0)
    cells[name] = {"box": [round(v * batch.dbu, 6) for v in (box.left, box.bottom, box.right, box.top)]}
    x = box.right + gap
# Flat, as each cell's GDS is: the deck's deep mode then has one cell to work through rather than one per
# placed cell (the extra rules' deck took 46 s on the 54 cells placed as instances, 9 s flat).
top.flatten(True)
batch.write(out_gds)
lines = [f" {json.dumps(name)}: {json.dumps(entry)}" for name, entry in cells.items()]
Path(out_boxes).write_text(f'{{"top": "{TOP}", "gap_um": {GAP_UM}, "cells": {{\n' + ",\n".join(lines) + "\n}}\n")
print(f"drc_batch: {sum('box' in c for c in cells.values())} of {len(cells)} cells placed in {out_gds}")
