"""Diagnosis of the block router's pin access (DRT-0073): can a Via1 land on each signal pin at all,
given the cell's own Metal2? The router reaches a Metal1 pin only through Via1 (the flow's lowest
routing layer is Metal2), so the via's Metal1 enclosure must lie on the pin, or reach beyond it only
where it keeps M1_b from the macro's other Metal1, and its Metal2 pad must keep Metal2 spacing from
every Metal2 obstruction of the macro (the LEF makes all of a cell's Metal2 OBS, whatever its net). Read from the library LEF, which is what the router sees; tracks are ignored,
so a pin reported here is blocked wherever the cell is placed: a lower bound. OpenROAD's router tries
fewer via positions (on tracks, the pin's centre, the enclosure against the pin's edges) and, on the
library of December 2026, also failed fsg_o21ai_2 B1, fsg_o31ai_2 B1 and fsg_o311ai_2 A2, whose only
legal vias stand past the pin's end; the router's DRT-0073 is the verdict.
Rule values by rule ID from the kit's table: V1_a (cut), V1_c / V1_c1 (Metal1 enclosure, endcap), M1_b,
Mn_b (Metal2 spacing, Euclidean at corners), Mn_c (Metal2 enclosure); the pad's endcap is V1_c1, as
in the tech LEF's vias.
usage: python3 via_access.py RULES.json LIBRARY.lef  (exit 1 when a pin has no via position)"""
import json
import math
import sys

import klayout.db as db

rules = json.load(open(sys.argv[1]))["drc_rules"]
nm = lambda rule: round(rules[rule] * 1000)
half = nm("V1_a") // 2
m1_side, m1_end = half + nm("V1_c"), half + nm("V1_c1")
m2_side, m2_end = half + nm("Mn_c"), half + nm("V1_c1")
space, m1_space = nm("Mn_b"), nm("M1_b")


def disc(radius):
    """a disc (64 vertices on the circle: never wider than the rule)"""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])


# {macro: {"pins": {signal pin: Region of its Metal1}, "m1": {pin or OBS: Region of Metal1},
#          "m2": Region of Metal2 OBS}}
macros = {}
macro = pin = layer = None
obs = False
for line in open(sys.argv[2]):
    w = line.split()
    if not w:
        continue
    if w[0] == "MACRO":
        macro, obs = w[1], False
        macros[macro] = {"pins": {}, "m1": {"OBS": db.Region()}, "m2": db.Region()}
    elif w[0] == "PIN" and macro:
        pin = w[1]
        macros[macro]["pins"][pin] = macros[macro]["m1"][pin] = db.Region()
    elif w[0] == "USE" and pin and w[1] not in ("SIGNAL", "SIGNAL;"):
        del macros[macro]["pins"][pin]
    elif w[0] == "OBS":
        obs = True
    elif w[0] == "LAYER":
        layer = w[1]
    elif w[0] == "RECT" and macro:
        box = db.Box(*(round(float(v) * 1000) for v in w[1:5]))
        if obs and layer == "Metal2":
            macros[macro]["m2"].insert(box)
        elif layer == "Metal1":
            macros[macro]["m1"]["OBS" if obs else pin].insert(box)
    elif w[0] == "END" and len(w) > 1 and w[1] == pin:
        pin = None

blocked = []
for macro in sorted(macros):
    m2 = macros[macro]["m2"].merged()
    for name, metal1 in macros[macro]["pins"].items():
        ok = False
        # where the via's Metal1 may lie: on the pin, or M1_b clear of the macro's other Metal1
        others = db.Region()
        for owner, region in macros[macro]["m1"].items():
            if owner != name:
                others += region
        around = db.Region(metal1.bbox().enlarged(2000, 2000))
        allowed = (metal1 + (around - others.merged().minkowski_sum(disc(m1_space - 1)))).merged()
        for m1x, m1y in ((m1_side, m1_end), (m1_end, m1_side)):
            # via centres on the pin (as the router's access points are) whose Metal1 enclosure
            # lies there (one nanometre kept for exact fits)
            centres = allowed.sized(-(m1x - 1), -(m1y - 1), 2) & metal1.merged()
            for m2x, m2y in ((m2_side, m2_end), (m2_end, m2_side)):
                # centres whose Metal2 pad keeps the spacing from the macro's Metal2
                keep_out = m2.minkowski_sum(db.Box(-m2x + 1, -m2y + 1, m2x - 1, m2y - 1)).minkowski_sum(disc(space - 1))
                ok = ok or not (centres - keep_out).is_empty()
        if not ok:
            blocked.append(f"BLK-0030: {macro} {name}: no Via1 on the pin clears the macro's Metal2")
print("\n".join(blocked) if blocked else f"{len(macros)} macro(s): every signal pin takes a Via1")
sys.exit(1 if blocked else 0)
