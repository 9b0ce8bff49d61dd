#!/usr/bin/env python3
"""The committed Liberty against fresh ngspice runs on one cell's extracted netlist, at one corner.

  verify.py CELLDIR NETLIST CORNER LIBERTY WORKDIR

One arc is checked: the input with the most sensitizing states, in its last state (so that its `when`
must select the right tables). OpenSTA reads the Liberty back and looks the arc up, with the side
inputs set by case analysis, at:
  - two index points, (first slew, first load) and (last slew, last load): the regenerated values must
    equal the committed ones at the file's precision, five significant digits (CHR-0011); the full
    regeneration is `make liberty`;
  - a point between index values (the middle of the 4th and 5th slews and loads): the simulation must
    land within 10 % of the table's interpolation for cell_rise, cell_fall, rise_transition and
    fall_transition (CHR-0010).
An input that could not be checked fails with its own ID: the cell's directory or truth table missing
(CHR-0014), the netlist missing or empty (CHR-0015), the Liberty file missing or empty (CHR-0016), a
Liberty file OpenSTA does not read cleanly (CHR-0017), a netlist ngspice does not simulate at an operating
point (CHR-0018).
"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from characterize import kit_index, measure_arc, read_cell, sample_arc  # noqa: E402
from spice import deck_setup, run_ngspice  # noqa: E402

BOUND = 0.10
KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def sta_lookup(name, inputs, pin, state, liberty: Path, points, work: Path):
    """Delays and transitions OpenSTA takes from LIBERTY for the arc at each (slew, load): the side
    inputs are constants, so every timing group of the pin but the one whose `when` holds is disabled;
    report_dcalc gives the table values of each group in the order of the timing edges (to 9 decimals: a
    10 ps transition needs 7 for its five significant digits)."""
    work.mkdir(parents=True, exist_ok=True)
    ports = [p.lower() for p in inputs]
    (work / "top.v").write_text(
        f"module top ({', '.join(ports)}, y);\n  input {', '.join(ports)};\n  output y;\n"
        f"  {name} u ({', '.join(f'.{p}({p.lower()})' for p in inputs)}, .Y(y));\nendmodule\n")
    tcl = [f"read_liberty {liberty}", f"read_verilog {work / 'top.v'}", "link_design top"]
    tcl += [f"set_case_analysis {state[i]} [get_ports {p.lower()}]" for i, p in enumerate(inputs) if p != pin]
    edges = f"[get_timing_edges -from [get_pins u/{pin}] -to [get_pins u/Y]]"
    tcl.append(f'foreach e {edges} {{ puts "EDGE [$e is_disabled_constant] [$e cond]" }}')
    for k, (slew, load) in enumerate(points):
        tcl += [f"set_input_transition {slew} [get_ports {pin.lower()}]", f"set_load {load} [get_ports y]",
                f'puts "POINT {k}"', f"report_dcalc -from [get_pins u/{pin}] -to [get_pins u/Y] -digits 9"]
    tcl.append("exit")
    (work / "lookup.tcl").write_text("\n".join(tcl) + "\n")
    if shutil.which("sta") is None:
        sys.exit("CHR-0019: sta (OpenSTA) is not on PATH: the committed table cannot be looked up")
    run = subprocess.run(["sta", "-no_init", "-no_splash", str(work / "lookup.tcl")], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (work / "lookup.log").write_text(run.stdout + run.stderr)
    # OpenSTA names the file in every message of its Liberty reader.
    read = [l for l in (run.stdout + run.stderr).splitlines() if re.match(r"(Error|Warning)\b", l) and str(liberty) in l]
    if read:
        print("\n".join(read[:5]))
        sys.exit(f"CHR-0017: OpenSTA does not read {liberty} cleanly; see {work}/lookup.log")
    enabled = [i for i, m in enumerate(re.finditer(r"^EDGE (\d)", run.stdout, re.M)) if m.group(1) == "0"]
    if len(enabled) != 1:
        sys.exit(f"CHR-0012: OpenSTA enables {len(enabled)} timing groups of {pin} in state {state}, not one; "
                 f"see {work}/lookup.log")
    found = []
    for block in run.stdout.split("POINT ")[1:]:
        group = block.split("Arc sense:")[1:][enabled[0]]
        values = {}
        # The input rising makes the output fall (negative unate); each edge: delay, then slew.
        for edge, out in (("^ -> Y v", "fall"), ("v -> Y ^", "rise")):
            section = group[group.index(f"{pin} {edge}"):]
            delay, slew = [float(x) for x in re.findall(r"Table value = ([-0-9.eE]+)", section)[:2]]
            values[f"cell_{out}"], values[f"{out}_transition"] = delay, slew
        found.append(values)
    if len(found) != len(points):
        sys.exit(f"CHR-0012: OpenSTA looked up {len(found)} of {len(points)} points; see {work}/lookup.log")
    return found


def simulates(name, inputs, netlist: Path, corner, work: Path):
    """ngspice solves the cell's operating point with every input low; a netlist it cannot read would
    otherwise only show as a bench that measured nothing."""
    vdd, ports, node = deck_setup(name, netlist, corner, work)
    outputs = [p for p in ports if p not in inputs and p not in ("VDD", "VSS")]
    deck = [f"* {name} at {corner}: operating point, every input low", ".include corner.spice",
            ".include cell.spice", f"VDD vdd 0 {vdd}", f"X1 {' '.join(node[p] for p in ports)} {name}",
            *[f"V{p} {node[p]} 0 0" for p in inputs],
            ".control", "op", *[f"print v({node[p]})" for p in outputs], ".endc", ".end", ""]
    text = run_ngspice(work, deck, "op.cir")
    if not outputs or not all(re.search(rf"^v\({node[p]}\) = ", text, re.M) for p in outputs):
        sys.exit(f"CHR-0018: ngspice does not simulate {netlist} at {corner}; see {work}/op.cir.log")


def same_to_five_digits(got, committed):
    """Equal at the file's precision: within one unit of the fifth significant digit, so that a value
    on a rounding boundary, simulated on another machine, still counts as the same."""
    unit = 10 ** (math.floor(math.log10(abs(committed))) - 4) if committed else 1e-9
    return abs(float(f"{got:.5g}") - committed) <= unit * 1.0001


def main():
    cell_dir, netlist, corner, liberty, work = (Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3],
                                                Path(sys.argv[4]).resolve(), Path(sys.argv[5]))
    if not (cell_dir / f"{cell_dir.name}.truth").is_file():
        sys.exit(f"CHR-0014: no cell {cell_dir} (its directory or its truth table is missing)")
    for path, what, code in ((netlist, "netlist", "CHR-0015"), (liberty, "Liberty file", "CHR-0016")):
        if not path.is_file() or path.stat().st_size == 0:
            sys.exit(f"{code}: no {what} {path} (missing or empty)")
    name, inputs, truth, drive = read_cell(cell_dir)
    simulates(name, inputs, netlist, corner, work / "op")
    slews, loads, _ = kit_index(drive)
    pin, state = sample_arc(inputs, truth)
    exact = [(slews[0], loads[0]), (slews[-1], loads[-1])]
    between = ((slews[3] + slews[4]) / 2, (loads[3] + loads[4]) / 2)
    points = exact + [between]
    sim = measure_arc(cell_dir, netlist, corner, pin, state, work / "sim", points)["points"]
    table = sta_lookup(name, inputs, pin, state, liberty, points, work / "sta")
    problems = []
    print(f"{name} {corner}: arc {pin} in state {state}")
    for k, (s, c) in enumerate(points):
        got = sim[f"{s}_{c}"]
        for key in KEYS:
            want = table[k][key]
            if k < len(exact):
                ok = same_to_five_digits(got[key], want)
                verdict = "equal" if ok else "CHR-0011: regenerated value differs from the committed one"
            else:
                ok = abs(got[key] / want - 1) <= BOUND
                verdict = f"{got[key] / want - 1:+.1%}" + ("" if ok else f": CHR-0010: beyond {BOUND:.0%}")
            print(f"  slew {s:.5g} ns load {c:.5g} pF {key:16s} simulated {got[key]:.5g} table {want:.5g}  {verdict}")
            if not ok:
                problems.append(key)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
