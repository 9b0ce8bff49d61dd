#!/usr/bin/env python3
"""The resize loop's unit of input capacitance: the kit's x1 device pair, its sg13g2_inv_1 (tech.json:
reference_inverter), extracted from the kit's GDS by klayout-pex and measured by the characterization's
bench, as every candidate is. Prints the pin's capacitance in pF ((rise + fall) / 2, as the Liberty's).

usage: cap_unit.py WORK"""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts/char"))
from characterize import fail, measure_caps, pin_capacitance  # noqa: E402


def main():
    work = Path(sys.argv[1]).resolve()
    tech = json.loads((ROOT / "tech/sg13g2/tech.json").read_text())
    cell = tech["reference_inverter"]
    gds = Path(os.path.expandvars(tech["kit_root"])) / tech["kit_gds"]
    cell_dir = work / cell
    cell_dir.mkdir(parents=True, exist_ok=True)
    (cell_dir / f"{cell}.truth").write_text("# A -> out\n0 1\n1 0\n")
    netlist = cell_dir / f"{cell}.kpex.spice"
    subprocess.run([str(ROOT / "scripts/pex/extract.py"), "kpex", str(gds), cell, str(netlist)], check=True)
    pins = measure_caps(cell_dir, netlist, "tt", work / "cell")
    if list(pins) != ["A"]:
        fail(f"OPT-0011: {cell}: expected one input A, measured {sorted(pins)}")
    print(f"{pin_capacitance(pins['A']):.6g}")


if __name__ == "__main__":
    main()
