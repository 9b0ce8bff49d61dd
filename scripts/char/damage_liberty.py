#!/usr/bin/env python3
"""A Liberty copy with one cell damaged, for the cases the Liberty checks must catch.
usage: damage_liberty.py IN.lib CELL OUT.lib DAMAGE
  halve-fall       every value of every cell_fall table of CELL halved (the re-simulation check)
  negative-power   the first value of CELL's first fall_power table made -1e-06, just below zero (the power check)
  drop-power-when  CELL's internal_power groups without their `when` (the power check)"""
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


DAMAGES = {"halve-fall": halve_fall, "negative-power": negative_power, "drop-power-when": drop_power_when}

if len(sys.argv) != 5 or sys.argv[4] not in DAMAGES:
    sys.exit(__doc__)
src, cell, dst, damage = sys.argv[1:5]
text = open(src).read()
start = text.index(f"  cell ({cell}) {{")
end = text.find("\n  cell (", start + 1)
end = len(text) if end < 0 else end
body = DAMAGES[damage](text[start:end])
if body == text[start:end]:
    sys.exit(f"damage_liberty: {damage} changed nothing in {cell}")
open(dst, "w").write(text[:start] + body + text[end:])
