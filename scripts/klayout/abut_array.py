"""Abutment array for DRC: every cell of ours next to every other and next to the kit's inv_1,
nand2_1, fill_1 and decap_4 (every ordered pair side by side at least once: one walk through all
pairs, so that each cell stands in the sequence once per possible neighbour rather than twice), in
rows of the row height whose odd rows are mirrored to share rails and wells with the row below, as a
placer lays them.
With --no-mirror every row is placed upright, which the kit's cells do not allow (shared wells and
rails need the mirror): the damage case that the DRC of the array must catch.
usage: abut_array.py [--no-mirror] OUT.gds KIT.gds OUR.gds..."""
import sys

import klayout.db as db

KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1", "sg13g2_decap_4"]
ROW_HEIGHT = 3780  # nm, the kit's row
CELLS_PER_ROW = 24

args = sys.argv[1:]
mirror_odd_rows = args[0] != "--no-mirror"
if not mirror_odd_rows:
    args = args[1:]
out, kit_gds, ours = args[0], args[1], args[2:]
layout = db.Layout()
layout.read(kit_gds)
names = list(KIT_NEIGHBOURS)
for path in ours:
    part = db.Layout()
    part.read(path)
    top = part.top_cell()
    layout.create_cell(top.name).copy_tree(top)
    names.append(top.name)
array = layout.create_cell("abut_array")
boundary = layout.layer(189, 4)


def width(name):
    return db.Region(layout.cell(name).begin_shapes_rec(boundary)).bbox().width()




def every_pair(names):
    """A walk through the complete directed graph with loops on `names` that takes every edge (a, b)
    once (Hierholzer): consecutive names in it are each ordered pair exactly once."""
    unused = {a: list(reversed(names)) for a in names}
    stack, walk = [names[0]], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


sequence = every_pair(names)
for row_start in range(0, len(sequence), CELLS_PER_ROW):
    row = row_start // CELLS_PER_ROW
    x = 0
    for name in sequence[row_start:row_start + CELLS_PER_ROW]:
        mirrored = mirror_odd_rows and row % 2 == 1
        trans = db.Trans(db.Trans.M0, x, (row + 1) * ROW_HEIGHT) if mirrored else db.Trans(x, row * ROW_HEIGHT)
        array.insert(db.CellInstArray(layout.cell(name).cell_index(), trans))
        x += width(name)
for c in list(layout.top_cells()):
    if c.name != "abut_array" and c.name not in names:
        layout.prune_cell(c.cell_index(), -1)
layout.write(out)
print(f"abut_array: {len(sequence)} placements of {len(names)} cells in {(len(sequence) + CELLS_PER_ROW - 1) // CELLS_PER_ROW} rows")
