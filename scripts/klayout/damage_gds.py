"""Damaged copies of a cell's GDS for the damage tests (each must be caught by the check named):
  m1-spacing NET       a Metal1 bar 0.10 um beside NET's pin shape, below M1.b (DRC)
  remove-contact NET   the Cont joining NET's pin to its gate poly removed: its only contact (LVS)
  narrow-pin NET       NET's pin (Metal1 and its pin shape) narrowed by 25 nm a side: no room left for
                       a Via1 with its enclosures (pin access)
  swap-labels NET:OTHER  the two pins' labels exchanged: the layout computes the function with the
                       two inputs swapped (extraction and simulation)
  cut-inner -          the largest Metal1 wire of an inner node (one carrying no label) in the PMOS
                       half removed: the node falls apart into its diffusion pieces (extraction and
                       simulation). The PMOS half, since a wire between NMOS stack fingers often
                       only parallels diffusion they share.
  metal2-window NET:UNDER TECH_DIR
                       Metal2 over NET's pin (its Metal1 shapes), but for a hole that leaves room for
                       one Via1 at the top of its labelled bar, its Metal2 pad (turned along x) UNDER nm
                       closer than Mn.b to the Metal2 (pin access; 0: an exact fit)
  remove-labels -      every label removed: no pin left to check (pin access)
  remove-boundary -    the boundary (prBoundary) removed: the cell's edges unknown (pin access)
  unpin-label NET      NET's pin shape (Metal1.pin) removed, its Metal1 and label kept (pin access)
  two-vias NET:UNDER TECH_DIR
                       NET's pin shape cut down to the bottom of its labelled bar, just long enough for
                       two Via1 Metal1 pads (endcaps above and below) V1.b apart, less UNDER nm (pin
                       access; 0: an exact fit)
  edge-metal1 UNDER TECH_DIR
                       a Metal1 bar (M1.a wide, at the cell's mid height) UNDER nm closer than M1.b to
                       the cell's right edge (pin access; 0: an exact fit)
  activ-edge GAP       the Activ nearest the cell's right edge (a device's, not the rails' tie)
                       extended to GAP nm from that edge: clean in the cell alone, it comes below
                       Act.b of a neighbour's Activ closer than Act.b - GAP to its left edge (abutment)
usage: python3 damage_gds.py IN.gds OUT.gds MODE NET [TECH_DIR]"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import rules as kit_rules  # noqa: E402

src, dst, mode, net = sys.argv[1:5]
layout = db.Layout()
layout.read(src)
cell = layout.top_cell()
m1 = layout.layer(8, 0)
text = layout.layer(8, 25)
cont = layout.layer(6, 0)
poly = layout.layer(5, 0)
labels = [s for s in cell.shapes(text).each() if s.is_text()]


def pin_of(name):
    label = next(s.text for s in labels if s.text.string == name)
    at = db.Point(label.x, label.y)
    return next(p for p in db.Region(cell.begin_shapes_rec(m1)).merged().each()
                if p.inside(at) or p.bbox().contains(at))


if mode == "swap-labels":
    a, b = net.split(":")
    for s in labels:
        t = s.text
        if t.string in (a, b):
            t.string = b if t.string == a else a
            s.text = t
elif mode == "cut-inner":
    points = [db.Point(s.text.x, s.text.y) for s in labels]
    half = cell.bbox().center().y
    inner = [p for p in db.Region(cell.begin_shapes_rec(m1)).merged().each()
             if not any(p.inside(at) for at in points) and p.bbox().center().y > half]
    if not inner:
        sys.exit("no inner node has Metal1 in the PMOS half")
    remaining = db.Region(cell.begin_shapes_rec(m1)) - db.Region(max(inner, key=lambda p: p.area()))
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(remaining)
elif mode == "m1-spacing":
    box = pin_of(net).bbox()
    gap = 100  # nm, below the 180 nm of M1.b
    cell.shapes(m1).insert(db.Box(box.right + gap, box.bottom, box.right + gap + 160, box.top))
elif mode == "remove-contact":
    pin = pin_of(net)
    gate = db.Region(cell.begin_shapes_rec(poly))
    doomed = [s for s in cell.shapes(cont).each()
              if db.Region(pin).interacting(db.Region(s.box)).count() and gate.interacting(db.Region(s.box)).count()]
    if not doomed:
        sys.exit(f"no gate contact under {net}'s pin")
    for s in doomed:
        cell.shapes(cont).erase(s)
elif mode == "narrow-pin":
    pin = pin_of(net)
    for layer in (m1, layout.layer(8, 2)):
        shapes = db.Region(cell.begin_shapes_rec(layer)).merged()
        mine = shapes.interacting(db.Region(pin))
        cell.shapes(layer).clear()
        cell.shapes(layer).insert((shapes - mine) + mine.sized(-25, 0, 2))
elif mode == "metal2-window":
    name, under = net.split(":")
    rules = kit_rules.load(sys.argv[5])
    _, m1_pads, m2_pads = kit_rules.via1(rules)
    pin = pin_of(name)
    label = next(s.text for s in labels if s.text.string == name)
    # The labelled bar: the pin's Metal1 in the column of its label; the via's Metal1 pad ends at its top.
    column = (db.Region(pin) & db.Region(db.Box(label.x - 1, pin.bbox().bottom, label.x + 1, pin.bbox().top))).merged()
    bar = next(p for p in column.each() if p.bbox().contains(db.Point(label.x, label.y)))
    m1_y = next(y for x, y in m1_pads if y > x)  # the Metal1 pad with its endcaps above and below
    m2_x, m2_y = next(p for p in m2_pads if p[0] > p[1])  # the Metal2 pad turned along x
    cx, cy = label.x, bar.bbox().top - m1_y
    gap = rules["Mn_b"] - int(under)
    hole = db.Box(cx - m2_x - gap, cy - m2_y - gap, cx + m2_x + gap, cy + m2_y + gap)
    cell.shapes(layout.layer(10, 0)).insert(db.Region(pin) - db.Region(hole))
elif mode == "remove-labels":
    cell.shapes(text).clear()
elif mode == "remove-boundary":
    cell.shapes(layout.layer(189, 4)).clear()
elif mode in ("unpin-label", "two-vias"):
    name = net.split(":")[0]
    label = next(s.text for s in labels if s.text.string == name)
    pin_layer = layout.layer(8, 2)
    shapes = db.Region(cell.begin_shapes_rec(pin_layer)).merged()
    mine = next(p for p in shapes.each() if p.inside(db.Point(label.x, label.y)))
    rest = shapes - db.Region(mine)
    if mode == "two-vias":
        rules = kit_rules.load(sys.argv[5])
        pad_x, pad_y = next(p for p in kit_rules.via1(rules)[1] if p[1] > p[0])
        # The labelled bar: the pin shape in the column of its label; two pads stacked from its bottom.
        column = (db.Region(mine) & db.Region(db.Box(label.x - 1, mine.bbox().bottom, label.x + 1, mine.bbox().top)))
        bottom = next(p for p in column.merged().each() if p.bbox().contains(db.Point(label.x, label.y))).bbox().bottom
        cut = db.Box(label.x - pad_x, bottom, label.x + pad_x,
                     bottom + 2 * pad_y + rules["V1_a"] + rules["V1_b"] - int(net.split(":")[1]))
        if not (db.Region(cut) - db.Region(mine)).is_empty() or not cut.contains(db.Point(label.x, label.y)):
            sys.exit(f"two vias' pads do not fit {name}'s pin under its label")
        rest += db.Region(cut)
    cell.shapes(pin_layer).clear()
    cell.shapes(pin_layer).insert(rest)
elif mode == "edge-metal1":
    rules = kit_rules.load(sys.argv[5])
    edge = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
    right = edge.right - rules["M1_b"] + int(net)
    mid = edge.center().y
    cell.shapes(m1).insert(db.Box(right - rules["M1_a"], mid - rules["M1_a"], right, mid + rules["M1_a"]))
elif mode == "activ-edge":
    activ = layout.layer(1, 0)
    edge = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
    devices = [p for p in db.Region(cell.begin_shapes_rec(activ)).merged().each() if p.bbox().width() < edge.width()]
    last = max(devices, key=lambda p: p.bbox().right)
    side = next(e for e in last.each_edge() if e.p1.x == e.p2.x == last.bbox().right)
    cell.shapes(activ).insert(db.Box(side.p1.x, min(side.p1.y, side.p2.y), edge.right - int(net), max(side.p1.y, side.p2.y)))
else:
    sys.exit(f"unknown mode {mode}")
layout.write(dst)
