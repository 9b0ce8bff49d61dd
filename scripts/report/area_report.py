#!/usr/bin/env python3
"""Area report: each laid-out cell's width in sites and transistor count next to the kit's nearest
equivalent: the kit cell of the same function (same drive where the kit has it), or else what a
synthesis tool builds from the kit's cells (Yosys and ABC mapping our functional model onto the kit's
Liberty). Where ours is wider, the row says why.
The drive limits, each written as a verdict (and the exit status is 0 either way: the report records):
  - a re-made kit function (drive 1 or 2) no wider than the kit's cell;
  - a drive-1 library cell narrower than what Yosys and ABC build from the kit's cells;
  - a drive-2 and a drive-4 cell at most 1.7 and 3.2 times its family's drive-1 width (ours, from the
    library or the re-made kit functions);
  - a drive-X cell's largest input capacitance within 10 % of X times its family's drive 1's, each
    measured at tt on its klayout-pex netlist as the Liberty files measure it.
usage: area_report.py OUT.md KIT_MATCH_FILE WORK CELL_DIR...   (CELL_DIR holds NAME.geom.json, .cdl, .v,
       .kpex.spice)"""
import json
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIB = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SITE_AREA = 0.48 * 3.78  # um2 of one site of a row
CAP_WITHIN = 0.10  # a drive-X cell's largest input capacitance against X times its drive 1's

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from run_info import run_line  # noqa: E402
from kit_lef import kit_sites  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "char"))
from characterize import measure_caps, pin_capacitance  # noqa: E402


def devices(cdl_text):
    """Per subcircuit: (devices, fingers) from its M lines."""
    out, cell = {}, None
    for line in cdl_text.splitlines():
        if m := re.match(r"\.SUBCKT\s+(\S+)", line, re.I):
            cell = m.group(1)
            out[cell] = [0, 0]
        elif cell and line.startswith(("M", "m")):
            ng = re.search(r"\bng=(\d+)", line)
            out[cell][0] += 1
            out[cell][1] += int(ng.group(1)) if ng else 1
    return out


def synthesized(verilog, top):
    with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
        stat = Path(tmp) / "stat.txt"
        subprocess.run(["yosys", "-q", "-p", f"read_verilog {verilog}; synth -flatten -top {top}; "
                        f"abc -liberty {LIB}; opt_clean; tee -q -o {stat} stat -liberty {LIB}"],
                       check=True, capture_output=True, env={**os.environ, "TMPDIR": "/tmp"})
        text = stat.read_text()
    cells = re.findall(r"^\s+(\d+)\s+[0-9.]+\s+(sg13g2_\S+)", text, re.M)
    area = float(re.search(r"Chip area for module '\\\S+': ([0-9.]+)", text).group(1))
    return " + ".join(f"{n}x {c[7:]}" if n != "1" else c[7:] for n, c in cells), round(area / SITE_AREA)


DRIVE_LIMITS = {2: 1.7, 4: 3.2}  # widest a drive-X cell may be, in its family's drive-1 widths


def family(name):
    return name[len("fsg_"):].rsplit("_", 1)[0]


def drive_of(name):
    return int(name.rsplit("_", 1)[1])


def largest_cap(cell_dir: Path, work: Path):
    pins = measure_caps(cell_dir, cell_dir / f"{cell_dir.name}.kpex.spice", "tt", work / cell_dir.name)
    return max(pin_capacitance(c) for c in pins.values())


def capacitance_verdicts(cell_dirs, work: Path):
    """Each drive-X cell's largest input capacitance against X times its family's drive 1's."""
    dirs = {Path(d).name: Path(d) for d in cell_dirs}
    pairs = [(n, f"fsg_{family(n)}_1") for n in sorted(dirs) if drive_of(n) > 1]
    wanted = sorted({c for pair in pairs for c in pair if c in dirs})
    with ProcessPoolExecutor(int(os.environ.get("JOBS", os.cpu_count()))) as pool:
        caps = dict(zip(wanted, pool.map(largest_cap, [dirs[c] for c in wanted], [work] * len(wanted))))
    out = []
    for name, one in pairs:
        drive = drive_of(name)
        what = f"{name} largest input capacitance within {CAP_WITHIN:.0%} of {drive} x its drive 1's ({one})"
        if one not in caps:
            out.append((what, "no drive-1 cell of ours", False))
            continue
        ratio = caps[name] / (drive * caps[one])
        out.append((what, f"{caps[name] * 1e3:.2f} fF against {drive} x {caps[one] * 1e3:.2f} ({ratio:.3f})",
                    abs(ratio - 1) <= CAP_WITHIN))
    return out


