"""No cell of ours may equal a kit cell: our cell's Activ, GatPoly and Metal1 are XORed with those of
every kit cell of the same width; an empty XOR on all three layers means a copy.
  xor_kit.py CELL.gds KIT.gds            check (exit 1 naming the kit cell that is equal)
  xor_kit.py --copy KITCELL NAME KIT.gds OUT.gds
                                         write kit cell KITCELL renamed NAME (the damage test's copy)"""
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)


def region(layout, cell, ld):
    return db.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged()


def width(layout, cell):
    return region(layout, cell, BOUNDARY).bbox().width()


if sys.argv[1] == "--copy":
    kit_cell, name, kit_gds, out = sys.argv[2:6]
    layout = db.Layout()
    layout.read(kit_gds)
    keep = layout.cell(kit_cell)
    for c in [c for c in layout.each_cell() if c.cell_index() != keep.cell_index()]:
        c.delete()
    keep.name = name
    layout.write(out)
    sys.exit(0)

ours_gds, kit_gds = sys.argv[1:3]
ours = db.Layout()
ours.read(ours_gds)
top = ours.top_cell()
kit = db.Layout()
kit.read(kit_gds)
w = width(ours, top)
compared = 0
for cell in kit.each_cell():
    if cell.bbox().empty() or width(kit, cell) != w:
        continue
    compared += 1
    if all((region(ours, top, ld) ^ region(kit, cell, ld)).is_empty() for ld in LAYERS.values()):
        print(f"XOR-0001: {top.name} equals the kit's {cell.name} on Activ, GatPoly and Metal1")
        sys.exit(1)
print(f"{top.name}: differs from all {compared} kit cells of width {w / 1000:.2f} um")
