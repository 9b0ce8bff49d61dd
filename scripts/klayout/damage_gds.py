"""Damaged copies of a cell's GDS for the damage tests (each must be caught by the check named):
  m1-spacing NET       a Metal1 bar 0.10 um beside NET's pin shape, below M1.b (DRC)
  remove-contact NET   the Cont joining NET's pin to its gate poly removed: its only contact (LVS)
  narrow-pin NET       NET's pin (Metal1 and its pin shape) narrowed by 25 nm a side: no room left for
                       a Via1 with its enclosures (pin access)
usage: python3 damage_gds.py IN.gds OUT.gds MODE NET"""
import sys

import klayout.db as db

src, dst, mode, net = sys.argv[1:5]
layout = db.Layout()
layout.read(src)
cell = layout.top_cell()
m1 = layout.layer(8, 0)
text = layout.layer(8, 25)
cont = layout.layer(6, 0)
poly = layout.layer(5, 0)
label = next(s.text for s in cell.shapes(text).each() if s.is_text() and s.text.string == net)
at = db.Point(label.x, label.y)
pin = next(p for p in db.Region(cell.begin_shapes_rec(m1)).merged().each() if p.inside(at) or p.bbox().contains(at))
box = pin.bbox()
if mode == "m1-spacing":
    gap = 100  # nm, below the 180 nm of M1.b
    cell.shapes(m1).insert(db.Box(box.right + gap, box.bottom, box.right + gap + 160, box.top))
elif mode == "remove-contact":
    gate = db.Region(cell.begin_shapes_rec(poly))
    doomed = [s for s in cell.shapes(cont).each()
              if db.Region(pin).interacting(db.Region(s.box)).count() and gate.interacting(db.Region(s.box)).count()]
    if not doomed:
        sys.exit(f"no gate contact under {net}'s pin")
    for s in doomed:
        cell.shapes(cont).erase(s)
elif mode == "narrow-pin":
    for layer in (m1, layout.layer(8, 2)):
        shapes = db.Region(cell.begin_shapes_rec(layer)).merged()
        mine = shapes.interacting(db.Region(pin))
        cell.shapes(layer).clear()
        cell.shapes(layer).insert((shapes - mine) + mine.sized(-25, 0, 2))
else:
    sys.exit(f"unknown mode {mode}")
layout.write(dst)
