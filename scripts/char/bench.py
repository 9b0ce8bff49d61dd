#!/usr/bin/env python3
"""The characterization benchmark: the new mode ('edge') against the method before it ('uniform') and an
accuracy reference ('fine': the method before at a quarter of its step), on the same arcs, side by side.

  bench.py arc CELLDIR
      the cell's benchmark arc: the input with the most sensitizing states, in its last state (the arc
      the Liberty checks re-simulate; every cell has one, so the slowest cells are in the sample).
  bench.py compare OUT.md FINE_DIR OLD_DIR NEW_DIR
      each DIR holds CORNER/CELL.arc.json (with .cpu beside each) of the same arcs. Prints and writes the
      CPU seconds of the three modes and the ratio of the old to the new, and per entry type the largest
      difference of the new mode (and, for comparison, of the old) from the fine reference; fails
      (CHR-0020) when a difference of the new mode is past its bound. Input that could not be compared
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


def compare(out: Path, fine_dir: Path, old_dir: Path, new_dir: Path):
    fine, old, new = arcs(fine_dir, "fine"), arcs(old_dir, "uniform"), arcs(new_dir, "edge")
    if not sorted(fine) == sorted(old) == sorted(new):
        sys.exit(f"CHR-0021: the modes measured different arcs ({len(fine)} fine, {len(old)} old, {len(new)} new)")
    for rel in fine:
        if not sorted(fine[rel][0]["points"]) == sorted(old[rel][0]["points"]) == sorted(new[rel][0]["points"]):
            sys.exit(f"CHR-0021: the modes measured different points of {rel}")
    seconds = {mode: sum(cpu for _, cpu in found.values()) for mode, found in
               (("fine", fine), ("uniform", old), ("edge", new))}
    ratio = seconds["uniform"] / seconds["edge"]
    worst_new, worst_old = differences(fine, new), differences(fine, old)
    lines = ["# Characterization benchmark", "",
             run_line("make char-bench"), "",
             "Generated by `make char-bench`: one arc per library cell at every corner (the input with the "
             "most sensitizing states, in its last state), every point of the kit's 7x7 index, measured on "
             "the klayout-pex netlist three times: by the new mode (`edge`: fine steps only around the "
             "output's edges), by the method before it (`uniform`: one largest step, 1/12 of the faster "
             "output edge, over each whole point) and by the accuracy reference (`fine`: the method before "
             "at a quarter of its step). CPU seconds from each job's rusage, ngspice included. Delays and "
             "transitions are compared with the reference's value, energies with the point's larger "
             "internal energy.", "",
             f"- arcs: {len(fine)}",
             f"- CPU seconds: new {seconds['edge']:.0f}, before {seconds['uniform']:.0f}, reference "
             f"{seconds['fine']:.0f}",
             f"- ratio, before / new: {ratio:.2f}", "",
             "| entry | new: largest difference | bound | where | before: largest difference |",
             "|---|---:|---:|---|---:|"]
    failed = []
    for key, bound in BOUNDS.items():
        d, where = worst_new[key]
        lines.append(f"| {key} | {d:+.2%} | {bound:.0%} | {where} | {worst_old[key][0]:+.2%} |")
        if not abs(d) <= bound:
            failed.append(f"{key} {d:+.2%} at {where}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    if failed:
        sys.exit("CHR-0020: past the bound: " + "; ".join(failed))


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
