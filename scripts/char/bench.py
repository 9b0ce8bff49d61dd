#!/usr/bin/env python3
"""The characterization benchmark: the library's mode on VACASK ('vacask') against the method before it
on ngspice ('edge': the same step governor, with the plan it had before VACASK) and an accuracy reference
('fine': ngspice at a quarter of the step of its uniform mode), on the same arcs, side by side.

  bench.py arc CELLDIR
      the cell's benchmark arc: the input with the most sensitizing states, in its last state (the arc
      the Liberty checks re-simulate; every cell has one, so the slowest cells are in the sample).
  bench.py compare OUT.md FINE_DIR NGSPICE_DIR VACASK_DIR
      each DIR holds CORNER/CELL.arc.json (with .cpu beside each) of the same arcs: the reference, ngspice
      and VACASK. Prints and writes the CPU seconds of the three modes and the ratio of ngspice's to
      VACASK's, and per entry type the largest difference of VACASK (and, for comparison, of ngspice) from
      the fine reference; fails (CHR-0020) when a difference of VACASK is past its bound, and (CHR-0026)
      when the ratio is under RATIO_REQUIRED, each after writing the report. Input that could not be compared
      fails with its own ID: a mode without arcs (CHR-0022), an arc without its CPU seconds (CHR-0023), an
      arc file that is not a measurement with points (CHR-0024), modes that measured different arcs or
      points (CHR-0021).
"""
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from characterize import read_cell, sample_arc  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from run_info import run_line  # noqa: E402

# Largest difference from the reference, per entry type (the README's bounds): delays and transitions 1 % of the
# reference value, internal energy 3 % of the point's larger internal energy (the energy of an output
# fall, drawn from VDD, is the small difference of what the input's edge couples into VDD and what the
# cell draws, and crosses zero: a share of itself means nothing there).
BOUNDS = {"cell_rise": 0.01, "cell_fall": 0.01, "rise_transition": 0.01, "fall_transition": 0.01,
          "rise_energy": 0.03, "fall_energy": 0.03}
# The least CPU ratio, ngspice over VACASK, that the README requires of the VACASK mode.
RATIO_REQUIRED = 2.5


def scale(point, key):
    """What a difference in KEY at POINT is a share of: the value itself, for an energy the point's larger
    internal energy."""
    return max(abs(point["rise_energy"]), abs(point["fall_energy"])) if key.endswith("energy") else point[key]


def arcs(root: Path, mode: str):
    """Every CORNER/CELL.arc.json under ROOT, by relative path: (its measurement, its CPU seconds)."""
    found = {}
    for f in sorted(root.glob("*/*.arc.json")):
        try:
            data = json.loads(f.read_text())
            where = f"{data['cell']} {data['corner']} {data['pin']} {data['state']}"
            if not data["points"] or not all(isinstance(p[k], (int, float)) for p in data["points"].values()
                                             for k in BOUNDS):
                raise ValueError("no points, or a point without its numbers")
        except (json.JSONDecodeError, KeyError, TypeError, AttributeError, ValueError) as e:
            sys.exit(f"CHR-0024: {f} is not an arc's measurement ({type(e).__name__}: {e})")
        try:
            cpu = float(f.with_suffix(".cpu").read_text())
        except (OSError, ValueError) as e:
            sys.exit(f"CHR-0023: no CPU seconds of {where} ({mode}) beside {f} ({e})")
        found[f.relative_to(root)] = (data, cpu)
    if not found:
        sys.exit(f"CHR-0022: no arc of the {mode} mode in {root}")
    return found


def differences(ref, new):
    """Per entry type: the largest difference of NEW from REF (arcs by relative path), and where."""
    worst = {k: (0.0, "") for k in BOUNDS}
    for rel in sorted(ref):
        a, b = ref[rel][0], new[rel][0]
        for tag, values in a["points"].items():
            for key in BOUNDS:
                if scale(values, key) == 0:
                    sys.exit(f"CHR-0025: the reference's {key} of {a['cell']} {a['corner']} {a['pin']} point {tag} "
                             "is 0: no share of it can be judged")
                d = (b["points"][tag][key] - values[key]) / scale(values, key)
                if not math.isfinite(d) or abs(d) > abs(worst[key][0]):
                    worst[key] = (d, f"{a['cell']} {a['corner']} {a['pin']} {a['state']} point {tag}")
    return worst


