"""No cell of ours may equal a kit cell. Our cell is compared with every kit cell, each with its
boundary's lower left at the origin: it equals one when the two boundaries are the same and the XOR of
their Activ, GatPoly and Metal1 is empty. Every kit cell, not only those of our cell's width: a width
no kit cell has would otherwise compare nothing.
usage: python3 xor_kit.py CELL.gds KIT.gds   (exit 1 naming the kit cell that is equal)"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import gds_input  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)


def at_origin(layout, cell):
    """(boundary box, {layer: merged Region}) of `cell`, moved so that its boundary starts at the origin"""
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    shift = db.Trans(-boundary.left, -boundary.bottom)
    return (boundary.transformed(shift),
            {name: db.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged().transformed(shift)
             for name, ld in LAYERS.items()})


ours_gds, kit_gds = sys.argv[1:3]
ours, top = gds_input.read_cell(ours_gds, "XOR-0002", "XOR-0003")
kit = gds_input.read(kit_gds, "XOR-0002", "XOR-0003")
boundary, layers = at_origin(ours, top)
# An empty layer XORs empty with every kit cell that lacks it too: a comparison without it proves nothing.
for name, shapes in [("prBoundary", db.Region(boundary))] + list(layers.items()):
    if shapes.is_empty():
        sys.exit(f"XOR-0004: {top.name} has no shapes on {name}")
compared = 0
for cell in kit.each_cell():
    kit_boundary, kit_layers = at_origin(kit, cell)
    if kit_boundary.empty():
        continue  # not a placeable cell (e.g. a sub-cell)
    compared += 1
    if kit_boundary == boundary and all((layers[n] ^ kit_layers[n]).is_empty() for n in LAYERS):
        print(f"XOR-0001: {top.name} equals the kit's {cell.name} on its boundary, Activ, GatPoly and Metal1")
        sys.exit(1)
if compared == 0:
    sys.exit(f"XOR-0005: {kit_gds} has no cell with a boundary: {top.name} was compared with nothing")
print(f"{top.name}: differs from all {compared} kit cells")
