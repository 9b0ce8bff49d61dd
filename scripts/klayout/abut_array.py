"""Abutment array for DRC: every cell of ours next to every other and next to the kit's inv_1,
nand2_1, fill_1 and decap_4 (every ordered pair side by side once: one walk through all pairs, so
that each cell stands in the sequence once per possible neighbour rather than twice), in
rows of the row height whose odd rows are mirrored to share rails and wells with the row below, as a
placer lays them.
usage: abut_array.py OUT.gds KIT.gds OUR.gds...
ABT-0001 a GDS of the list missing, ABT-0002 one that does not read (or a kit GDS without one of the
neighbours, a cell without a boundary), ABT-0003 no cell of ours given: no array is written."""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import gds_input  # noqa: E402

KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1", "sg13g2_decap_4"]
ROW_HEIGHT = 3780  # nm, the kit's row
CELLS_PER_ROW = 24

out, kit_gds, ours = sys.argv[1], sys.argv[2], sys.argv[3:]
if not ours:
    sys.exit("ABT-0003: no cell of ours given: the array would hold the kit's cells alone")
layout = gds_input.read(kit_gds, "ABT-0001", "ABT-0002")
lacking = [name for name in KIT_NEIGHBOURS if not layout.has_cell(name)]
if lacking:
    sys.exit(f"ABT-0002: {kit_gds} lacks {' '.join(lacking)}")
names = list(KIT_NEIGHBOURS)
for path in ours:
    part, top = gds_input.read_cell(path, "ABT-0001", "ABT-0002")
    layout.create_cell(top.name).copy_tree(top)
    names.append(top.name)
array = layout.create_cell("abut_array")
boundary = layout.layer(189, 4)


def width(name):
    return db.Region(layout.cell(name).begin_shapes_rec(boundary)).bbox().width()


narrow = [name for name in names if width(name) <= 0]
if narrow:
    sys.exit(f"ABT-0002: no boundary (189/4) in {' '.join(narrow)}: its neighbour's place is unknown")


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
# Each row begins with the cell that ended the row before, so that the pair the row break parts stands
# side by side too.
rows = [sequence[start:start + CELLS_PER_ROW] for start in range(0, len(sequence) - 1, CELLS_PER_ROW - 1)]
for row, cells in enumerate(rows):
    x = 0
    for name in cells:
        mirrored = row % 2 == 1
        trans = db.Trans(db.Trans.M0, x, (row + 1) * ROW_HEIGHT) if mirrored else db.Trans(x, row * ROW_HEIGHT)
        array.insert(db.CellInstArray(layout.cell(name).cell_index(), trans))
        x += width(name)
for c in list(layout.top_cells()):
    if c.name != "abut_array" and c.name not in names:
        layout.prune_cell(c.cell_index(), -1)
layout.write(out)
print(f"abut_array: {sum(map(len, rows))} placements of {len(names)} cells in {len(rows)} rows")
