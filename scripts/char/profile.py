#!/usr/bin/env python3
"""Where a characterization arc's time goes: the simulator's own account of each run of one arc, in every
mode (ngspice's and VACASK's), on a small and a large cell.

  profile.py OUT.md WORKDIR CORNER CELLDIR...

Per cell: the extracted network's size (devices, R, C, ngspice's equations), the cost of starting
ngspice and loading the models and the netlist (a run of the bench that simulates nothing), and per mode
and run (the probe, the points, the re-runs): time points, rejected points, Newton iterations in the
operating points and in the transients, the CPU seconds of the process and what ngspice books to loading
the devices and to factoring and solving the matrix. Then the same points once more on the netlist with
its parasitics removed (every resistor shorted, every capacitor dropped): the share of the parasitic
network in a step's cost.
"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from run_info import run_line  # noqa: E402
from characterize import MODES, Bench, kit_index, measure_arc, read_cell, sample_arc, stimulus  # noqa: E402
from spice import run_ngspice  # noqa: E402

ACCOUNT = {"equations": r"Circuit Equations = (\d+)", "iterations": r"Total iterations = (\d+)",
           "tran_iterations": r"Transient iterations = (\d+)", "points": r"Transient timepoints = (\d+)",
           "rejected": r"Rejected timepoints = (\d+)", "load_s": r"Transient load time = (\S+)",
           "factor_s": r"Transient factor time = (\S+)", "solve_s": r"Transient solve time = (\S+)",
           "analysis_s": r"Transient analysis time = (\S+)"}


def children_cpu():
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return c.ru_utime + c.ru_stime


# VACASK's `print stats` (one account of the whole run: it does not part the operating points' iterations
# from the transients', and times the Newton solver as a whole).
ACCOUNT_VACASK = {"iterations": r"NR solver iterations:\s+(\d+)", "points": r"Accepted timepoints:\s+(\d+)",
                  "rejected": r"Rejected timepoints:\s+(\d+)", "load_s": r"Eval and load time:\s+(\S+)",
                  "refactor_s": r"Real refactorization time:\s+(\S+)", "solve_s": r"Real solve time:\s+(\S+)",
                  "analysis_s": r"NR solver time:\s+(\S+)"}


def account(log: Path):
    text = log.read_text()
    if "This is vacask" in text:
        found = {k: float(m.group(1)) for k, r in ACCOUNT_VACASK.items() if (m := re.search(r, text))}
        found["factor_s"] = found.pop("refactor_s", 0.0)
        found["tran_iterations"] = found.get("iterations", 0.0)
        found["tran"] = len(re.findall(r"^\s*analysis \S+ tran ", (log.parent / log.name[:-4]).read_text(), re.M))
        return found
    found = {k: float(m.group(1)) for k, r in ACCOUNT.items() if (m := re.search(r, text))}
    found["tran"] = len(re.findall(r"^\s*No\. of Data Rows", text, re.M))
    return found


def network(netlist: Path):
    lines = [l for l in netlist.read_text().splitlines() if l[:1] not in ("*", "+", ".", "")]
    return {k: sum(1 for l in lines if l[0].upper() == k) for k in "XRC"}


def without_parasitics(netlist: Path, out: Path):
    """The same devices with every resistor shorted (its nodes merged) and every capacitor dropped."""
    lines = netlist.read_text().splitlines()
    parent = {}

    def root(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    ports = next(l.split()[2:] for l in lines if l.upper().startswith(".SUBCKT"))
    for l in lines:
        if l[:1].upper() == "R":
            a, b = root(l.split()[1]), root(l.split()[2])
            if a != b:
                a, b = (b, a) if b in ports else (a, b)
                parent[b] = a
    kept = []
    for l in lines:
        f = l.split()
        if l[:1].upper() == "X":
            kept.append(" ".join([f[0]] + [root(n) for n in f[1:5]] + f[5:]))
        elif l[:1].upper() not in ("R", "C"):
            kept.append(l)
    out.write_text("\n".join(kept) + "\n")


def profile_cell(cell_dir: Path, corner: str, work: Path):
    name, inputs, truth, drive = read_cell(cell_dir)
    netlist = cell_dir / f"{name}.kpex.spice"
    pin, state = sample_arc(inputs, truth)
    rows = []
    # Start-up: the bench of the arc, loaded and left at once.
    start = Bench(name, netlist, corner, work / "start", inputs, pin, state, stimulus(kit_index(drive)[2]))
    before = children_cpu()
    run_ngspice(start.work, start.deck + [".control", "rusage all", ".endc", ".end", ""], "start.cir")
    startup = children_cpu() - before
    size = {**network(netlist), **account(start.work / "start.cir.log")}
    per_mode = {}
    for mode in MODES:
        before = children_cpu()
        measure_arc(cell_dir, netlist, corner, pin, state, work / mode, mode=mode)
        total = children_cpu() - before
        runs = sorted((work / mode).glob("*.cir.log"), key=lambda f: (f.name != "probe.cir.log", f.name))
        per_mode[mode] = total
        for log in runs:
            a = account(log)
            rows.append(f"| {name} | {mode} | {log.name.split('.')[0]} | {a['tran']:.0f} | {a['points']:.0f} | "
                        f"{a['rejected']:.0f} | {a['iterations'] - a['tran_iterations']:.0f} | "
                        f"{a['tran_iterations']:.0f} | {a['load_s']:.2f} | {a['factor_s'] + a['solve_s']:.2f} | "
                        f"{a['analysis_s']:.2f} |")
        rows.append(f"| {name} | {mode} | whole arc, CPU s | | | | | | | | {total:.2f} |")
    # The parasitic network's share: the first points run again without it.
    bare = work / "bare.spice"
    without_parasitics(netlist, bare)
    shares = []
    for net, tag in ((netlist, "extracted"), (bare, "devices only")):
        d = work / ("share-" + tag.replace(" ", "-"))
        d.mkdir(parents=True, exist_ok=True)
        deck = (work / "uniform/points0.cir").read_text().replace(".include cell.spice", f".include {net.resolve()}")
        (d / "points.cir").write_text(deck)
        (d / ".spiceinit").write_text((work / "uniform/.spiceinit").read_text())
        (d / "corner.spice").write_text((work / "uniform/corner.spice").read_text())
        before = children_cpu()
        run = subprocess.run(["ngspice", "-b", "points.cir"], cwd=d, capture_output=True, text=True,
                             env={**os.environ, "PDK": "ihp-sg13g2"})
        shares.append(children_cpu() - before)
        (d / "points.cir.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "No. of Data Rows" not in run.stdout:
            sys.exit(f"CHR-0040: the {tag} run of {name} failed; see {d / 'points.cir.log'}")
    return {"name": name, "arc": f"{pin}_{state}", "size": size, "startup": startup, "rows": rows,
            "modes": per_mode, "share": shares}


def main():
    if len(sys.argv) < 5:
        sys.exit(__doc__)
    out, work, corner, cells = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], [Path(c) for c in sys.argv[4:]]
    os.environ["CHAR_PROFILE"] = "1"
    results = [profile_cell(c, corner, work / c.name) for c in cells]
    text = ["# Characterization profile", "",
            run_line("make char-profile"), "",
            f"Generated by `make char-profile`: one arc per cell (the benchmark's) at {corner}, every mode, "
            "the simulator's own account of each run (ngspice's `rusage all`, VACASK's `print stats`, which "
            "counts the operating points' iterations with the transients' and times its whole Newton solver "
            "as the analysis). CPU seconds of one process each.", "",
            "| cell | arc | devices | R | C | equations | start-up and loading, CPU s |",
            "|---|---|---:|---:|---:|---:|---:|"]
    for r in results:
        s = r["size"]
        text.append(f"| {r['name']} | {r['arc']} | {s['X']} | {s['R']} | {s['C']} | {s.get('equations', 0):.0f} | "
                    f"{r['startup']:.2f} |")
    text += ["", "Per run of the arc: transients, accepted and rejected time points, Newton iterations in the "
             "operating points and in the transients, and ngspice's seconds for loading the devices, for "
             "factoring and solving the matrix, and for the whole transient analysis.", "",
             "| cell | mode | run | transients | time points | rejected | OP iterations | transient iterations "
             "| load s | factor+solve s | analysis s |", "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in results:
        text += r["rows"]
    text += ["", "The parasitic network's share: the first points run of the method before (`uniform`), CPU "
             "seconds of the process on the extracted netlist and on its devices alone (resistors shorted, "
             "capacitors dropped).", "", "| cell | extracted | devices only | share of the network |", "|---|---:|---:|---:|"]
    for r in results:
        full, bare = r["share"]
        text.append(f"| {r['name']} | {full:.2f} | {bare:.2f} | {1 - bare / full:.0%} |")
    text += ["", "CPU of ngspice's edge mode over VACASK's, on these arcs: " +
             ", ".join(f"{r['name']} {r['modes']['edge'] / r['modes']['vacask']:.2f}" for r in results)]
    out.write_text("\n".join(text) + "\n")
    print("\n".join(text))


if __name__ == "__main__":
    main()
