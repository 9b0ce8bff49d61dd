#!/usr/bin/env python3
"""Calibration: the characterization's benches on the kit's own cells (their CDL, as the kit's Liberty was
made from), at tt, against the kit's Liberty. Every measured value is compared with the kit's, and per
entry type the median of the absolute relative differences must stay within its bound (BOUNDS).

  calibrate.py measure WORK OUT.json KITCELL...
      measures every arc (7x7, every sensitizing state), the pin capacitances, the internal energies and
      the leakage of each kit cell into OUT.json (one process per arc, JOBS at a time).
  calibrate.py compare MEASURED.json [REPORT.md]
      per entry type the median and the largest difference from the kit's Liberty; fails (CHR-0040) when
      a median is past its bound. A measurement that could not be compared fails with its own ID:
      missing or empty (CHR-0042), not JSON (CHR-0043), an entry type without its values in a cell or in
      all (CHR-0044).
"""
import functools
import json
import os
import re
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "lib"))
import liberty  # noqa: E402
from run_info import run_line  # noqa: E402
from characterize import KIT_LIB, measure_arc, measure_cell, sensitizing  # noqa: E402

CORNER = "tt"
KIT_CDL = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
# Median of |ours / kit's - 1| over every value of the entry type, per entry type.
# Each bound sits above the median reached (make calibrate; reports/calibration.md) by less than a tenth
# of itself, so that the case just inside a bound (0.9 of it) is still reachable on either side.
BOUNDS = {"delay": 0.02, "transition": 0.025, "capacitance": 0.08, "internal_power": 0.22, "leakage": 0.045}
ENTRIES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
           "internal_power": ("rise_power", "fall_power")}


def point_key(key):
    """Where a Liberty table's value sits in a measured point: internal power is measured as energy."""
    return key.replace("_power", "_energy")


def fail(msg):
    sys.exit(f"calibrate: {msg}")


def holds(expr: str, values: dict) -> bool:
    """A Liberty boolean (!, *, &, +, |, parentheses) under VALUES (name -> 0/1)."""
    py = re.sub(r"\b(\w+)\b", lambda m: str(values[m.group(1)]) if m.group(1) in values else m.group(1), expr)
    py = py.replace("!", " not ").replace("*", " and ").replace("&", " and ").replace("+", " or ").replace("|", " or ")
    return bool(eval(py, {}, {}))  # the kit's expressions: names replaced by 0/1 above


def kit_cell_dir(kit, name: str, work: Path) -> Path:
    """WORK/NAME with NAME.truth (from the kit's Liberty function, inputs in the Liberty's pin order) and
    NAME.cdl (the cell's subcircuit from the kit's CDL)."""
    cell = liberty.cell(kit, name)
    inputs = [p.args[0] for p in cell.find("pin") if p.attrs["direction"] == "input"]
    out = next(p for p in cell.find("pin") if p.attrs["direction"] == "output")
    d = work / name
    d.mkdir(parents=True, exist_ok=True)
    lines = [f"# {' '.join(inputs)} -> {out.args[0]}"]
    for k in range(1 << len(inputs)):
        bits = "".join(str(k >> j & 1) for j in range(len(inputs)))
        lines.append(f"{bits} {int(holds(out.attrs['function'], dict(zip(inputs, map(int, bits)))))}")
    (d / f"{name}.truth").write_text("\n".join(lines) + "\n")
    sub = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", KIT_CDL.read_text(), re.S | re.M | re.I)
    if not sub:
        fail(f"CHR-0041: the kit's CDL has no {name}")
    (d / f"{name}.cdl").write_text(sub.group(0) + "\n")
    return d


@functools.cache
def kit_liberty():
    return liberty.read(KIT_LIB)


def measure(work: Path, out: Path, names):
    kit = kit_liberty()
    cells = {}
    with ProcessPoolExecutor(int(os.environ.get("JOBS", os.cpu_count()))) as pool:
        jobs = {}
        for name in names:
            d = kit_cell_dir(kit, name, work)
            lines = (d / f"{name}.truth").read_text().splitlines()
            inputs, truth = lines[0].lstrip("# ").split(" -> ")[0].split(), dict(l.split() for l in lines[1:])
            net = d / f"{name}.cdl"
            jobs[name] = ([pool.submit(measure_arc, d, net, CORNER, pin, state, work / "arcs" / f"{name}_{pin}_{state}")
                           for pin, state in sensitizing(inputs, truth)],
                          pool.submit(measure_cell, d, net, CORNER, work / "cells" / name))
        for name, (arcs, cell) in jobs.items():
            cells[name] = {**cell.result(), "arcs": [a.result() for a in arcs]}
    out.write_text(json.dumps(cells, indent=1, sort_keys=True) + "\n")


