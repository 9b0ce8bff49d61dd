#!/usr/bin/env python3
"""Writes reports/compare.md: each design of our own built by scripts/block/compare.mk four times, with
the kit's cells only (kit) and with ours added (fsg), each with the flow's speed script and its area
script (ABC_AREA=1). For each build, the flow's own figures stand beside the same figures recomputed
apart from the flow: the synthesized area (Yosys's stat, synth_stat.txt) as the sum of the Liberty
areas of the synthesized netlist's instances; the standard-cell area after the flow (6_report.json) as
the sum of the LEF footprints (SIZE) of the final DEF's components (fill cells aside, antenna diodes
counted; the kit's Liberty states a22oi_1 smaller than its footprint); worst setup slack and total power (6_report.json)
by OpenSTA from the final netlist, SDC and SPEF (compare_sta.tcl). A pair further apart than its
tolerance fails (BLK-0031), so that a figure read from the wrong field, corner or build shows; a figure
that cannot be read fails (BLK-0032), as does a build that is not what its name says (BLK-0033: the
other synthesis script, our cells in a kit build, our Liberty missing from an fsg build) and a set of
builds that is not every design four ways, at one period per design (BLK-0034). Each message is one
line naming the build and the figure.
The report then judges, per design and script, two limits on the flow's figures: the standard-cell
area after the flow no larger with our cells than with the kit's alone, and the worst setup slack no
worse. A limit not met is printed (NOT MET) with its numbers; it does not fail the report.
usage: compare_report.py --kit-lib LIB --fsg-lib LIB --kit-lef LEF --fsg-lef LEF --design NAME=RTL...
                         --out MD [--command CMD] [--flow-threads N] DESIGN-CELLS-SCRIPT=WORK_HOME..."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from run_info import run_line  # noqa: E402

HERE = Path(__file__).resolve().parent
FILL = re.compile(r"^sg13g2_fill_\d+$")
CELLS = ("kit", "fsg")
SCRIPTS = ("speed", "area")
# Recomputed against the flow's figure: the areas to the six digits the flow and Yosys write, the slack
# to a picosecond, the power to 1 %.
TOLERANCE = {"synth_area": ("rel", 1e-5), "area": ("rel", 1e-5), "slack": ("abs", 0.001), "power": ("rel", 0.01)}
FIGURE = {"synth_area": "synthesized area", "area": "standard-cell area after the flow",
          "slack": "worst setup slack", "power": "total power"}
# What each design is, for the report's reader.
ABOUT = {
    "cmp_alu": "a 16-bit magnitude comparator, a priority encoder and a small ALU between two register "
               "stages: control logic rich in AND-OR-INVERT and OR-AND-INVERT terms",
    "mul16": "a 16x16 unsigned multiplier between two register stages: a datapath, its partial products "
             "summed by the adder array Yosys makes of `*`",
}
# Words of a netlist's module body that are no instance.
KEYWORDS = {"input", "output", "inout", "wire", "reg", "assign", "module", "endmodule", "supply0", "supply1", "tri"}


class Unread(Exception):
    """A figure that cannot be read: its message names what is missing."""


def stop(msg):
    sys.exit(msg)


def text(path: Path) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as e:
        raise Unread(f"{path}: {e.strerror or e}")


def number(value, what) -> float:
    """A finite number, or Unread: a field the flow left empty, 'N/A' or infinite is no figure."""
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise Unread(f"{what} is {value!r}, not a number")
    if not math.isfinite(x):
        raise Unread(f"{what} is {value!r}, not a finite number")
    return x


def footprints(*lefs):
    """{macro: width x height in um2} from the LEFs' SIZE statements"""
    out = {}
    for lef in lefs:
        found = re.findall(r"^MACRO (\S+)\n(?:(?!^END \1\b).*\n)*?\s*SIZE (\S+) BY (\S+) ;", text(Path(lef)), re.M)
        if not found:
            raise Unread(f"{lef}: no MACRO with a SIZE")
        out.update((m, float(w) * float(h)) for m, w, h in found)
    return out


