#!/usr/bin/env python3
"""A Liberty copy with one cell damaged, for the cases the Liberty checks must catch.
usage: damage_liberty.py IN.lib CELL OUT.lib DAMAGE
  halve-fall       every value of every cell_fall table of CELL halved (the re-simulation check)
  negative-power   the first value of CELL's first fall_power table made -1e-06, just below zero (the power check)
  drop-power-when  CELL's internal_power groups without their `when` (the power check)
  drop-cell        CELL's group removed, the other cells kept (the read check's cell list)
  cut-in-cell      the file cut short in the middle of CELL's group (a truncated file)
  garble           a line that does not parse put before CELL's group"""
import re
import sys

NUMBER = r"-?\d+\.?\d*(?:[eE][-+]?\d+)?"


def halve_fall(body):
    def halve(m):
        return re.sub(NUMBER, lambda v: f"{float(v.group(0)) / 2:.5g}", m.group(0))
    return re.sub(r"cell_fall \([^)]*\) \{.*?values \(.*?\);", lambda m: re.sub(
        r"values \(.*?\);", halve, m.group(0), flags=re.S), body, flags=re.S)


def negative_power(body):
    m = re.search(r"fall_power \([^)]*\) \{.*?values \( \\\n\s*\"(" + NUMBER + ")", body, re.S)
    return body[:m.start(1)] + "-1e-06" + body[m.end(1):] if m else body


def drop_power_when(body):
    return re.sub(r"(internal_power \(\) \{\n\s*related_pin : \"\w+\";\n)\s*when : \"[^\"]*\";\n", r"\1", body)


def cut_in_cell(body):
    """Up to the middle line of the group: the rest of the file goes with it (see below)."""
    lines = body.splitlines(True)
    return "".join(lines[:len(lines) // 2])


DAMAGES = {"halve-fall": halve_fall, "negative-power": negative_power, "drop-power-when": drop_power_when,
           "drop-cell": lambda body: "", "cut-in-cell": cut_in_cell,
           "garble": lambda body: "  this line does not parse\n" + body}

if len(sys.argv) != 5 or sys.argv[4] not in DAMAGES:
    sys.exit(__doc__)
src, cell, dst, damage = sys.argv[1:5]
text = open(src).read()
start = text.index(f"  cell ({cell}) {{")
# The cell's group ends where the next cell's begins, the last one's before the library's closing brace.
end = text.find("\n  cell (", start + 1) + 1 or text.rindex("}")
body = DAMAGES[damage](text[start:end])
if body == text[start:end]:
    sys.exit(f"damage_liberty: {damage} changed nothing in {cell}")
# A file cut short ends inside the cell's group.
open(dst, "w").write(text[:start] + body + ("" if damage == "cut-in-cell" else text[end:]))
