#!/usr/bin/env python3
"""A copy of a LEF with one pin of one macro moved: every RECT of PIN in MACRO shifted by DX um.
usage: damage_lef.py IN.lef OUT.lef MACRO PIN DX"""
import sys

src, out, macro, pin, dx = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], float(sys.argv[5])
lines, in_macro, in_pin, moved = [], False, False, 0
for line in open(src).read().splitlines(True):
    f = line.split()
    if f[:2] == ["MACRO", macro]:
        in_macro = True
    elif f[:2] == ["END", macro]:
        in_macro = False
    elif in_macro and f[:2] == ["PIN", pin]:
        in_pin = True
    elif in_pin and f[:2] == ["END", pin]:
        in_pin = False
    elif in_pin and f[:1] == ["RECT"]:
        x1, y1, x2, y2 = (float(v) for v in f[1:5])
        line = line[:line.index("RECT")] + f"RECT {x1 + dx:g} {y1:g} {x2 + dx:g} {y2:g} ;\n"
        moved += 1
    lines.append(line)
if not moved:
    sys.exit(f"damage_lef: no RECT of PIN {pin} in MACRO {macro}")
open(out, "w").write("".join(lines))