def compare(out: Path, fine_dir: Path, ngspice_dir: Path, vacask_dir: Path):
    fine, ngs, vac = arcs(fine_dir, "fine"), arcs(ngspice_dir, "ngspice"), arcs(vacask_dir, "vacask")
    if not sorted(fine) == sorted(ngs) == sorted(vac):
        sys.exit(f"CHR-0021: the modes measured different arcs ({len(fine)} fine, {len(ngs)} ngspice, {len(vac)} VACASK)")
    for rel in fine:
        if not sorted(fine[rel][0]["points"]) == sorted(ngs[rel][0]["points"]) == sorted(vac[rel][0]["points"]):
            sys.exit(f"CHR-0021: the modes measured different points of {rel}")
    seconds = {mode: sum(cpu for _, cpu in found.values()) for mode, found in
               (("fine", fine), ("ngspice", ngs), ("vacask", vac))}
    if not seconds["vacask"] > 0:
        sys.exit(f"CHR-0023: VACASK's arcs took {seconds['vacask']} CPU seconds: no ratio can be taken")
    ratio = seconds["ngspice"] / seconds["vacask"]
    worst_vacask, worst_ngspice = differences(fine, vac), differences(fine, ngs)
    lines = ["# Characterization benchmark", "",
             run_line("make char-bench"), "",
             "Generated by `make char-bench`: one arc per library cell at every corner (the input with the "
             "most sensitizing states, in its last state), every point of the kit's 7x7 index, measured on "
             "the klayout-pex netlist three times, each arc a job of its own on one core: by the library's "
             "mode on VACASK (`vacask`: fine steps only around the output's edges and the input's ramps, "
             "each cell's R and C one compiled module), by the method before it on ngspice (`edge`: the same "
             "step governor with the plan it had before VACASK; `PLANS` in characterize.py) and by the "
             "accuracy reference on ngspice (`fine`: one largest step, 1/48 of the faster output edge, over "
             "each whole point); an arc's three jobs one after the other, so that the modes share the "
             "machine alike. CPU seconds from each job's rusage, the simulator included; the module of each "
             "cell's network is compiled once per extraction by `make library`, not in these seconds. Delays "
             "and transitions are compared with the reference's value, energies with the point's larger "
             "internal energy.", "",
             f"- arcs: {len(fine)}",
             f"- CPU seconds: VACASK {seconds['vacask']:.0f}, ngspice {seconds['ngspice']:.0f}, reference "
             f"{seconds['fine']:.0f}",
             f"- ratio, ngspice / VACASK: {ratio:.2f} (required: at least {RATIO_REQUIRED})", "",
             "| entry | VACASK: largest difference | bound | where | ngspice: largest difference |",
             "|---|---:|---:|---|---:|"]
    failed = []
    for key, bound in BOUNDS.items():
        d, where = worst_vacask[key]
        lines.append(f"| {key} | {d:+.2%} | {bound:.0%} | {where} | {worst_ngspice[key][0]:+.2%} |")
        if not abs(d) <= bound:
            failed.append(f"{key} {d:+.2%} at {where}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    if failed:
        print("CHR-0020: past the bound: " + "; ".join(failed))
    if ratio < RATIO_REQUIRED:
        print(f"CHR-0026: CPU ratio ngspice / VACASK {ratio:.3f}, under the required {RATIO_REQUIRED}")
    if failed or ratio < RATIO_REQUIRED:
        sys.exit(1)


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    if sys.argv[1] == "arc":
        _, inputs, truth, _ = read_cell(Path(sys.argv[2]))
        pin, state = sample_arc(inputs, truth)
        print(f"{pin}_{state}")
    elif sys.argv[1] == "compare" and len(sys.argv) == 6:
        compare(Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4]), Path(sys.argv[5]))
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
