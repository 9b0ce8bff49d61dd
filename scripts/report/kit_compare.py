#!/usr/bin/env python3
"""Kit comparison at tt (reports/kit-comparison.md):
  1. the characterization benches run on kit cells (extracted from the kit's GDS by klayout-pex, as ours
     are) against the kit's own Liberty: how close our measurement comes to the kit's;
  2. the test-only re-made kit functions (drives 1 and 2) against the kit's cells of the same function
     and drive: area, delay at three loads, internal energy, input capacitance and leakage.
usage: kit_compare.py OUT.md WORK KIT_GDS PAIR...   PAIR = KITCELL:OURCELLDIR (our cell's truth table and
       pin names are the kit cell's; OURCELLDIR holds NAME.kpex.spice and NAME.geom.json)"""
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "char"))
from characterize import KIT_LIB, measure_arc, measure_cell, pin_capacitance, read_cell, sensitizing  # noqa: E402
from verify import sta_lookup  # noqa: E402

sys.path.insert(0, str(HERE.parent / "lib"))
from kit_lef import kit_sites  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from run_info import run_line  # noqa: E402

KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CORNER = "tt"
SLEW, LOADS = 3, (1, 3, 5)  # the index's middle slew; loads of 0.0234, 0.0648 and 0.18 pF at drive 1, the drive's own above
DELAY_LIMIT = 1.05          # our worst-case delay over the kit cell's, at each load
CAP_WITHIN = 0.10           # our largest input capacitance at most this far under the kit cell's largest


def arcs_of(cell_dir: Path, netlist: Path, work: Path, pool):
    _, inputs, truth, _ = read_cell(cell_dir)
    jobs = {(pin, state): pool.submit(measure_arc, cell_dir, netlist, CORNER, pin, state, work / f"{pin}_{state}")
            for pin, state in sensitizing(inputs, truth)}
    return {k: f.result() for k, f in jobs.items()}


def kit_tables(kit_cell, inputs, arcs, work: Path):
    """The kit's Liberty values at every index point of each arc, through OpenSTA."""
    out = {}
    for (pin, state), arc in arcs.items():
        points = [(s, c) for s in arc["slews"] for c in arc["loads"]]
        values = sta_lookup(kit_cell, inputs, pin, state, KIT_LIB, points, work / f"sta_{pin}_{state}")
        out[(pin, state)] = {f"{i}_{j}": values[i * len(arc["loads"]) + j]
                             for i in range(len(arc["slews"])) for j in range(len(arc["loads"]))}
    return out


def kit_cell_data(kit_cell):
    text = KIT_LIB.read_text()
    body = re.search(rf"cell \({kit_cell}\) \{{(.*?)\n  cell \(", text, re.S).group(1)
    area = float(re.search(r"area : ([0-9.]+);", body).group(1))
    leak = float(re.search(r"cell_leakage_power : ([0-9.]+);", body).group(1))
    caps = dict(re.findall(r"pin \((\w+)\) \{[^{}]*?\n\s*capacitance : ([0-9.]+);", body))
    return area, leak, {k: float(v) for k, v in caps.items()}


def rel(a, b):
    return a / b - 1


