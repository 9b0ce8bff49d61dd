#!/usr/bin/env python3
"""Function checks of one generated cell, each over every input vector.

  sim_check.py verilog CELLDIR WORKDIR
      Icarus Verilog runs the cell's model (with its specify block); its outputs must equal the
      spec's truth table (CELLDIR/NAME.truth, written by the tool from the spec).
  sim_check.py spice CELLDIR CORNER WORKDIR [--cdl FILE]
      ngspice solves the CDL (M lines turned into X lines for the kit's subcircuit models) at the
      corner's DC operating point for every vector; the output levels must equal the Verilog model's.
Exit 0 when equal, 1 with the differing vectors otherwise.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC_HIGH, LOGIC_LOW = 0.9, 0.1  # fractions of VDD that count as a clean 1 or 0


def read_truth(cell_dir: Path):
    name = cell_dir.name
    lines = (cell_dir / f"{name}.truth").read_text().splitlines()
    inputs = lines[0].lstrip("# ").split(" -> ")[0].split()
    table = dict(line.split() for line in lines[1:])
    return name, inputs, table


def verilog_table(cell_dir: Path, work: Path):
    name, inputs, truth = read_truth(cell_dir)
    n = len(inputs)
    work.mkdir(parents=True, exist_ok=True)
    fmt = "%b" * n
    tb = work / "tb.v"
    tb.write_text(
        f"module tb;\n  reg [{n - 1}:0] vec;\n  wire Y;\n  integer k;\n"
        f"  {name} dut(.Y(Y), {', '.join(f'.{p}(vec[{i}])' for i, p in enumerate(inputs))});\n"
        f"  initial begin\n    for (k = 0; k < {1 << n}; k = k + 1) begin\n"
        f"      vec = k; #1 $display(\"VEC {fmt} %b\", {', '.join(f'vec[{i}]' for i in range(n))}, Y);\n"
        f"    end\n  end\nendmodule\n")
    sim = work / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(sim), str(tb), str(cell_dir / f"{name}.v")],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(sim)], check=True, capture_output=True, text=True).stdout
    return name, inputs, truth, dict(l.split()[1:] for l in out.splitlines() if l.startswith("VEC "))


def spice_table(name, inputs, cdl: Path, corner: str, work: Path):
    work.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    corner_file = ROOT / "tech/sg13g2/corners" / f"{corner}.spice"
    shutil.copy(corner_file, work / "corner.spice")
    vdd = float(re.search(r"\.param\s+vdd\s*=\s*([0-9.]+)", corner_file.read_text()).group(1))
    # The kit's devices are subcircuits: an M line must become an X line for ngspice.
    sub = "".join(("X" + l[1:]) if l[:1] in "Mm" else l for l in cdl.read_text().splitlines(True))
    (work / "cell.spice").write_text(sub)
    ports = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", sub, re.M | re.I).group(1).split()
    node = {p: p.lower() for p in ports}
    node["VSS"] = "0"
    deck = [f"* {name} at {corner}: DC output level for every input vector",
            ".include corner.spice", ".include cell.spice", f"VDD vdd 0 {vdd}"]
    deck += [f"V{p} {node[p]} 0 0" for p in inputs]
    deck.append(f"XDUT {' '.join(node[p] for p in ports)} {name}")
    deck.append(".control")
    for k in range(1 << len(inputs)):
        bits = "".join(str(k >> i & 1) for i in range(len(inputs)))
        deck += [f"alter V{p} dc = {vdd if b == '1' else 0}" for p, b in zip(inputs, bits)]
        deck += ["op", f"let vout = v({node[ports[0]]})", f'echo "VEC {bits} $&vout"']
    deck += [".endc", ".end", ""]
    (work / "vectors.cir").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", "vectors.cir"], cwd=work, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2"})
    (work / "ngspice.log").write_text(run.stdout + run.stderr)
    levels = {}
    for line in run.stdout.splitlines():
        if line.startswith("VEC "):
            _, bits, v = line.split()
            v = float(v)
            levels[bits] = "1" if v > LOGIC_HIGH * vdd else "0" if v < LOGIC_LOW * vdd else f"X({v:.3f} V)"
    if len(levels) != 1 << len(inputs):
        sys.exit(f"SIM-0002: ngspice gave {len(levels)} of {1 << len(inputs)} vectors; see {work}/ngspice.log")
    return levels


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
    ap.add_argument("mode", choices=["verilog", "spice"])
    ap.add_argument("cell_dir", type=Path)
    ap.add_argument("rest", nargs="+")
    ap.add_argument("--cdl", type=Path)
    a = ap.parse_args()
    if a.mode == "verilog":
        name, _, truth, model = verilog_table(a.cell_dir, Path(a.rest[0]))
        return compare(f"{name} Verilog model vs spec", truth, model)
    corner, work = a.rest[0], Path(a.rest[1])
    name, inputs, _, model = verilog_table(a.cell_dir, work / "verilog")
    cdl = a.cdl or a.cell_dir / f"{name}.cdl"
    return compare(f"{name} ngspice {corner} ({cdl.name}) vs Verilog", model,
                   spice_table(name, inputs, cdl, corner, work))


if __name__ == "__main__":
    sys.exit(main())
