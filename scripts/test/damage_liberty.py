#!/usr/bin/env python3
"""A Liberty copy with one cell damaged, for the cases the Liberty checks must catch.
usage: damage_liberty.py IN.lib CELL OUT.lib DAMAGE
  halve-fall       every value of every cell_fall table of CELL halved (the re-simulation check)
  last-digit       the first value of CELL's first cell_rise table one unit up in its last printed digit
                   (the regeneration check: the least change it must see)
  one-arc          every value of the timing tables under CELL's second `when` 1 % up, every other arc
                   kept (the regeneration check: one arc of one cell wrong)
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


def last_digit(body):
    m = re.search(r"cell_rise \([^)]*\) \{.*?values \( \\\n\s*\"(" + NUMBER + ")", body, re.S)
    if not m:
        return body
    text = m.group(1)
    mantissa = text.split("e")[0].split("E")[0]
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    exponent = int(re.split("[eE]", text)[1]) if re.search("[eE]", text) else 0
    return body[:m.start(1)] + f"{float(text) + 10 ** (exponent - decimals):.5g}" + body[m.end(1):]


def one_arc(body):
    whens = [m.start() for m in re.finditer(r"timing \(\) \{", body)]
    with_when = [w for w in whens if re.match(r"timing \(\) \{[^}]*?when :", body[w:], re.S)]
    if len(with_when) < 2:
        return body
    start = with_when[1]
    end = body.index("\n      }\n", start)
    group = re.sub(r"values \(.*?\);", lambda v: re.sub(NUMBER, lambda x: f"{float(x.group(0)) * 1.01:.5g}", v.group(0)),
                   body[start:end], flags=re.S)
    return body[:start] + group + body[end:]


def negative_power(body):
    m = re.search(r"fall_power \([^)]*\) \{.*?values \( \\\n\s*\"(" + NUMBER + ")", body, re.S)
    return body[:m.start(1)] + "-1e-06" + body[m.end(1):] if m else body


def drop_power_when(body):
    return re.sub(r"(internal_power \(\) \{\n\s*related_pin : \"\w+\";\n)\s*when : \"[^\"]*\";\n", r"\1", body)


def cut_in_cell(body):
    """Up to the middle line of the group: the rest of the file goes with it (see below)."""
    lines = body.splitlines(True)
    return "".join(lines[:len(lines) // 2])


DAMAGES = {"halve-fall": halve_fall, "last-digit": last_digit, "one-arc": one_arc, "negative-power": negative_power, "drop-power-when": drop_power_when,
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
