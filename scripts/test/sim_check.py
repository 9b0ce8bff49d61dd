#!/usr/bin/env python3
"""Function checks of one generated cell, each over every input vector.

  sim_check.py verilog CELLDIR WORKDIR
      Icarus Verilog runs the cell's model (with its specify block); its outputs must equal the
      spec's truth table (CELLDIR/NAME.truth, written by the tool from the spec).
  sim_check.py spice CELLDIR CORNER WORKDIR [--cdl FILE]
      ngspice solves the CDL (M lines turned into X lines for the kit's subcircuit models) at the
      corner's DC operating point for every vector; the output levels must equal the Verilog model's.
  sim_check.py extracted CELLDIR CORNER WORKDIR --netlist FILE
      ngspice runs a transient over the extracted netlist (klayout-pex or Magic) with the vectors
      applied one after another, each preceded by one with the opposite output; Icarus runs the
      Verilog model over the same sequence, and the output level at the end of each step must equal
      the model's, in order, so a node that only holds its charge from the step before is caught.
Exit 0 when equal, 1 with the differing vectors (SIM-0001) otherwise. A check that cannot run fails with
its own ID: SIM-0002 a simulator gave no level for some vector, SIM-0003 no --netlist; TST-0076 the truth
table missing, TST-0077 it does not parse (a line, or fewer vectors than its inputs span), TST-0078 the
Verilog model missing, TST-0079 Icarus failed, TST-0080 Icarus printed no output for some vector, TST-0081
the netlist missing, TST-0082 it lacks the cell's subcircuit, a port or its end, or a line of it does not
parse, TST-0083 ngspice reported an error.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from spice import deck_setup, num, run_ngspice  # noqa: E402

LOGIC_HIGH, LOGIC_LOW = 0.9, 0.1  # fractions of VDD that count as a clean 1 or 0


def read_truth(cell_dir: Path):
    """The cell's name, its inputs and its truth table {vector: output}: one row per vector, each once."""
    name = cell_dir.name
    path = cell_dir / f"{name}.truth"
    if not path.is_file():
        sys.exit(f"TST-0076: {path} is missing: no truth table to check against")
    lines = path.read_text().splitlines()
    header = re.fullmatch(r"# ((?:\w+ )+)-> out", lines[0]) if lines else None
    if not header:
        sys.exit(f"TST-0077: {path}:1: not a truth table's header '# INPUT... -> out'")
    inputs = header.group(1).split()
    table = {}
    for n, line in enumerate(lines[1:], 2):
        row = line.split()
        if len(row) != 2 or not re.fullmatch(f"[01]{{{len(inputs)}}}", row[0]) or row[1] not in ("0", "1") or row[0] in table:
            sys.exit(f"TST-0077: {path}:{n}: not a new vector of {len(inputs)} inputs and its output: '{line}'")
        table[row[0]] = row[1]
    if len(table) != 1 << len(inputs):
        sys.exit(f"TST-0077: {path}: {len(table)} of the {1 << len(inputs)} vectors of {len(inputs)} inputs")
    return name, inputs, table


# The lines a cell's netlist holds (the tool's CDL, klayout-pex's and Magic's extractions): ngspice reads a
# capacitor without its value as 0 F, so a line cut short is caught here, not left to the simulator.
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[afpnumkgt])?"
ELEMENT = re.compile(rf"[RC]\S*\s+\S+\s+\S+\s+{NUMBER}|[MX]\S*(?:\s+\S+){{4}}\s+[a-z_]\w*(?:\s+\w+={NUMBER})*", re.I)