def liberty_areas(*libs):
    """{cell: area in um2} from the Liberty files' cell groups (the area before the cell's first group)."""
    out = {}
    for lib in libs:
        found = re.findall(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?\barea\s*:\s*([-+\d.eE]+)\s*;", text(Path(lib)))
        if not found:
            raise Unread(f"{lib}: no cell with an area")
        out.update((c, float(a)) for c, a in found)
    return out


def known_cells(words, where, known):
    """words, each a cell that known holds, or Unread: no instance drops out of a sum."""
    unknown = sorted(set(words) - set(known))
    if unknown:
        raise Unread(f"{where}: no area for cell {unknown[0]}" + (f" and {len(unknown) - 1} more" if len(unknown) > 1 else ""))
    return words


def instances(netlist: Path, top, known):
    """[cell name] of every instance of the module top (a flat netlist, Yosys's or write_verilog's)."""
    body = re.search(rf"^\s*module\s+{top}\b(.*?)^\s*endmodule\b", text(netlist), re.M | re.S)
    if not body:
        raise Unread(f"{netlist}: no module {top} with its endmodule")
    words = [w for w in re.findall(r"^\s*([A-Za-z_]\w*)\s+\\?[^\s(]+\s*\(", body.group(1), re.M) if w not in KEYWORDS]
    if not words:
        raise Unread(f"{netlist}: no instance in module {top}")
    return known_cells(words, netlist, known)


def components(def_file: Path, known):
    """[cell name] of every component of a DEF: the placed design's cells, the physical ones too (the
    antenna diodes the router inserts take area, and write_verilog leaves them out of the netlist)."""
    m = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS\b", text(def_file), re.M | re.S)
    if not m:
        raise Unread(f"{def_file}: no COMPONENTS section with its END")
    words = re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(2), re.M)
    if not words or len(words) != int(m.group(1)):
        raise Unread(f"{def_file}: {len(words)} components where its COMPONENTS line says {m.group(1)}")
    return known_cells(words, def_file, known)


def run(build, work: Path, top, cells, script, libs, our_lib, cell_area, lib_area):
    """The figures of one build; Unread names the first that cannot be read. our_lib: our Liberty's file
    name, which Yosys's log names when it read it."""
    base = f"ihp-sg13g2/{top}/base"
    results, logs, reports = work / "results" / base, work / "logs" / base, work / "reports" / base
    try:
        metrics = json.loads(text(logs / "6_report.json"))
    except json.JSONDecodeError as e:
        raise Unread(f"{logs / '6_report.json'} does not read as JSON: {e}")
    field = lambda key: number(metrics.get(key), f"{logs / '6_report.json'} {key}")
    flow = {"area": field("finish__design__instance__area__stdcell"),
            "slack": field("finish__timing__setup__ws"), "power": field("finish__power__total")}

    synth = re.search(r"Chip area for module '\\?" + top + r"':\s*(\S+)", text(reports / "synth_stat.txt"))
    if not synth:
        raise Unread(f"{reports / 'synth_stat.txt'}: no chip area of module {top}")
    flow["synth_area"] = number(synth.group(1), f"{reports / 'synth_stat.txt'} chip area")

    # The build is what its name says: the synthesis script it ran, our Liberty read or not.
    yosys_log = text(logs / "1_2_yosys.log")
    ran = re.findall(r"^Using ABC (speed|area) script\.$", yosys_log, re.M)
    if ran != [script]:
        stop(f"BLK-0033: {build}: {logs / '1_2_yosys.log'} names the ABC script(s) {ran or 'none'}, the build's is {script}")
    read_ours = our_lib in yosys_log
    if read_ours != (cells == "fsg"):
        stop(f"BLK-0033: {build}: Yosys {'read' if read_ours else 'did not read'} our Liberty {our_lib}")

    synth_cells = instances(results / "1_2_yosys.v", top, lib_area)
    final = [c for c in components(results / "6_final.def", cell_area) if not FILL.match(c)]
    ours = [c for c in final if c.startswith("fsg_")]
    if ours and cells == "kit":
        stop(f"BLK-0033: {build}: {len(ours)} instances of our cells in a build with the kit's cells only")

    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "compare_sta.tcl")],
                         env={**os.environ, "LIBS": " ".join(libs), "NETLIST": str(results / "6_final.v"),
                              "SDC": str(results / "6_final.sdc"), "SPEF": str(results / "6_final.spef"), "TOP": top},
                         capture_output=True, text=True)
    slack = re.search(r"^worst slack max\s+(\S+)", sta.stdout, re.M)
    power = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", sta.stdout, re.M)
    if sta.returncode != 0 or not slack or not power:
        why = (sta.stderr.strip() or sta.stdout.strip() or f"exit {sta.returncode}").splitlines()[-1]
        raise Unread(f"OpenSTA (compare_sta.tcl) gave no {'worst slack' if not slack else 'total power'}: {why}")
    own = {"synth_area": sum(lib_area[c] for c in synth_cells), "area": sum(cell_area[c] for c in final),
           "slack": number(slack.group(1), "OpenSTA's worst slack"), "power": number(power.group(1), "OpenSTA's total power")}
    period = re.search(r"^create_clock\b.*-period\s+(\S+)", text(results / "6_final.sdc"), re.M)
    if not period:
        raise Unread(f"{results / '6_final.sdc'}: no create_clock with a period")
    for what, value in (("the flow's", flow), ("the recomputed", own)):
        for k in ("synth_area", "area", "power"):
            if value[k] <= 0:
                raise Unread(f"{what} {FIGURE[k]} is {value[k]:g}")
    used = {}
    for c in ours:
        used[c] = used.get(c, 0) + 1
    return {
        "flow": flow, "own": own,
        "period": number(period.group(1), f"{results / '6_final.sdc'} period"),
        "instances": len(final),
        "used": used,
        "ours_area": sum(cell_area[c] for c in ours),
        "seconds": number(text(work / "flow.seconds").strip(), f"{work / 'flow.seconds'}"),
    }


