#!/usr/bin/env python3
"""A copy of a LEF with one macro damaged, for the LEF pin check's cases:
  move PIN DX          every RECT of PIN shifted by DX um
  wider DX             the SIZE DX um wider
  swap PIN:OTHER       the two PINs' names exchanged (each keeps its shapes)
  rename PIN:NEW       PIN named NEW
  drop OWNER X1 Y1 X2 Y2
                       the RECTs of OWNER (a PIN's name, or OBS) that lie within the box (um) dropped
usage: damage_lef.py IN.lef OUT.lef MACRO MODE ARG..."""
import sys

src, out, macro, mode, *args = sys.argv[1:]
names = {}
if mode == "swap":
    a, b = args[0].split(":")
    names = {a: b, b: a}
elif mode == "rename":
    a, b = args[0].split(":")
    names = {a: b}
elif mode == "drop":
    x_lo, y_lo, x_hi, y_hi = (float(v) for v in args[1:5])
elif mode not in ("move", "wider"):
    sys.exit(f"damage_lef: unknown mode {mode}")
lines, in_macro, owner, changed = [], False, None, 0
for line in open(src).read().splitlines(True):
    f = line.split()
    indent = line[:len(line) - len(line.lstrip())]
    if f[:2] == ["MACRO", macro]:
        in_macro = True
    elif f[:2] == ["END", macro]:
        in_macro = False
    elif in_macro and f[:1] in (["PIN"], ["OBS"]):
        owner = f[1] if f[0] == "PIN" else "OBS"
        if owner in names:
            line, changed = f"{indent}PIN {names[owner]}\n", changed + 1
    elif in_macro and owner in names and f == ["END", owner]:
        line = f"{indent}END {names[owner]}\n"
    elif in_macro and mode == "wider" and f[:1] == ["SIZE"]:
        line, changed = f"{indent}SIZE {float(f[1]) + float(args[0]):g} BY {f[3]} ;\n", changed + 1
    elif in_macro and mode in ("move", "drop") and f[:1] == ["RECT"] and owner == args[0]:
        x1, y1, x2, y2 = (float(v) for v in f[1:5])
        if mode == "move":
            dx = float(args[1])
            line, changed = f"{indent}RECT {x1 + dx:g} {y1:g} {x2 + dx:g} {y2:g} ;\n", changed + 1
        elif mode == "drop" and x_lo <= x1 and x2 <= x_hi and y_lo <= y1 and y2 <= y_hi:
            line, changed = "", changed + 1
    lines.append(line)
if not changed:
    sys.exit(f"damage_lef: {mode} {' '.join(args)} changes nothing in MACRO {macro}")
open(out, "w").write("".join(lines))