def check_netlist(name, inputs, netlist: Path):
    """NETLIST holds the cell's subcircuit, with every port the benches drive, up to its .ENDS, and every
    line of it parses."""
    if not netlist.is_file():
        sys.exit(f"TST-0081: {netlist} is missing: nothing to simulate")
    ports, ended = None, False
    for n, line in enumerate(netlist.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        head = line.split()
        if ports is None and head[0].upper() == ".SUBCKT" and len(head) > 1 and head[1] == name:
            ports = head[2:]
        elif ports is not None and not ended and head[0].upper() == ".ENDS":
            ended = True
        elif ports is None or ended:
            sys.exit(f"TST-0082: {netlist}:{n}: outside .SUBCKT {name}: '{line.strip()}'")
        elif not ELEMENT.fullmatch(line.strip()):
            sys.exit(f"TST-0082: not a device, resistor or capacitor line: {netlist}:{n}: '{line.strip()}'")
    if ports is None:
        sys.exit(f"TST-0082: {netlist} has no .SUBCKT {name}")
    missing = [p for p in inputs + ["Y", "VDD", "VSS"] if p not in ports]
    if missing:
        sys.exit(f"TST-0082: {netlist}: .SUBCKT {name} lacks the port(s) {' '.join(missing)}")
    if not ended:
        sys.exit(f"TST-0082: {netlist}: .SUBCKT {name} has no .ENDS (cut short?)")


def ngspice(work: Path, deck):
    """ngspice's output over DECK; an error it reports (a line it cannot read, a model it lacks) stops the
    check, as a run that went on without that line proves nothing."""
    out = run_ngspice(work, deck)
    log = work / "vectors.cir.log"
    errors = [l.strip() for l in log.read_text().splitlines() if re.match(r"\s*error\b", l, re.I)]
    if errors:
        sys.exit(f"TST-0083: ngspice reported an error: {errors[0]} (see {log})")
    return out


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def bits_of(k, n):
    return "".join(str(k >> i & 1) for i in range(n))


def all_vectors(n):
    return [bits_of(k, n) for k in range(1 << n)]


def toggled_sequence(truth, n):
    """Every vector, each one preceded by a vector with the opposite output, so that an output (or an
    inner node) that only keeps its charge from the vector before shows the wrong level. The vector
    before is one input toggle away where the function allows: the single-input toggles that flip the
    output are then all applied."""
    seq = []
    for v in all_vectors(n):
        opposite = [u for u in all_vectors(n) if truth[u] != truth[v]]
        seq += [min(opposite, key=lambda u: (sum(a != b for a, b in zip(u, v)), u)), v]
    return seq


def verilog_run(cell_dir: Path, work: Path, sequence):
    """The cell's Verilog model (with its specify block) under Icarus over SEQUENCE: the output per step,
    keyed 'step vector'."""
    name, inputs, _ = read_truth(cell_dir)
    n = len(inputs)
    work.mkdir(parents=True, exist_ok=True)
    fmt = "%b" * n
    steps = "".join(f"    vec = {n}'b{v[::-1]}; #1 $display(\"VEC {i} {fmt} %b\", "
                    f"{', '.join(f'vec[{j}]' for j in range(n))}, Y);\n" for i, v in enumerate(sequence))
    tb = work / "tb.v"
    tb.write_text(
        f"module tb;\n  reg [{n - 1}:0] vec;\n  wire Y;\n"
        f"  {name} dut(.Y(Y), {', '.join(f'.{p}(vec[{i}])' for i, p in enumerate(inputs))});\n"
        f"  initial begin\n{steps}  end\nendmodule\n")
    model = cell_dir / f"{name}.v"
    if not model.is_file():
        sys.exit(f"TST-0078: {model} is missing: no Verilog model to run")
    sim = work / "tb.vvp"
    for tool, cmd in (("iverilog", ["iverilog", "-gspecify", "-o", str(sim), str(tb), str(model)]),
                      ("vvp", ["vvp", "-n", str(sim)])):
        run = subprocess.run(cmd, capture_output=True, text=True)
        if run.returncode != 0:
            how = f"killed by signal {-run.returncode}" if run.returncode < 0 else f"exit {run.returncode}"
            said = (run.stderr or run.stdout).strip().splitlines()
            sys.exit(f"TST-0079: {tool} failed ({how}) on {model}: {said[0] if said else 'no message'}")
    got = {f"{int(f[1]):03d} {f[2]}": f[3] for f in (l.split() for l in run.stdout.splitlines() if l.startswith("VEC "))
           if len(f) == 4 and f[1].isdigit()}
    if len(got) != len(sequence):
        sys.exit(f"TST-0080: Icarus gave {len(got)} of {len(sequence)} vectors; see {tb}")
    return got


def verilog_table(cell_dir: Path, work: Path):
    """The Verilog model over every vector once, keyed by vector."""
    name, inputs, truth = read_truth(cell_dir)
    run = verilog_run(cell_dir, work, all_vectors(len(inputs)))
    return name, inputs, truth, {k.split()[1]: v for k, v in run.items()}


def levels_of(values, vdd, expected, work):
    """VALUES are (key, voltage or None where ngspice printed no number)."""
    levels = {key: "1" if v > LOGIC_HIGH * vdd else "0" if v < LOGIC_LOW * vdd else f"X({v:.3f} V)"
              for key, v in values if v is not None}
    if len(levels) != expected:
        sys.exit(f"SIM-0002: ngspice gave {len(levels)} of {expected} vectors; see the .log beside the deck in {work}")
    return levels


def spice_table(name, inputs, cdl: Path, corner: str, work: Path):
    check_netlist(name, inputs, cdl)
    vdd, ports, node = deck_setup(name, cdl, corner, work)
    deck = [f"* {name} at {corner}: DC output level for every input vector",
            ".include corner.spice", ".include cell.spice", f"VDD vdd 0 {vdd}"]
    deck += [f"V{p} {node[p]} 0 0" for p in inputs]
    deck.append(f"XDUT {' '.join(node[p] for p in ports)} {name}")
    deck.append(".control")
    for k in range(1 << len(inputs)):
        bits = bits_of(k, len(inputs))
        deck += [f"alter V{p} dc = {vdd if b == '1' else 0}" for p, b in zip(inputs, bits)]
        deck += ["op", f"let vout = v({node[ports[0]]})", f'echo "VEC {bits} $&vout"']
    deck += [".endc", ".end", ""]
    out = ngspice(work, deck)
    values = [(f[1], number(f[2])) for f in (l.split() for l in out.splitlines() if l.startswith("VEC ")) if len(f) == 3]
    return levels_of(values, vdd, 1 << len(inputs), work)


# One vector per period, edges of EDGE: several times the slowest unloaded output transition at ss.
# The time step is left to ngspice up to a tenth of a period: the levels sampled at the period's end
# moved by under 6 mV against a 20 ps cap, at half the run time.
PERIOD, EDGE = 0.5e-9, 20e-12


def transient_table(name, inputs, netlist: Path, corner: str, work: Path, sequence):
    """The output level at the end of each step of SEQUENCE, keyed 'step vector'."""
    check_netlist(name, inputs, netlist)
    vdd, ports, node = deck_setup(name, netlist, corner, work)
    deck = [f"* {name} at {corner}: the vectors in sequence, output level at the end of each period",
            ".include corner.spice", ".include cell.spice", f"VDD vdd 0 {vdd}"]
    for i, p in enumerate(inputs):
        pwl, level = [], 0.0
        for k, v in enumerate(sequence):
            new = vdd if v[i] == "1" else 0.0
            pwl += [f"{num(k * PERIOD)} {num(level)}", f"{num(k * PERIOD + EDGE)} {num(new)}"]
            level = new
        deck.append(f"V{p} {node[p]} 0 PWL({' '.join(pwl)})")
    deck.append(f"XDUT {' '.join(node[p] for p in ports)} {name}")
    deck += [f".meas tran step{k} find v({node['Y']}) at={num((k + 1) * PERIOD - EDGE)}"
             for k in range(len(sequence))]
    deck += [f".tran 10p {num(len(sequence) * PERIOD)} 0 {num(PERIOD / 10)}", ".end", ""]
    text = ngspice(work, deck)
    values = [(f"{int(m.group(1)):03d} {sequence[int(m.group(1))]}", number(m.group(2)))
              for m in re.finditer(r"^step(\d+)\s*=\s*(\S+)", text, re.M) if int(m.group(1)) < len(sequence)]
    return levels_of(values, vdd, len(sequence), work)


def compare(what, expected, got):
    bad = [f"  {k}: expected {expected[k]}, got {got.get(k, 'nothing')}" for k in sorted(expected)
           if got.get(k) != expected[k]]
    if bad:
        print(f"SIM-0001: {what} differs on {len(bad)} of {len(expected)} vectors:\n" + "\n".join(bad))
        return 1
    print(f"{what}: {len(expected)} vectors equal")
    return 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["verilog", "spice", "extracted"])
    ap.add_argument("cell_dir", type=Path)
    ap.add_argument("rest", nargs="+")
    ap.add_argument("--cdl", type=Path)
    ap.add_argument("--netlist", type=Path)
    a = ap.parse_args()
    if a.mode == "verilog":
        name, _, truth, model = verilog_table(a.cell_dir, Path(a.rest[0]))
        return compare(f"{name} Verilog model vs spec", truth, model)
    corner, work = a.rest[0], Path(a.rest[1])
    if a.mode == "extracted":
        if not a.netlist:
            sys.exit("SIM-0003: the extracted mode needs --netlist")
        name, inputs, truth = read_truth(a.cell_dir)
        sequence = toggled_sequence(truth, len(inputs))
        model = verilog_run(a.cell_dir, work / "verilog", sequence)
        return compare(f"{name} ngspice {corner} transient ({a.netlist.name}) vs Verilog, in order", model,
                       transient_table(name, inputs, a.netlist, corner, work, sequence))
    name, inputs, _, model = verilog_table(a.cell_dir, work / "verilog")
    cdl = a.cdl or a.cell_dir / f"{name}.cdl"
    return compare(f"{name} ngspice {corner} ({cdl.name}) vs Verilog", model,
                   spice_table(name, inputs, cdl, corner, work))


if __name__ == "__main__":
    sys.exit(main())
