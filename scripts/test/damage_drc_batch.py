"""Damage for the cells' DRC in one batch (drc_batch.py), each to be caught by a cell's verdict:
  between BATCH.gds BOXES.json OUT.gds
      a Metal1 bar narrower than M1.a midway between the batch's first two cells' boxes, in no cell's
      box: a violation that no cell can be named for (DRC-0009)
  no-tie CELL.gds OUT.gds
      the cell's substrate tie (its Activ in pSD outside NWell, under no gate) removed: its NMOS Activ
      then has no pSD tie within LU.b's 20 um but a neighbour's in a batch whose cells stood closer
      than that (DRC-0002: LU.b)
usage: damage_drc_batch.py MODE ARGS..."""
import json
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL, METAL1 = (1, 0), (5, 0), (14, 0), (31, 0), (8, 0)
mode = sys.argv[1]
layout = db.Layout()
if mode == "between":
    batch_gds, boxes_json, out = sys.argv[2:5]
    boxes = [entry["box"] for entry in json.load(open(boxes_json))["cells"].values() if "box" in entry]
    if len(boxes) < 2:
        sys.exit(f"{boxes_json} places fewer than two cells: no gap between cells to plant in")
    layout.read(batch_gds)
    top = layout.top_cell()
    # On the kit's 5 nm grid, so that the bar breaks M1.a alone: 0.10 um wide (M1.a: 0.16 um), 1 um long.
    x = round((boxes[0][2] + boxes[1][0]) / 2, 1)
    y = round((boxes[0][1] + boxes[0][3]) / 2, 1)
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(x - 0.05, y - 0.5, x + 0.05, y + 0.5))
elif mode == "no-tie":
    cell_gds, out = sys.argv[2:4]
    layout.read(cell_gds)
    top = layout.top_cell()
    region = {ld: db.Region(top.begin_shapes_rec(layout.layer(*ld))) for ld in (ACTIV, GATPOLY, PSD, NWELL)}
    ties = region[ACTIV].interacting(region[PSD]).not_interacting(region[NWELL]).not_interacting(region[GATPOLY])
    if ties.is_empty():
        sys.exit(f"{cell_gds} has no substrate tie to remove")
    kept = region[ACTIV] - ties  # before the layer is cleared: the regions read it
    top.shapes(layout.layer(*ACTIV)).clear()
    top.shapes(layout.layer(*ACTIV)).insert(kept)
else:
    sys.exit(__doc__)
layout.write(out)
