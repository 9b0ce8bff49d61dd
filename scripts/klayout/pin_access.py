"""Pin access for the block router: every signal pin's Metal1 must hold at least two Via1 access
points (a 0.19 um via with its Metal1 enclosures, V1.c on all sides and V1.c1 on two opposite ones,
their centres far enough apart for V1.b), and Metal1 that is not a rail must keep M1.b from the cell's
left and right edges, so that a neighbour's Metal1 or a via pad at its edge keeps the spacing.
Rule values are read by rule ID from the kit's rule table.
usage: python3 pin_access.py CELL.gds RULES.json"""
import json
import sys

import klayout.db as db

gds, rules_path = sys.argv[1:3]
rules = json.load(open(rules_path))["drc_rules"]
nm = lambda rule: round(rules[rule] * 1000)
via, via_space, enc, endcap, m1_space = nm("V1_a"), nm("V1_b"), nm("V1_c"), nm("V1_c1"), nm("M1_b")

layout = db.Layout()
layout.read(gds)
cell = layout.top_cell()
metal1 = db.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
pins = db.Region(cell.begin_shapes_rec(layout.layer(8, 2))).merged()
boundary = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
labels = [s.text for s in cell.shapes(layout.layer(8, 25)).each() if s.is_text()]
rails = {"VDD", "VSS"}
failures = []


def access_centres(shape):
    """Where a via centre may go on `shape`: the shape shrunk by the via's half size plus its
    enclosures, endcaps in y or in x (one nanometre less, so that an exact fit keeps a sliver)."""
    region = db.Region(shape)
    side, end = via // 2 + enc - 1, via // 2 + endcap - 1
    return region.sized(-side, -end, 2) + region.sized(-end, -side, 2)


for label in labels:
    if label.string in rails:
        continue
    at = db.Point(label.x, label.y)
    shape = next((p for p in pins.each() if p.inside(at)), None)
    if shape is None:
        failures.append(f"PIN-0001: {label.string}: no Metal1 pin shape under its label")
        continue
    centres = access_centres(shape).merged()
    box = centres.bbox()
    # Two centres this far apart along one axis leave V1.b between the vias.
    if centres.is_empty() or max(box.width(), box.height()) + 2 < via + via_space:
        failures.append(f"PIN-0002: {label.string}: fewer than two Via1 access points on its pin")

rail_shapes = [p for p in metal1.each() if p.bbox().bottom <= boundary.bottom or p.bbox().top >= boundary.top]
for p in metal1.each():
    if p in rail_shapes:
        continue
    b = p.bbox()
    if b.left - boundary.left < m1_space or boundary.right - b.right < m1_space:
        failures.append(f"PIN-0003: Metal1 at x {b.left / 1000:.3f}..{b.right / 1000:.3f} um is closer than M1.b "
                        f"to the cell's left or right edge")

for f in failures:
    print(f)
print(f"{len(labels) - len(rails & {l.string for l in labels})} signal pins, {len(failures)} pin-access failures")
sys.exit(1 if failures else 0)