def main():
    out, match_file, work, cell_dirs = sys.argv[1], sys.argv[2], Path(sys.argv[3]), sys.argv[4:]
    matches = {l.split()[0]: l.split()[1:] for l in open(match_file) if l.strip()}
    sites = kit_sites()
    kit_dev = devices((KIT / "cdl/sg13g2_stdcell.cdl").read_text())
    rows, ours, verdicts = [], {}, []
    for d in sorted(cell_dirs, key=lambda p: Path(p).name):
        name = Path(d).name
        ours[name] = json.load(open(f"{d}/{name}.geom.json"))["sites"]
    for d in sorted(cell_dirs, key=lambda p: Path(p).name):
        name = Path(d).name
        ours_sites = ours[name]
        n_dev, n_fing = devices(Path(f"{d}/{name}.cdl").read_text())[name]
        drive = drive_of(name)
        same = matches.get(name, [])
        if same:
            kit = next((k for k in same if k.endswith(f"_{drive}")), same[0])
            kit_text, kit_s, kit_t = kit[7:], sites[kit], kit_dev[kit][1]
        else:
            kit_text, kit_s = synthesized(f"{d}/{name}.v", name)
            kit_t = None
        why = ""
        if ours_sites > kit_s:
            why = (f"{n_fing} fingers of the row's height where the kit has {kit_t} transistors"
                   if kit_t is not None else f"{n_fing} fingers for one stage; the kit needs several cells")
        one = ours.get(f"fsg_{family(name)}_1")
        ratio = f"{ours_sites / one:.2f}" if one and drive > 1 else "-"
        rows.append(f"| {name} | {ours_sites} | {n_dev} ({n_fing}) | {kit_text} | {kit_s} | "
                    f"{kit_t if kit_t is not None else '-'} | {ratio} | {why} |")
        if same and kit.endswith(f"_{drive}"):  # a re-made kit function: the kit's own cell is its bound
            verdicts.append((f"{name} no wider than {kit}", f"{ours_sites} sites against {kit_s}", ours_sites <= kit_s))
        elif drive == 1 and not same:
            verdicts.append((f"{name} narrower than the kit's composition {kit_text}",
                             f"{ours_sites} sites against {kit_s}", ours_sites < kit_s))
        elif drive in DRIVE_LIMITS:
            limit = DRIVE_LIMITS[drive]
            verdicts.append((f"{name} at most {limit} x its drive 1 (fsg_{family(name)}_1)",
                             f"{ours_sites} / {one} = {ours_sites / one:.2f}" if one else "no drive-1 cell of ours",
                             bool(one) and ours_sites <= limit * one))
    verdicts += capacitance_verdicts(cell_dirs, work)
    failed = [v for v in verdicts if not v[2]]
    text = ["# Area: our cells next to the kit's nearest equivalent", "",
            run_line("make area-report"), "",
            "Generated by `make area-report` from the laid-out cells; sites of 0.48 um x 3.78 um. Transistors: "
            "devices (fingers). A kit composition is what Yosys and ABC map our function onto. Ratio: the cell's "
            "width over its family's drive-1 width (ours).", "",
            "| cell | sites | transistors | kit nearest | kit sites | kit transistors | ratio to drive 1 | why wider |",
            "|---|---|---|---|---|---|---|---|", *rows, "",
            "## Drive limits", "",
            f"{len(verdicts) - len(failed)} of {len(verdicts)} met. A re-made kit function no wider than "
            "the kit's cell; a drive-1 library cell narrower than the kit's composition; drive 2 and 4 at most "
            + " and ".join(f"{v} x" for v in DRIVE_LIMITS.values()) + " the family's drive 1; a drive-X cell's "
            f"largest input capacitance within {CAP_WITHIN:.0%} of X times its drive 1's (each pin measured at tt "
            "on its klayout-pex netlist as the Liberty files measure it).", "",
            "| limit | measured | verdict |", "|---|---|---|",
            *[f"| {what} | {measured} | {'met' if ok else 'NOT MET'} |" for what, measured, ok in verdicts], ""]
    Path(out).write_text("\n".join(text))


if __name__ == "__main__":
    main()
