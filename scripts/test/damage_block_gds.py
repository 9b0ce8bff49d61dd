"""A clip of the routed block's final GDS for the block's DRC cases, with one Metal1 bar added beside
the block's own Metal1: the kit's DRC of the clip takes a third of the whole block's.
The clip keeps, whole (nothing cut, as a cut shape would break width and enclosure rules), every
instance and top-level shape that overlaps a window 5 um around the first of our cells (fsg_*, by name
and place), and every top-level shape touching a kept via; the top cell keeps the block's name.
The bar (M1.a wide, 0.6 um long: above M1.d's area; clear of all other Metal1 by M1.b, Euclidean, as the
deck measures) faces the first edge of the clip's Metal1 (its shapes by lower left corner) that leaves
room for it:
  m1-inside   the bar exactly M1.b from that Metal1 (must pass)
  m1-spacing  the bar one grid step closer than M1.b (one M1.b violation)
usage: python3 damage_block_gds.py IN.gds OUT.gds TECH_DIR MODE
BLK-0091 an unknown mode, BLK-0092 no cell of ours in IN.gds, BLK-0093 no room for the bar."""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import rules as kit_rules  # noqa: E402

src, out, tech, mode = sys.argv[1:5]
margin = 5000  # nm: the window's margin around our cell
if mode not in ("m1-inside", "m1-spacing"):
    sys.exit(f"BLK-0091: unknown mode {mode}")
rules = kit_rules.load(tech)
width, space, grid, length = rules["M1_a"], rules["M1_b"], rules["grid"], 600

layout = db.Layout()
layout.read(src)
top = layout.top_cell()
ours = sorted((i for i in top.each_inst() if i.cell.name.startswith("fsg_")),
              key=lambda i: (i.cell.name, i.bbox().left, i.bbox().bottom))
if not ours:
    sys.exit(f"BLK-0092: no instance of our cells in {src}")
window = ours[0].bbox().enlarged(margin, margin)
vias = [i.bbox() for i in top.each_inst() if i.bbox().overlaps(window) and i.cell.name.startswith("VIA")]
for inst in [i for i in top.each_inst() if not i.bbox().overlaps(window)]:
    inst.delete()
for layer in layout.layer_indexes():
    shapes = top.shapes(layer)
    for s in [s for s in shapes.each() if not s.bbox().overlaps(window)
              and not any(s.bbox().touches(v) for v in vias)]:
        shapes.erase(s)
# The cells no longer placed go with the instances (the GDS keeps one top cell).
for cell in [c for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
    layout.prune_cell(cell.cell_index(), -1)

m1 = layout.layer(8, 0)
metal = db.Region(top.begin_shapes_rec(m1)).merged()
inner = window.enlarged(-1000, -1000)


def bar_beside(edge):
    """The bar facing EDGE on either side, where it leaves room both M1.b and one grid step closer
    (both modes place it alike): (box at M1.b, the step toward the edge); else None."""
    vertical = edge.dx() == 0
    if (abs(edge.dy()) if vertical else abs(edge.dx())) < length:
        return None
    x, y = edge.p1.x, edge.p1.y
    mid = ((edge.p1.y + edge.p2.y) if vertical else (edge.p1.x + edge.p2.x)) // 2 // grid * grid
    for side in (1, -1):
        near, far = (space, space + width) if side > 0 else (-space - width, -space)
        box = (db.Box(x + near, mid - length // 2, x + far, mid + length // 2) if vertical
               else db.Box(mid - length // 2, y + near, mid + length // 2, y + far))
        step = db.Vector(-side * grid, 0) if vertical else db.Vector(0, -side * grid)
        moved = box.moved(step)
        # Spacing measured as the deck measures it (Euclidean, against every Metal1 of the clip, the
        # faced polygon's other edges included): none under M1.b at M1.b, the faced edge alone a step closer.
        if (all(inner.contains(b.p1) and inner.contains(b.p2) and (metal & db.Region(b)).is_empty()
                for b in (box, moved))
                and db.Region(box).separation_check(metal, space).count() == 0
                and db.Region(moved).separation_check(metal, space).count() == 1):
            return box, step
    return None


for polygon in sorted(metal.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
    found = next((b for b in map(bar_beside, polygon.each_edge()) if b), None)
    if found:
        break
else:
    sys.exit(f"BLK-0093: no room for a Metal1 bar in the clip {window} of {src}")
bar, step = found
if mode == "m1-spacing":
    bar = bar.moved(step)
top.shapes(m1).insert(bar)
layout.write(out)
print(f"{out}: the block's clip {window} (nm), a Metal1 bar {bar} {space - (grid if mode == 'm1-spacing' else 0)} nm "
      "from its Metal1")
