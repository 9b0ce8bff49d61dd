#!/usr/bin/env python3
"""Copies of one mode's folder of the benchmark's fixture (tests/cases/char-bench/MODE) for the cases that
`bench.py compare` must pass or fail.

  damage_bench.py shift IN_DIR OUT_DIR ENTRY FRACTION
      the first arc (in sorted order) with its ENTRY value at its first point moved by FRACTION of the
      scale compare uses (the value itself; for an energy the point's larger energy), every other value
      kept: the cases just inside and just past each bound, on each side.
  damage_bench.py no-points IN_DIR OUT_DIR
      the first arc with no point left.
  damage_bench.py zero IN_DIR OUT_DIR ENTRY
      the first arc with its ENTRY value at its first point set to 0 (for an energy, both energies).
"""
import json
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "char"))
from bench import BOUNDS, scale  # noqa: E402


def first_arc(src: Path, dst: Path):
    """DST, a fresh copy of SRC, and the path and measurement of its first arc."""
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(src, dst)
    first = sorted(dst.glob("*/*.arc.json"))[0]
    return first, json.loads(first.read_text())


def main():
    args = sys.argv[1:]
    if len(args) == 5 and args[0] == "shift" and args[3] in BOUNDS:
        first, data = first_arc(Path(args[1]), Path(args[2]))
        point = data["points"][sorted(data["points"])[0]]
        point[args[3]] += float(args[4]) * scale(point, args[3])
    elif len(args) == 4 and args[0] == "zero" and args[3] in BOUNDS:
        first, data = first_arc(Path(args[1]), Path(args[2]))
        point = data["points"][sorted(data["points"])[0]]
        for key in (("rise_energy", "fall_energy") if args[3].endswith("energy") else (args[3],)):
            point[key] = 0.0
    elif len(args) == 3 and args[0] == "no-points":
        first, data = first_arc(Path(args[1]), Path(args[2]))
        data["points"] = {}
    else:
        sys.exit(__doc__)
    first.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
