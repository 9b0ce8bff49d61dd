#!/usr/bin/env python3
"""The committed Liberty against the characterization run again, on one cell's extracted netlist at one
corner: the library's regeneration check.

  verify.py CELLDIR NETLIST CORNER LIBERTY WORKDIR

Every arc of the cell (every input in every state of the other inputs in which it flips the output) is
measured again on VACASK, as `make liberty` measures it, at the index points POINTS (the fastest slew with
the least load, the slowest slew with the largest load: the same on every run), and so are the cell's
pin capacitances and its leakage in every input state. Each value must print as the committed one does
(five significant digits, the Liberty writer's format): every arc's tables under its `when`, the default
groups (the worst over the states for timing, their mean for power), every pin's capacitances and
their ranges, the leakage of every state and the cell's. A value that prints otherwise fails (CHR-0011,
naming the arc, table and point). The full regeneration, every point of every table, is `make liberty`.

OpenSTA then reads the file and looks one arc up (the input with the most sensitizing states, in its last
state, so that its `when` must select the right tables) with the side inputs set by case analysis: at the
two points it must give the committed values (CHR-0011), and between the 4th and 5th slews and loads the
simulation must land within 10 % of the table's interpolation (CHR-0010).

An input that could not be checked fails with its own ID: the cell's directory or truth table missing
(CHR-0014), the netlist missing or empty (CHR-0015), the Liberty file missing or empty (CHR-0016), a
Liberty file that does not read or that OpenSTA does not read cleanly (CHR-0017), a netlist that VACASK does
not simulate at an operating point (CHR-0018), the cell or one of its groups or values missing from the
file (CHR-0027).
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import liberty  # noqa: E402
import vacask  # noqa: E402
from characterize import kit_index, measure_arc, measure_cell, read_cell, sample_arc, sensitizing  # noqa: E402

BOUND = 0.10
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = (("rise_power", "rise_energy"), ("fall_power", "fall_energy"))


def printed(value: float) -> str:
    """VALUE as the Liberty writer prints it (src/views/liberty.cpp: %.5g)."""
    return f"{value:.5g}"


def cell_group(path: Path, name: str) -> liberty.Group:
    """The cell's group of the Liberty file, parsed alone (the whole file would take a second of CPU in each
    of the checks)."""
    text = path.read_text()
    start = text.find(f"cell ({name})")
    if start < 0:
        sys.exit(f"CHR-0027: {path} has no cell ({name})")
    depth, end = 0, None
    for m in re.finditer(r"[{}]", text[start:]):
        depth += 1 if m.group(0) == "{" else -1
        if depth == 0:
            end = start + m.end()
            break
    if end is None:
        sys.exit(f"CHR-0017: {path}: the group of {name} does not end")
    try:
        return liberty.parse(text[start:end])
    except (AssertionError, IndexError, ValueError) as e:
        sys.exit(f"CHR-0017: {path}: the group of {name} does not read ({e})")


def when_of(inputs, pin, state):
    """The `when` of PIN's arc in STATE, as the Liberty writer spells it."""
    return "(" + " * ".join(("" if state[j] == "1" else "!") + p for j, p in enumerate(inputs) if p != pin) + ")"


class Committed:
    """The committed values of one cell, looked up by group and point; a group or value that is not there
    fails with CHR-0027."""

    def __init__(self, group: liberty.Group, liberty_path: Path):
        self.cell, self.path = group, liberty_path
        outputs = [p for p in group.find("pin") if p.attrs.get("direction") == "output"]
        if len(outputs) != 1:
            self.missing(f"{len(outputs)} output pins")
        self.out = outputs[0]

    def missing(self, what):
        sys.exit(f"CHR-0027: {self.path}: cell {self.cell.args[0]}: {what}")

    def _group(self, kind, pin, when):
        found = [g for g in self.out.find(kind) if g.attrs.get("related_pin") == pin and g.attrs.get("when") == when]
        if len(found) != 1:
            self.missing(f"{len(found)} {kind} groups of {pin} with when {when}")
        return found[0]

    def table(self, kind, pin, when, table, i, j):
        group = self._group(kind, pin, when)
        tables = group.find(table)
        try:
            return tables[0].table()[i][j] if len(tables) == 1 else self.missing(f"{table} of {pin} {when}")
        except (KeyError, IndexError, ValueError):
            self.missing(f"point ({i}, {j}) of {table} of {pin} {when}")

    def attr(self, what, value):
        if value is None:
            self.missing(what)
        try:
            return float(value)
        except ValueError:
            self.missing(f"{what} is not a number: {value!r}")


