#!/usr/bin/env python3
"""A Liberty copy with one cell's fall delay halved (the damage the re-simulation check must catch):
every value of every cell_fall table of CELL.
usage: damage_liberty.py IN.lib CELL OUT.lib"""
import re
import sys

src, cell, dst = sys.argv[1:4]
text = open(src).read()
start = text.index(f"  cell ({cell}) {{")
end = text.find("\n  cell (", start + 1)
end = len(text) if end < 0 else end


def halve(m):
    return re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda v: f"{float(v.group(0)) / 2:.5g}", m.group(0))


body = re.sub(r"cell_fall \([^)]*\) \{.*?values \(.*?\);", lambda m: re.sub(
    r"values \(.*?\);", halve, m.group(0), flags=re.S), text[start:end], flags=re.S)
if body == text[start:end]:
    sys.exit(f"no cell_fall table in {cell}")
open(dst, "w").write(text[:start] + body + text[end:])
