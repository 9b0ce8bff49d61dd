#!/usr/bin/env python3
"""The internal power of a Liberty file as the kit books it: no negative energy in any rise_power or
fall_power table (LIB-0014), and for every input whose timing has `when` groups, internal_power groups
under the same conditions (LIB-0015).

  liberty_power.py LIB.lib
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import liberty  # noqa: E402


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
            for pin in sorted({t.attrs["related_pin"] for t in out.find("timing")}):
                timing = {t.attrs["when"] for t in out.find("timing") if t.attrs["related_pin"] == pin and "when" in t.attrs}
                power = {g.attrs["when"] for g in powers if g.attrs["related_pin"] == pin and "when" in g.attrs}
                if timing != power:
                    yield (f"LIB-0015: {name} {pin}: internal_power when groups {sorted(power)} differ from the "
                           f"timing's {sorted(timing)}")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    lib = liberty.read(Path(sys.argv[1]))
    found = list(problems(lib))
    print("\n".join(found[:20]))
    cells = len(lib.find("cell"))
    if found:
        print(f"{sys.argv[1]}: {len(found)} problems in the internal power of {cells} cells")
        return 1
    print(f"{sys.argv[1]}: {cells} cells, no negative internal power, power `when` groups as the timing's")
    return 0


if __name__ == "__main__":
    sys.exit(main())