def main():
    out, work, kit_gds = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    pairs = [p.split(":") for p in sys.argv[4:]]
    work.mkdir(parents=True, exist_ok=True)
    part1, part2, limits = [], [], []
    kit_widths = kit_sites()
    loads_of = {}  # drive -> the loads of the delay columns
    with ProcessPoolExecutor(int(os.environ.get("JOBS", os.cpu_count()))) as pool:
        for kit_cell, ours in pairs:
            ours = Path(ours)
            # The kit cell gets a folder of its own with our cell's truth table (same pins, same order).
            kdir = work / kit_cell
            kdir.mkdir(exist_ok=True)
            shutil.copy(ours / f"{ours.name}.truth", kdir / f"{kit_cell}.truth")
            knet = kdir / f"{kit_cell}.kpex.spice"
            if not knet.exists():
                subprocess.run([str(HERE.parent / "pex/extract.py"), "kpex", str(kit_gds), kit_cell, str(knet)],
                               check=True)
            _, inputs, _, _ = read_cell(ours)
            k_arcs = arcs_of(kdir, knet, work / "char" / kit_cell, pool)
            o_arcs = arcs_of(ours, ours / f"{ours.name}.kpex.spice", work / "char" / ours.name, pool)
            k_cell = measure_cell(kdir, knet, CORNER, work / "char" / kit_cell / "cell")
            o_cell = measure_cell(ours, ours / f"{ours.name}.kpex.spice", CORNER, work / "char" / ours.name / "cell")
            lib = kit_tables(kit_cell, inputs, k_arcs, work / "lookup" / kit_cell)
            area, leak, caps = kit_cell_data(kit_cell)
            # 1. Our bench on the kit's cell against the kit's Liberty, over every point of every arc.
            diffs = {k: [] for k in KEYS}
            for key_arc, arc in k_arcs.items():
                for point, measured in arc["points"].items():
                    for k in KEYS:
                        diffs[k].append(rel(measured[k], lib[key_arc][point][k]))
            kcap = {p: pin_capacitance(c) for p, c in k_cell["pins"].items()}
            kleak = sum(k_cell["leakage_pw"].values()) / len(k_cell["leakage_pw"])
            part1.append(f"| {kit_cell} | {len(k_arcs)} | "
                         + " | ".join(f"{sum(diffs[k]) / len(diffs[k]):+.1%} / {max(diffs[k], key=abs):+.1%}" for k in KEYS)
                         + f" | {max((rel(kcap[p], caps[p]) for p in inputs), key=abs):+.1%} | {rel(kleak, leak):+.1%} |")
            # 2. Our re-made cell against the kit's, both measured on the same benches: worst state and
            # edge at the middle slew, three loads; the largest input capacitance.
            o_geom = json.load(open(ours / f"{ours.name}.geom.json"))
            o_sites, k_sites = o_geom["sites"], kit_widths[kit_cell]
            o_leak = sum(o_cell["leakage_pw"].values()) / len(o_cell["leakage_pw"])
            o_caps = [pin_capacitance(c) for c in o_cell["pins"].values()]
            k_caps = list(kcap.values())
            cols, ratios = [], []
            any_arc = next(iter(o_arcs.values()))
            slew = any_arc["slews"][SLEW]
            loads_of[read_cell(ours)[3]] = [any_arc["loads"][i] for i in LOADS]
            for load_i in LOADS:
                p = f"{SLEW}_{load_i}"
                o = max(max(v["points"][p]["cell_rise"], v["points"][p]["cell_fall"]) for v in o_arcs.values())
                k = max(max(v["points"][p]["cell_rise"], v["points"][p]["cell_fall"]) for v in k_arcs.values())
                cols.append(f"{o * 1e3:.0f} / {k * 1e3:.0f} ({o / k:.3f})")
                ratios.append(o / k)
            p = f"{SLEW}_3"
            o_e = sum(v["points"][p]["rise_energy"] + v["points"][p]["fall_energy"] for v in o_arcs.values()) / len(o_arcs)
            k_e = sum(v["points"][p]["rise_energy"] + v["points"][p]["fall_energy"] for v in k_arcs.values()) / len(k_arcs)
            part2.append(f"| {ours.name} / {kit_cell} | {o_sites} / {k_sites} | " + " | ".join(cols)
                         + f" | {max(o_caps) * 1e3:.2f} / {max(k_caps) * 1e3:.2f} ({max(o_caps) / max(k_caps):.3f})"
                         + f" | {o_e * 1e3:.2f} / {k_e * 1e3:.2f} | {o_leak:.0f} / {kleak:.0f} |")
            limits.append((f"{ours.name}: width no larger than {kit_cell}'s", f"{o_sites} / {k_sites} sites",
                           o_sites <= k_sites))
            limits.append((f"{ours.name}: worst-case delay at most {DELAY_LIMIT} x {kit_cell}'s at each load",
                           f"largest ratio {max(ratios):.3f}", max(ratios) <= DELAY_LIMIT))
            limits.append((f"{ours.name}: largest input capacitance within {CAP_WITHIN:.0%} of {kit_cell}'s "
                           "largest, no pin above it", f"{max(o_caps) * 1e3:.2f} fF against {max(k_caps) * 1e3:.2f}",
                           max(o_caps) >= (1 - CAP_WITHIN) * max(k_caps) and max(o_caps) <= max(k_caps)))
    failed = [v for v in limits if not v[2]]
    text = [
        "# Kit comparison (tt: 1.2 V, 25 C)", "",
        run_line("make kit-compare"), "",
        "Generated by `make kit-compare`. Both parts use the benches of `scripts/char/characterize.py` on "
        "klayout-pex (2.5D, RC) netlists, measuring as the kit measures (README: the input's pre-driver shape, "
        "pin capacitance between the input's slew thresholds, internal energy (E_VDD + E_VSS) / 2 - C V^2 / 2, "
        "leakage of every source; `make calibrate` holds the same benches to the kit's Liberty on its CDL).", "",
        "## 1. The benches on kit cells against the kit's Liberty", "",
        "Every index point (7x7) of every arc (each sensitizing state): the mean and the largest relative "
        "difference of our measurement from the kit's table (read by OpenSTA, per `when` group under case "
        "analysis); input capacitance (largest difference over the pins) and the mean leakage over all input "
        "states.", "",
        "| kit cell | arcs | cell_rise mean / max | cell_fall mean / max | rise_transition mean / max | "
        "fall_transition mean / max | input cap | leakage |", "|---|---|---|---|---|---|---|---|", *part1, "",
        "## 2. Re-made kit functions against the kit's cells, on the same benches", "",
        f"Ours / the kit's cell extracted from its GDS and measured on the same benches (ratio). Width in sites. "
        f"Delay: the slowest arc and edge at the kit's middle slew, {slew} ns, and three loads of the drive's "
        "index, in ps: "
        + "; ".join(f"drive {d}: {', '.join(f'{c} pF' for c in loads_of[d])}" for d in sorted(loads_of))
        + ". Input capacitance: the largest pin's, fF. Internal energy: mean over arcs of the rise and fall energies "
        "at the middle load, fJ. Leakage: mean over input states, pW.", "",
        "| cells | sites | delay @ least load | delay @ middle load | delay @ largest load"
        " | input cap fF | internal energy fJ | leakage pW |", "|---|---|---|---|---|---|---|---|", *part2, "",
        "## Limits", "",
        f"{len(limits) - len(failed)} of {len(limits)} met.", "",
        "| limit | measured | verdict |", "|---|---|---|",
        *[f"| {what} | {measured} | {'met' if ok else 'NOT MET'} |" for what, measured, ok in limits], ""]
    out.write_text("\n".join(text))


if __name__ == "__main__":
    main()
