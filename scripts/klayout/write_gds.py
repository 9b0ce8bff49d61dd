"""Writes a cell's GDS from the geometry the tool generated (NAME.geom.json) through klayout.db.
Metal1 and Metal2 of each net are written merged (the tool has closed each net's metal, and the LEF
holds the same shapes); pin nets get their Metal1 on the pin layer and a label on the text layer, as the
kit's cells do.
usage: python3 write_gds.py NAME.geom.json NAME.gds"""
import json
import os
import sys

import klayout.db as db

geom_path, gds_path = sys.argv[1], sys.argv[2]
g = json.load(open(geom_path))
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(g["cell"])
index = {name: layout.layer(ld[0], ld[1]) for name, ld in g["layers"].items()}

metal = {}  # (layer, net) -> Region
for layer, net, x1, y1, x2, y2 in g["shapes"]:
    box = db.Box(x1, y1, x2, y2)
    if layer in ("Metal1", "Metal2"):
        metal.setdefault((layer, net), db.Region()).insert(box)
    else:
        cell.shapes(index[layer]).insert(box)

labels = {text for text, _, _ in g["labels"]}
for layer, net in sorted(metal):
    region = metal[(layer, net)].merged()
    cell.shapes(index[layer]).insert(region)
    if layer == "Metal1" and net in labels:
        cell.shapes(index["Metal1.pin"]).insert(region)
for text, x, y in g["labels"]:
    cell.shapes(index["Metal1.text"]).insert(db.Text(text, db.Trans(x, y)))

tmp = gds_path + ".tmp"
opts = db.SaveLayoutOptions()
opts.write_context_info = False
layout.write(tmp, opts)
os.replace(tmp, gds_path)
