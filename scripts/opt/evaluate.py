#!/usr/bin/env python3
"""The resize loop's evaluator: one candidate of one cell rebuilt from its spec with width factors N and
P, laid out, written to GDS, extracted by klayout-pex, and every arc measured at tt at one point (the
middle slew of the index, the middle load of the drive's index), probed at that point alone, and the
capacitance of every input pin as the Liberty files measure it (the largest is printed). Prints the
Measure as JSON.

usage: evaluate.py --tool TOOL [--kit-functions FILE] --work DIR [--spec FILE]... CELL N P
Progress and the tools' logs go to DIR/<candidate>/; stdout carries only the JSON, which is
{"unbuilt": "LAY-...: ..."} where the layout stage refuses the candidate.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts/char"))
from characterize import kit_index, measure_arc, measure_caps, pin_capacitance, read_cell, sensitizing  # noqa: E402

SLEW_INDEX, LOAD_INDEX = 2, 3
ELMORE = 0.69  # 50 % delay of a step into an RC node: ln 2


def run(cmd, log: Path):
    with open(log, "a") as f:
        if subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode != 0:
            sys.exit(f"evaluate: OPT-0010: {' '.join(map(str, cmd[:2]))} failed; see {log}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tool", required=True)
    ap.add_argument("--kit-functions", help="refuse a cell equal to a kit cell (library cells)")
    ap.add_argument("--work", type=Path, required=True)
    ap.add_argument("--spec", action="append", required=True)
    ap.add_argument("cell")
    ap.add_argument("n", type=float)
    ap.add_argument("p", type=float)
    a = ap.parse_args()
    out = (a.work / f"n{a.n:.12g}_p{a.p:.12g}").resolve()
    out.mkdir(parents=True, exist_ok=True)
    log = out / "evaluate.log"
    cell_dir = out / a.cell
    cmd = [a.tool, "generate", "--tech", str(ROOT / "tech/sg13g2"), "--cell", a.cell, "--layout",
           "--scale-n", repr(a.n), "--scale-p", repr(a.p), "--out", str(out)]
    if a.kit_functions:
        cmd += ["--kit-functions", a.kit_functions]
    for s in a.spec:
        cmd += ["--spec", s]
    with open(log, "a") as f:
        built = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode == 0
    if not built:
        # The layout stage's own refusal (a candidate it cannot lay out) is a verdict on the candidate;
        # any other failure is the evaluator's.
        refusal = re.search(r"error: (LAY-\d+: .*)", log.read_text())
        if not refusal:
            sys.exit(f"evaluate: OPT-0010: {a.tool} generate failed; see {log}")
        print(json.dumps({"unbuilt": refusal.group(1)}))
        return
    gds, netlist = cell_dir / f"{a.cell}.gds", cell_dir / f"{a.cell}.kpex.spice"
    run([os.environ["PYTHON_EXE"], str(ROOT / "scripts/klayout/write_gds.py"), str(cell_dir / f"{a.cell}.geom.json"),
         str(gds)], log)
    run([str(ROOT / "scripts/pex/extract.py"), "kpex", str(gds), a.cell, str(netlist)], log)

    name, inputs, truth, drive = read_cell(cell_dir)
    slews, loads, _ = kit_index(drive)
    point = [(slews[SLEW_INDEX], loads[LOAD_INDEX])]
    tag = f"{point[0][0]}_{point[0][1]}"
    with ProcessPoolExecutor(int(os.environ.get("JOBS", os.cpu_count()))) as pool:
        jobs = [pool.submit(measure_arc, cell_dir, netlist, "tt", pin, state, out / "arcs" / f"{pin}_{state}", point,
                            True)
                for pin, state in sensitizing(inputs, truth)]
        caps = pool.submit(measure_caps, cell_dir, netlist, "tt", out / "cell")
        values = [j.result()["points"][tag] for j in jobs]
        pins = caps.result()
    geom = json.load(open(cell_dir / f"{a.cell}.geom.json"))
    sizing = (cell_dir / f"{a.cell}.sizing").read_text()
    r_n = float(re.search(r"pull-down ([0-9.]+) ohm", sizing).group(1))
    r_p = float(re.search(r"pull-up ([0-9.]+) ohm", sizing).group(1))
    print(json.dumps({
        "delay_ns": max(max(v["cell_rise"], v["cell_fall"]) for v in values),
        "predicted_ns": ELMORE * max(r_n, r_p) * loads[LOAD_INDEX] * 1e-12 * 1e9,
        "energy_pj": sum(v["rise_energy"] + v["fall_energy"] for v in values) / (2 * len(values)),
        "area_um2": geom["width"] * geom["height"] * 1e-6,
        "sites": geom["sites"],
        "input_cap_pf": max(pin_capacitance(c) for c in pins.values())}))


if __name__ == "__main__":
    main()
