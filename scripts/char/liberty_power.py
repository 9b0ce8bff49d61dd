#!/usr/bin/env python3
"""The internal power of a Liberty file as the kit books it: no negative energy in any rise_power or
fall_power table (LIB-0014), and for every input of an output's timing, internal_power groups under the
same conditions as its timing groups, its default group included (LIB-0015).

  liberty_power.py LIB.lib

A file that could not be checked fails with its own ID: missing or empty (LIB-0016), not read as a
Liberty library (LIB-0019), or without a cell (LIB-0018).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import liberty  # noqa: E402


def conditions(groups, pin):
    """The `when` of each group of PIN, '(default)' for one without."""
    return sorted(g.attrs.get("when", "(default)") for g in groups if g.attrs["related_pin"] == pin)


def problems(lib):
    for cell in lib.find("cell"):
        name = cell.args[0]
        for out in (p for p in cell.find("pin") if p.attrs.get("direction") == "output"):
            powers = out.find("internal_power")
            for group in powers:
                for table in ("rise_power", "fall_power"):
                    values = [v for row in group.one(table).table() for v in row]
                    if min(values) < 0:
                        yield (f"LIB-0014: {name} {group.attrs['related_pin']} {group.attrs.get('when', '(default)')} "
                               f"{table}: {sum(v < 0 for v in values)} negative values (least {min(values):.5g})")
            timing = out.find("timing")
            for pin in sorted({t.attrs["related_pin"] for t in timing}):
                if conditions(powers, pin) != conditions(timing, pin):
                    yield (f"LIB-0015: {name} {pin}: internal_power groups {conditions(powers, pin)} differ from the "
                           f"timing's {conditions(timing, pin)}")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    path = Path(sys.argv[1])
    if not path.is_file() or path.stat().st_size == 0:
        sys.exit(f"LIB-0016: no Liberty file {path} (missing or empty)")
    try:
        lib = liberty.read(path)
        cells = len(lib.find("cell"))
        found = list(problems(lib))
    except (AssertionError, IndexError, KeyError, ValueError) as e:  # the reader's and the groups' shape
        sys.exit(f"LIB-0019: {path} does not read as a Liberty library with power tables: {type(e).__name__} {e}")
    if not cells:
        sys.exit(f"LIB-0018: {path} has no cell: no internal power to check")
    if found:
        print("\n".join(found[:20]))
        print(f"{path}: {len(found)} problems in the internal power of {cells} cells")
        return 1
    print(f"{path}: {cells} cells, no negative internal power, power groups under the timing's conditions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
