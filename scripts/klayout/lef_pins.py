"""The library LEF against one cell's GDS: the macro's SIZE is the cell's boundary; every PIN's Metal1
is exactly the GDS pin shapes it covers, whole, and holds the pin's label; the pins together are all of
the GDS Metal1 pin shapes; the Metal1 obstruction is the rest of the cell's Metal1. Layers are taken by
name from the row template. The LEF must end with END LIBRARY (a truncated file does not) and every
line of it must be one of the statements the tool writes: a line read as something else is no proof.
usage: python3 lef_pins.py LIBRARY.lef CELL.gds ROW.json"""
import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import gds_input  # noqa: E402

NUM = r"-?[0-9]+(\.[0-9]+)?"
STATEMENTS = [re.compile(p) for p in (
    r"", r"#.*", rf"VERSION {NUM} ;", r'BUSBITCHARS "\S+" ;', r'DIVIDERCHAR "\S" ;', r"MACRO \S+",
    r"CLASS [A-Z]+( [A-Z]+)? ;", rf"ORIGIN {NUM} {NUM} ;", rf"FOREIGN \S+ {NUM} {NUM} ;",
    rf"SIZE {NUM} BY {NUM} ;", r"SYMMETRY( (X|Y|R90))+ ;", r"SITE \S+ ;", r"PIN \S+",
    r"DIRECTION (INPUT|OUTPUT|INOUT)( TRISTATE)? ;", r"USE (SIGNAL|POWER|GROUND|CLOCK) ;", r"SHAPE [A-Z]+ ;",
    r"ANTENNAMODEL OXIDE[1-4] ;", rf"ANTENNA(GATE|DIFF)AREA {NUM} LAYER \S+ ;", r"PORT", r"OBS",
    r"LAYER \S+ ;", rf"RECT {NUM} {NUM} {NUM} {NUM} ;", r"END( \S+)?")]

lef_path, gds, row_path = sys.argv[1:4]
layers = json.load(open(row_path))["layers"]
if not os.path.isfile(lef_path):
    sys.exit(f"LEF-0008: {lef_path} is missing")
lef_text = open(lef_path).read()
lef_lines = lef_text.splitlines()
if [l for l in lef_lines if l.strip()][-1:] != ["END LIBRARY"]:
    sys.exit(f"LEF-0009: {lef_path} does not end with END LIBRARY (truncated or empty)")
for number, line in enumerate(lef_lines, 1):
    if not any(p.fullmatch(" ".join(line.split())) for p in STATEMENTS):
        sys.exit(f"LEF-0010: {lef_path} line {number} does not parse: {line.strip()}")
layout, cell = gds_input.read_cell(gds, "LEF-0011", "LEF-0012")
dbu = layout.dbu


def region(layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers[layer]))).merged()


def macro(text, name):
    """{pin: Region of its Metal1 RECTs}, the Metal1 obstruction and the SIZE of MACRO NAME."""
    body = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}\n", text, re.M | re.S)
    if not body:
        sys.exit(f"LEF-0001: {name}: no MACRO in {lef_path}")
    pins, obs, size, owner, layer = {}, db.Region(), None, None, None
    for line in body.group(1).splitlines():
        f = line.split()
        if f[:1] == ["SIZE"]:
            size = (round(float(f[1]) / dbu), round(float(f[3]) / dbu))
        elif f[:1] == ["PIN"]:
            owner = pins.setdefault(f[1], db.Region())
        elif f[:1] == ["OBS"]:
            owner = obs
        elif f[:1] == ["LAYER"]:
            layer = f[1]
        elif f[:1] == ["RECT"] and owner is None:
            sys.exit(f"LEF-0010: {name}: a RECT outside every PIN and OBS: {line.strip()}")
        elif f[:1] == ["RECT"] and layer == "Metal1":
            x1, y1, x2, y2 = (round(float(v) / dbu) for v in f[1:5])
            owner.insert(db.Box(x1, y1, x2, y2))
    return {p: r.merged() for p, r in pins.items()}, obs.merged(), size


pins, obs, size = macro(lef_text, cell.name)
gds_pins, metal1 = region("Metal1.pin"), region("Metal1")
boundary = region("prBoundary").bbox()
labels = {s.text.string: db.Point(s.text.x, s.text.y) for s in cell.shapes(layout.layer(*layers["Metal1.text"])).each()
          if s.is_text()}
failures = []
if size != (boundary.width(), boundary.height()):
    failures.append(f"LEF-0002: SIZE {size} is not the boundary {boundary.width()} x {boundary.height()}")
for name in sorted(set(labels) - set(pins)):
    failures.append(f"LEF-0003: the GDS labels pin {name}, the LEF has no such PIN")
for name, shape in sorted(pins.items()):
    if name not in labels or not any(p.inside(labels[name]) for p in shape.each()):
        failures.append(f"LEF-0004: PIN {name} does not hold the GDS label {name}")
    whole = gds_pins.interacting(shape)
    if not (shape ^ whole).is_empty():
        failures.append(f"LEF-0005: PIN {name} is not the GDS pin shapes it covers ({(shape ^ whole).area() * dbu * dbu:.4f} um2 differ)")
all_pins = db.Region()
for shape in pins.values():
    all_pins += shape
if not (all_pins.merged() ^ gds_pins).is_empty():
    failures.append("LEF-0006: the PINs together are not the GDS Metal1 pin shapes")
if not (obs ^ (metal1 - gds_pins)).is_empty():
    failures.append("LEF-0007: the Metal1 OBS is not the cell's Metal1 outside its pins")
for f in failures:
    print(f"{cell.name}: {f}")
print(f"{cell.name}: {len(pins)} pins, {'FAIL' if failures else 'every pin on its GDS shape'}")
sys.exit(1 if failures else 0)
