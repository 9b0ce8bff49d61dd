"""Pin access for the block router: every signal pin's Metal1 must hold at least two Via1 access
points (a Via1 with its Metal1 enclosures, V1.c on all sides and V1.c1 on two opposite ones, their
centres far enough apart for V1.b), at least one of them with room for the via's Metal2 pad (Mn.b from
the cell's own Metal2, which the LEF makes an obstruction, and V1.b from its Via1), and Metal1 that is
not a rail must keep M1.b from the cell's left and right edges, so that a neighbour's Metal1 or a via
pad at its edge keeps the spacing. A cell without a boundary or without a signal pin label fails: it
would prove nothing. Rule values by rule ID (scripts/lib/rules.py).
usage: python3 pin_access.py CELL.gds TECH_DIR"""
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import gds_input  # noqa: E402
import rules as kit_rules  # noqa: E402

gds, tech_dir = sys.argv[1:3]
rules = kit_rules.load(tech_dir)
via, via_space, m1_space, m2_space = rules["V1_a"], rules["V1_b"], rules["M1_b"], rules["Mn_b"]
half, m1_pads, m2_pads = kit_rules.via1(rules)

layout, cell = gds_input.read_cell(gds, "PIN-0005", "PIN-0006")
region = lambda layer, datatype: db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()
metal1, pins, metal2, via1 = region(8, 0), region(8, 2), region(10, 0), region(19, 0)
boundary = region(189, 4).bbox()
labels = [s.text for s in cell.shapes(layout.layer(8, 25)).each() if s.is_text()]
rails = {"VDD", "VSS"}
if boundary.empty():
    sys.exit(f"PIN-0008: {cell.name} has no boundary (prBoundary): its edges are unknown")
if not [l for l in labels if l.string not in rails]:
    sys.exit(f"PIN-0007: {cell.name} has no signal pin label: no pin to check")
failures = []


def disc(radius):
    """a disc of 64 vertices on the circle (never wider than the rule: an exact fit stays legal)"""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])


def grown(shapes, x, y, space):
    """where a centre puts a box of half extents (x, y) closer than `space` to `shapes`, and 1 nm
    further, as the access centres reach 1 nm past where a centre may go: a centre exactly `space` away
    keeps their 1 nm sliver, one 1 nm closer keeps none"""
    return shapes.sized(x, y, 2).minkowski_sum(disc(space)) if not shapes.is_empty() else db.Region()


# Centres that put a via's cut too close to the cell's Via1, or its Metal2 pad (in both ways it may
# turn) too close to the cell's Metal2.
blocked = grown(via1, half, half, via_space) + \
    (grown(metal2, *m2_pads[0], m2_space) & grown(metal2, *m2_pads[1], m2_space))


def access_centres(shape):
    """Where a via centre may go on `shape`: the shape shrunk by the Metal1 pad's half extents, in
    either way it turns (one nanometre less, so that an exact fit keeps a sliver)."""
    return sum((db.Region(shape).sized(-(x - 1), -(y - 1), 2) for x, y in m1_pads), db.Region()).merged()


for label in labels:
    if label.string in rails:
        continue
    at = db.Point(label.x, label.y)
    shape = next((p for p in pins.each() if p.inside(at)), None)
    if shape is None:
        failures.append(f"PIN-0001: {label.string}: no Metal1 pin shape under its label")
        continue
    centres = access_centres(shape)
    box = centres.bbox()
    # Two centres this far apart along one axis leave V1.b between the vias (the centres' region is 1 nm
    # wider on each side than where a centre may go).
    if centres.is_empty() or max(box.width(), box.height()) - 2 < via + via_space:
        failures.append(f"PIN-0002: {label.string}: fewer than two Via1 access points on its pin")
    elif (centres - blocked).is_empty():
        failures.append(f"PIN-0004: {label.string}: no Via1 on its pin clears the cell's Metal2 (Mn.b) and Via1 (V1.b)")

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