def pairs(measured):
    """(entry type, where, ours, kit's) for every value the kit's Liberty has."""
    kit = kit_liberty()
    for name, m in sorted(measured.items()):
        cell = liberty.cell(kit, name)
        inputs = m["inputs"]
        y = next(p for p in cell.find("pin") if p.attrs["direction"] == "output")
        for arc in m["arcs"]:
            side = {p: int(b) for p, b in zip(inputs, arc["state"]) if p != arc["pin"]}

            def group(kind):
                found = y.find(kind)
                mine = [g for g in found if g.attrs["related_pin"] == arc["pin"]]
                conditional = [g for g in mine if "when" in g.attrs and holds(g.attrs["when"], side)]
                plain = [g for g in mine if "when" not in g.attrs]
                return (conditional or plain)[0]

            timing, power = group("timing"), group("internal_power")
            for i in range(len(arc["slews"])):
                for j in range(len(arc["loads"])):
                    point = arc["points"][f"{i}_{j}"]
                    where = f"{name} {arc['pin']} {arc['state']} {i}_{j}"
                    for entry, keys in ENTRIES.items():
                        for key in keys:
                            source = power if entry == "internal_power" else timing
                            ours = point[point_key(key)]
                            yield entry, f"{where} {key}", ours, source.one(key).table()[i][j]
        for pin in inputs:
            kp = cell.one("pin", pin)
            for key in ("rise_capacitance", "fall_capacitance"):
                yield "capacitance", f"{name} {pin} {key}", m["pins"][pin][key], float(kp.attrs[key])
        for group in cell.find("leakage_power"):
            bits = next(s for s in m["leakage_pw"]
                        if holds(group.attrs["when"], {**{p: int(b) for p, b in zip(inputs, s)},
                                                       y.args[0]: int(holds(y.attrs["function"],
                                                                            {p: int(b) for p, b in zip(inputs, s)}))}))
            yield "leakage", f"{name} {bits}", m["leakage_pw"][bits], float(group.attrs["value"])


def medians(measured):
    diffs = {e: [] for e in BOUNDS}
    for entry, where, ours, kit in pairs(measured):
        diffs[entry].append((ours / kit - 1, where))
    return {e: (statistics.median(abs(d) for d, _ in v), max(v, key=lambda x: abs(x[0])), len(v))
            for e, v in diffs.items()}


def lacking(measured):
    """Per entry type, where the measurement lacks its values: the first cell without them, or no cell at
    all. Such an entry's median would be taken over part of the cells, or over nothing."""
    if not measured:
        return {e: "no cell in it" for e in BOUNDS}
    found = {}
    for name, m in sorted(measured.items()):
        points = [p for arc in m.get("arcs") or [] for p in (arc.get("points") or {}).values()]
        for entry, keys in ENTRIES.items():
            if not points or any(point_key(k) not in p for p in points for k in keys):
                found.setdefault(entry, f"first in {name}")
        pins = m.get("pins") or {}
        if not m.get("inputs") or any(k not in pins.get(p, {}) for p in m["inputs"]
                                      for k in ("rise_capacitance", "fall_capacitance")):
            found.setdefault("capacitance", f"first in {name}")
        if not m.get("leakage_pw"):
            found.setdefault("leakage", f"first in {name}")
    return found


def compare(measured_path: Path, report: Path = None):
    if not measured_path.is_file() or measured_path.stat().st_size == 0:
        sys.exit(f"CHR-0042: no measurement {measured_path} (missing or empty)")
    try:
        measured = json.loads(measured_path.read_text())
    except json.JSONDecodeError as e:
        sys.exit(f"CHR-0043: {measured_path} is not JSON: {e}")
    if not isinstance(measured, dict):
        sys.exit(f"CHR-0043: {measured_path} is not a measurement of cells (a JSON object)")
    absent = lacking(measured)
    if absent:
        sys.exit("\n".join(f"CHR-0044: {e}: values missing from {measured_path} ({where})" for e, where in absent.items()))
    found = medians(measured)
    lines = ["| entry type | values | median difference | bound | largest difference (where) |", "|---|---|---|---|---|"]
    bad = []
    for entry, (median, (worst, where), n) in found.items():
        lines.append(f"| {entry} | {n} | {median:.2%} | {BOUNDS[entry]:.1%} | {worst:+.1%} ({where}) |")
        if median > BOUNDS[entry]:
            bad.append(entry)
    print("\n".join(lines))
    if report:
        head = REPORT_HEAD[:2] + [run_line("make calibrate"), ""] + REPORT_HEAD[2:]
        report.write_text("\n".join(head + lines + ["", *per_cell(measured), ""]))
    for entry in bad:
        print(f"CHR-0040: {entry}: median difference {found[entry][0]:.2%} from the kit's Liberty, past {BOUNDS[entry]:.1%}")
    return 1 if bad else 0


REPORT_HEAD = [
    "# Calibration: the characterization's benches on the kit's own cells (tt)", "",
    "Generated by `make calibrate`; `make test` runs the same comparison (check `calibration`) with its cases "
    "just inside and just past each bound. The benches of `scripts/char/characterize.py` run on the kit's CDL "
    "of each cell (as its Liberty was made from), with the kit's index, thresholds and the input shape of "
    "`tech/sg13g2/char.json`; every value is compared with the kit's Liberty "
    "(sg13g2_stdcell_typ_1p20V_25C.lib): each arc's table under its `when` (or the pin's only group), "
    "rise and fall capacitance per pin, leakage per `when` state.", "",
    "The median of |ours / the kit's - 1| over every value of each entry type, with its bound:", ""]


def per_cell(measured):
    """Per cell and entry: the median of |ours / the kit's - 1| and of the signed difference."""
    groups = {}
    for entry, where, ours, kit in pairs(measured):
        key = where.split()[-1] if entry in ENTRIES else entry
        groups.setdefault(key, {}).setdefault(where.split()[0], []).append(ours / kit - 1)
    cells = sorted(measured)
    lines = ["Per cell, the median of |ours / the kit's - 1| (and of the signed difference):", "",
             "| entry | " + " | ".join(cells) + " |", "|---|" + "---|" * len(cells)]
    for key, by_cell in groups.items():
        lines.append(f"| {key} | " + " | ".join(
            f"{statistics.median(abs(d) for d in by_cell[c]):.1%} ({statistics.median(by_cell[c]):+.1%})" for c in cells) + " |")
    return lines


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    if sys.argv[1] == "measure":
        measure(Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4:])
    elif sys.argv[1] == "compare":
        sys.exit(compare(Path(sys.argv[2]), Path(sys.argv[3]) if len(sys.argv) > 3 else None))
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
