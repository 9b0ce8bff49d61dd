#!/usr/bin/env python3
"""Copies of the calibration's measurement (build/calibration/measured.json) for the cases that
`calibrate.py compare` must pass or fail.

  damage_calibration.py shift MEASURED.json OUT.json ENTRY SIDE TARGET
      every value of ENTRY (and of no other entry type) scaled by one factor, on SIDE (high or low) of
      the kit's, so that the median difference of that entry becomes TARGET times its bound: the cases
      just inside (0.9) and just past (1.1) each bound.
  damage_calibration.py drop MEASURED.json OUT.json ENTRY
      every value of ENTRY removed from every cell, the other entry types kept.
"""
import json
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "char"))
from calibrate import BOUNDS, ENTRIES, medians, pairs, point_key  # noqa: E402

# Where each entry type's values sit in a cell's measurement: the arcs' points (by key), the input pins'
# capacitances, the leakage per input state.
POINT_KEYS = {e: [point_key(k) for k in keys] for e, keys in ENTRIES.items()}
PIN_KEYS = ("rise_capacitance", "fall_capacitance")


def values(cell, entry):
    """(dict, key) of every value of ENTRY in one cell's measurement."""
    if entry in POINT_KEYS:
        return [(p, k) for arc in cell["arcs"] for p in arc["points"].values() for k in POINT_KEYS[entry]]
    if entry == "capacitance":
        return [(caps, k) for caps in cell["pins"].values() for k in PIN_KEYS]
    return [(cell["leakage_pw"], state) for state in cell["leakage_pw"]]


def scaled(measured, entry, factor):
    """A copy of MEASURED with every value of ENTRY multiplied by FACTOR."""
    m = json.loads(json.dumps(measured))
    for cell in m.values():
        for d, k in values(cell, entry):
            d[k] *= factor
    return m


def shift(measured, entry, side, target):
    """Bisects for the factor on SIDE that puts ENTRY's median difference at TARGET times its bound."""
    want = target * BOUNDS[entry]
    # A factor multiplies every ratio of ours to the kit's: the pairs are looked up once.
    ratios = [ours / kit for e, _, ours, kit in pairs(measured) if e == entry]
    lo, hi = (1.0, 3.0) if side == "high" else (1.0, 0.2)
    for _ in range(60):
        mid = (lo + hi) / 2
        if statistics.median(abs(mid * r - 1) for r in ratios) < want:
            lo = mid
        else:
            hi = mid
    out = scaled(measured, entry, hi)
    print(f"{entry} scaled by {hi:.6f}: median difference {medians(out)[entry][0]:.3%}")
    return out


def drop(measured, entry):
    m = json.loads(json.dumps(measured))
    for cell in m.values():
        for d, k in values(cell, entry):
            del d[k]
    return m


def main():
    args = sys.argv[1:]
    if len(args) == 6 and args[0] == "shift" and args[3] in BOUNDS and args[4] in ("high", "low"):
        out = shift(json.loads(Path(args[1]).read_text()), args[3], args[4], float(args[5]))
    elif len(args) == 4 and args[0] == "drop" and args[3] in BOUNDS:
        out = drop(json.loads(Path(args[1]).read_text()), args[3])
    else:
        sys.exit(__doc__)
    Path(args[2]).write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