def agree(kind, flow, own):
    how, tol = TOLERANCE[kind]
    return abs(flow - own) <= (tol if how == "abs" else tol * abs(flow))


def change(new, old):
    return f"{(new / old - 1) * 100:+.1f} %"


def limits(kit, fsg):
    """The two limits of one design and script (its kit and fsg builds), each (met, what it says)."""
    ka, fa = kit["flow"]["area"], fsg["flow"]["area"]
    ks, fs = kit["flow"]["slack"], fsg["flow"]["slack"]
    return [
        (fa <= ka, f"fsg {fa:,.1f} against kit {ka:,.1f} um2 ({change(fa, ka)})"),
        (fs >= ks, f"fsg {fs:.3f} against kit {ks:.3f} ns ({(fs - ks) * 1000:+.0f} ps)"),
    ]


def verdict(met, what):
    return f"{'met' if met else 'NOT MET'}: {what}"


def design_table(d, builds, threads):
    b = lambda cells, script: builds[(d, cells, script)]

    def row(label, fmt, against=None):
        cells = []
        for s in SCRIPTS:
            kit, fsg = b("kit", s), b("fsg", s)
            cells += [fmt(kit), fmt(fsg), against(fsg, kit) if against else ""]
        return f"| {label} | " + " | ".join(cells) + " |"

    flow = lambda k, scale=1, digits=1: (lambda x: f"{x['flow'][k] * scale:,.{digits}f}")
    lines = [
        "| figure | kit, speed | fsg, speed | fsg against kit | kit, area | fsg, area | fsg against kit |",
        "|---|---:|---:|---:|---:|---:|---:|",
        row("synthesized area (um2, Yosys)", flow("synth_area"),
            lambda f, k: change(f["flow"]["synth_area"], k["flow"]["synth_area"])),
        row("standard-cell area after the flow (um2)", flow("area"), lambda f, k: change(f["flow"]["area"], k["flow"]["area"])),
        row("worst setup slack (ns)", flow("slack", 1, 3), lambda f, k: f"{(f['flow']['slack'] - k['flow']['slack']) * 1000:+.0f} ps"),
        row("total power (mW)", flow("power", 1e3, 3), lambda f, k: change(f["flow"]["power"], k["flow"]["power"])),
        row("instances (fill aside)", lambda x: f"{x['instances']:,}"),
        row("instances of ours (their area, um2)",
            lambda x: f"{sum(x['used'].values()):,} ({x['ours_area']:,.1f})" if x["used"] else "0"),
        row(f"flow time (s, {'one thread' if threads == 1 else f'{threads} threads'})", lambda x: f"{x['seconds']:,.0f}"),
        "",
    ]
    for s in SCRIPTS:
        used = b("fsg", s)["used"]
        lines.append(f"Our cells the fsg build with the {s} script uses: "
                     + (", ".join(f"{c} x{n}" for c, n in sorted(used.items())) or "none") + ".")
        lines.append("")
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--kit-lib", required=True)
    ap.add_argument("--fsg-lib", required=True)
    ap.add_argument("--kit-lef", required=True)
    ap.add_argument("--fsg-lef", required=True)
    ap.add_argument("--design", action="append", required=True, help="NAME=RTL, in the report's order")
    ap.add_argument("--out", required=True)
    ap.add_argument("--command", default="make compare")
    ap.add_argument("--flow-threads", type=int, default=1)
    ap.add_argument("builds", nargs="+", help="DESIGN-CELLS-SCRIPT=WORK_HOME")
    a = ap.parse_args()
    designs = dict(d.split("=", 1) for d in a.design)
    want = {(d, c, s) for d in designs for c in CELLS for s in SCRIPTS}
    work = {}
    for arg in a.builds:
        name, _, path = arg.partition("=")
        key = tuple(name.rsplit("-", 2))
        if key not in want or not path:
            stop(f"BLK-0034: {arg}: no build of {', '.join(designs)} (DESIGN-kit|fsg-speed|area=WORK_HOME)")
        if key in work:
            stop(f"BLK-0034: build {name} named twice")
        work[key] = Path(path)
    if want - set(work):
        stop(f"BLK-0034: no build {', '.join('-'.join(k) for k in sorted(want - set(work)))}: every design is built four ways")
    unknown = sorted(set(designs) - set(ABOUT))
    if unknown:
        stop(f"BLK-0034: design {unknown[0]} has no description in compare_report.py (ABOUT)")

    try:
        cell_area = footprints(a.kit_lef, a.fsg_lef)
        lib_area = liberty_areas(a.kit_lib, a.fsg_lib)
    except Unread as e:
        stop(f"BLK-0032: the cells' areas: {e}")
    builds = {}
    for key in sorted(work, key=lambda k: (list(designs).index(k[0]), CELLS.index(k[1]), SCRIPTS.index(k[2]))):
        d, cells, script = key
        libs = [a.kit_lib] + ([a.fsg_lib] if cells == "fsg" else [])
        try:
            builds[key] = run("-".join(key), work[key], d, cells, script, libs, Path(a.fsg_lib).name, cell_area, lib_area)
        except Unread as e:
            stop(f"BLK-0032: {'-'.join(key)}: {e}")
    problems = [f"BLK-0031: {'-'.join(key)} {FIGURE[k]}: the flow reports {b['flow'][k]:.6g}, recomputed {b['own'][k]:.6g}"
                for key, b in builds.items() for k in TOLERANCE if not agree(k, b["flow"][k], b["own"][k])]
    for d in designs:
        periods = {builds[(d, c, s)]["period"] for c in CELLS for s in SCRIPTS}
        if len(periods) != 1:
            problems.append(f"BLK-0034: the builds of {d} are timed at different periods: {sorted(periods)} ns")
    if problems:
        stop("\n".join(problems))

    verdicts = {(d, s): limits(builds[(d, "kit", s)], builds[(d, "fsg", s)]) for d in designs for s in SCRIPTS}
    lines = [
        "# With and without our cells",
        "",
        run_line(a.command), "",
        f"Generated by `make compare`. The designs of our own ({', '.join(designs)}), each synthesized by Yosys and",
        "built by OpenROAD-flow-scripts on ihp-sg13g2 to the end of the flow four times, with its SDC and one",
        "floorplan: with the kit's cells only (kit) and with our library's LEF, Liberty and GDS added (fsg), each",
        "with the flow's speed script (its default synthesis) and with its area script (`ABC_AREA=1`). A",
        "comparison only, at the typical corner, with the kit's own Liberty (under $PDK_ROOT). Each figure is the",
        "flow's (Yosys's stat, 6_report.json) and was recomputed apart from it: the synthesized area as the sum",
        "of the Liberty areas of the synthesized netlist's instances, the area after the flow as the sum of the",
        "LEF footprints of the final DEF's components (fill cells aside, antenna diodes counted), the slack and",
        "the power by OpenSTA from the final netlist, SDC and SPEF (default activity, as the flow's report).",
        "",
        "## The limits",
        "",
        "On the flow's figures, per design and script: with our cells added, the standard-cell area after the",
        "flow is no larger and the worst setup slack no worse than with the kit's cells alone.",
        "",
        "| design | script | area after the flow no larger | worst setup slack no worse |",
        "|---|---|---|---|",
    ]
    lines += [f"| {d} | {s} | {verdict(*v[0])} | {verdict(*v[1])} |" for (d, s), v in verdicts.items()]
    lines.append("")
    for d, rtl in designs.items():
        lines += [f"## {d}", "",
                  f"`{rtl}`: {ABOUT[d]}; clock period {builds[(d, 'kit', 'speed')]['period']:g} ns.", ""]
        lines += design_table(d, builds, a.flow_threads)
    Path(a.out).write_text("\n".join(lines))
    for (d, s), v in verdicts.items():
        for (met, what), name in zip(v, ("area after the flow no larger", "worst setup slack no worse")):
            print(f"compare  {d}, {s} script, {name}: {verdict(met, what)}")


if __name__ == "__main__":
    main()