def simulates(name, inputs, netlist: Path, corner, work: Path):
    """VACASK solves the cell's operating point with every input low: a netlist it cannot read or solve
    would otherwise only show as a bench that measured nothing."""
    vacask.require()
    try:
        vdd, temp, ports, node = vacask.deck_setup(name, netlist, corner, work)
        deck = [f"{name} at {corner}: operating point, every input low", 'include "corner.inc"', 'include "cell.inc"',
                f"vdd (vdd 0) vsource dc={vdd}", *[f"v{p.lower()} ({node[p]} 0) vsource dc=0" for p in inputs],
                f"x1 ({' '.join(node[p] for p in ports)}) {name}", "", "control", f"options temp={temp}",
                "analysis op1 op", "endc"]
        vacask.run_vacask(work, deck, "op.sim")
        vacask.read_raw(work / "op1.raw")
    except SystemExit as e:
        sys.exit(f"CHR-0018: VACASK does not simulate {netlist} at {corner}: {e}")


def sta_lookup(name, inputs, pin, state, liberty_path: Path, points, work: Path):
    """Delays and transitions OpenSTA takes from LIBERTY for the arc at each (slew, load): the side
    inputs are constants, so every timing group of the pin but the one whose `when` holds is disabled;
    report_dcalc gives the table values of each group in the order of the timing edges (to 9 decimals: a
    10 ps transition needs 7 for its five significant digits)."""
    work.mkdir(parents=True, exist_ok=True)
    ports = [p.lower() for p in inputs]
    (work / "top.v").write_text(
        f"module top ({', '.join(ports)}, y);\n  input {', '.join(ports)};\n  output y;\n"
        f"  {name} u ({', '.join(f'.{p}({p.lower()})' for p in inputs)}, .Y(y));\nendmodule\n")
    tcl = [f"read_liberty {liberty_path}", f"read_verilog {work / 'top.v'}", "link_design top"]
    tcl += [f"set_case_analysis {state[i]} [get_ports {p.lower()}]" for i, p in enumerate(inputs) if p != pin]
    edges = f"[get_timing_edges -from [get_pins u/{pin}] -to [get_pins u/Y]]"
    tcl.append(f'foreach e {edges} {{ puts "EDGE [$e is_disabled_constant] [$e cond]" }}')
    for k, (slew, load) in enumerate(points):
        tcl += [f"set_input_transition {slew} [get_ports {pin.lower()}]", f"set_load {load} [get_ports y]",
                f'puts "POINT {k}"', f"report_dcalc -from [get_pins u/{pin}] -to [get_pins u/Y] -digits 9"]
    tcl.append("exit")
    (work / "lookup.tcl").write_text("\n".join(tcl) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", str(work / "lookup.tcl")], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (work / "lookup.log").write_text(run.stdout + run.stderr)
    # OpenSTA names the file in every message of its Liberty reader.
    read = [l for l in (run.stdout + run.stderr).splitlines() if re.match(r"(Error|Warning)\b", l) and str(liberty_path) in l]
    if read:
        print("\n".join(read[:5]))
        sys.exit(f"CHR-0017: OpenSTA does not read {liberty_path} cleanly; see {work}/lookup.log")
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


def main():
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    cell_dir, netlist, corner, liberty_path, work = (Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3],
                                                     Path(sys.argv[4]).resolve(), Path(sys.argv[5]))
    if not (cell_dir / f"{cell_dir.name}.truth").is_file():
        sys.exit(f"CHR-0014: no cell {cell_dir} (its directory or its truth table is missing)")
    for path, what, code in ((netlist, "netlist", "CHR-0015"), (liberty_path, "Liberty file", "CHR-0016")):
        if not path.is_file() or path.stat().st_size == 0:
            sys.exit(f"{code}: no {what} {path} (missing or empty)")
    if shutil.which("sta") is None:  # before the measurements, which it would follow
        sys.exit("CHR-0019: sta (OpenSTA) is not on PATH: the committed table cannot be looked up")
    name, inputs, truth, drive = read_cell(cell_dir)
    committed = Committed(cell_group(liberty_path, name), liberty_path)
    simulates(name, inputs, netlist, corner, work / "op")
    slews, loads, _ = kit_index(drive)
    last = len(slews) - 1, len(loads) - 1
    points = {(0, 0): (slews[0], loads[0]), last: (slews[-1], loads[-1])}
    sample = sample_arc(inputs, truth)
    between = ((slews[3] + slews[4]) / 2, (loads[3] + loads[4]) / 2)
    arcs = list(sensitizing(inputs, truth))
    problems, checked = [], 0

    def compare(what, got, want):
        nonlocal checked
        checked += 1
        if printed(got) != printed(want):
            problems.append(f"CHR-0011: {name} {corner} {what}: regenerated {printed(got)}, committed {printed(want)}")

    # Every group and value the comparison reads, looked up before the measurements (a file that lacks
    # one fails at once).
    for pin in inputs:
        states = [s for p, s in arcs if p == pin]
        for when in ([when_of(inputs, pin, s) for s in states] if len(states) > 1 else []) + [None]:
            for ij in points:
                for key in TIMING:
                    committed.table("timing", pin, when, key, *ij)
                for table, _ in POWER:
                    committed.table("internal_power", pin, when, table, *ij)
    measured = {}
    for pin, state in arcs:
        extra = [between] if (pin, state) == sample else []
        got = measure_arc(cell_dir, netlist, corner, pin, state, work / "arcs" / f"{pin}_{state}",
                          list(points.values()) + extra)["points"]
        measured[pin, state] = {ij: got[f"{s}_{c}"] for ij, (s, c) in points.items()}
        if extra:
            measured["between"] = got[f"{between[0]}_{between[1]}"]
    for pin in inputs:
        states = [s for p, s in arcs if p == pin]
        if not states:
            problems.append(f"CHR-0027: {name}: no arc from {pin}")
            continue
        for ij in points:
            per_state = [measured[pin, s][ij] for s in states]
            groups = [(when_of(inputs, pin, s), [v]) for s, v in zip(states, per_state)] if len(states) > 1 else []
            groups.append((None, per_state))
            for when, values in groups:
                where = f"{pin} {when or '(default)'} point {ij}"
                for key in TIMING:
                    # The default group: the worst state's value (the writer's elementwise maximum).
                    compare(f"{where} {key}", max(v[key] for v in values),
                            committed.table("timing", pin, when, key, *ij))
                for table, key in POWER:
                    mean = 0.0
                    for v in values:  # the writer's mean, summed in its order
                        mean += v[key] / len(values)
                    compare(f"{where} {table}", mean, committed.table("internal_power", pin, when, table, *ij))
    cell = measure_cell(cell_dir, netlist, corner, work / "cell")
    for pin, cap in cell["pins"].items():
        group = committed.cell.find("pin", pin)
        if len(group) != 1:
            committed.missing(f"pin {pin}")
        attrs, ranges = group[0].attrs, group[0].complex
        compare(f"{pin} capacitance", (cap["rise_capacitance"] + cap["fall_capacitance"]) / 2,
                committed.attr(f"{pin} capacitance", attrs.get("capacitance")))
        for edge in ("rise", "fall"):
            compare(f"{pin} {edge}_capacitance", cap[f"{edge}_capacitance"],
                    committed.attr(f"{pin} {edge}_capacitance", attrs.get(f"{edge}_capacitance")))
            span = ranges.get(f"{edge}_capacitance_range", [[None, None]])[0]
            for k, bound in enumerate(("least", "greatest")):
                compare(f"{pin} {edge}_capacitance_range {bound}", cap[f"{edge}_capacitance_range"][k],
                        committed.attr(f"{pin} {edge}_capacitance_range", span[k] if len(span) == 2 else None))
    leakage = {g.attrs.get("when"): g.attrs.get("value") for g in committed.cell.find("leakage_power")}
    total = 0.0
    for state in sorted(cell["leakage_pw"]):  # the writer's map order
        pw = cell["leakage_pw"][state]
        total += pw
        when = "&".join(("" if b == "1" else "!") + p for p, b in zip(inputs, state))
        compare(f"leakage {when}", pw, committed.attr(f"leakage_power when {when}", leakage.get(when)))
    compare("cell_leakage_power", total / len(cell["leakage_pw"]),
            committed.attr("cell_leakage_power", committed.cell.attrs.get("cell_leakage_power")))
    # OpenSTA's view of the sample arc: its `when` selects the tables, and between the index points the
    # simulation lands near the interpolation.
    pin, state = sample
    looked_up = sta_lookup(name, inputs, pin, state, liberty_path, list(points.values()) + [between], work / "sta")
    for k, ij in enumerate(points):
        for key in TIMING:
            compare(f"OpenSTA {pin} in {state} point {ij} {key}", measured[pin, state][ij][key], looked_up[k][key])
    for key in TIMING:
        want, got = looked_up[-1][key], measured["between"][key]
        if not abs(got / want - 1) <= BOUND:
            problems.append(f"CHR-0010: {name} {corner} OpenSTA {pin} in {state} between the 4th and 5th index "
                            f"points {key}: simulated {got:.5g}, interpolated {want:.5g}, {got / want - 1:+.1%}, "
                            f"beyond {BOUND:.0%}")
    print(f"{name} {corner}: {len(arcs)} arcs at {len(points)} points, {checked} values compared, "
          f"{len(problems)} differ")
    if problems:
        sys.exit("\n".join(problems))


if __name__ == "__main__":
    main()
