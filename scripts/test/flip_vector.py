#!/usr/bin/env python3
"""Damages a cell's views for the damage tests so that exactly one input vector's output differs while
every other vector stays right: the output bit of VECTOR flipped in a copy of the truth table, or the
Verilog model's assign XORed with VECTOR's minterm.
usage: flip_vector.py truth|model CELL_DIR DEST VECTOR
DEST/NAME/ receives the cell's truth table and Verilog model, one of them damaged."""
import re
import shutil
import sys
from pathlib import Path

what, cell_dir, dest, vector = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]
name = cell_dir.name
out = dest / name
out.mkdir(parents=True, exist_ok=True)
for suffix in (".truth", ".v"):
    shutil.copy(cell_dir / f"{name}{suffix}", out / f"{name}{suffix}")
lines = (cell_dir / f"{name}.truth").read_text().splitlines(True)
inputs = lines[0].lstrip("# ").split(" -> ")[0].split()
if not re.fullmatch(f"[01]{{{len(inputs)}}}", vector):
    sys.exit(f"{vector} is not a vector of the {len(inputs)} inputs {' '.join(inputs)}")
if what == "truth":
    rows = [l.split() for l in lines[1:]]
    flipped = ["# " + " ".join(inputs) + " -> out\n"] + [
        f"{v} {1 - int(o) if v == vector else o}\n" for v, o in rows]
    assert sum(a != b for a, b in zip(lines, flipped)) == 1, "the vector is not in the truth table once"
    (out / f"{name}.truth").write_text("".join(flipped))
else:
    minterm = " && ".join(f"{p} == 1'b{b}" for p, b in zip(inputs, vector))
    model = (cell_dir / f"{name}.v").read_text()
    damaged, n = re.subn(r"^(\s*assign Y = )(.*);$", lambda m: f"{m.group(1)}({m.group(2)}) ^ ({minterm});", model,
                         flags=re.M)
    if n != 1:
        sys.exit(f"{cell_dir / name}.v: {n} assigns of Y, not one")
    (out / f"{name}.v").write_text(damaged)
