#!/usr/bin/env python3
"""Magic as a cross-check of klayout-pex on one cell.

  xcheck.py CELLDIR KPEX.spice MAGIC.spice WORKDIR OUT.json

Compares, between the two extracted netlists:
  - the total capacitance of every port net (to everything else), and
  - the delay of every input's arc (output fall and rise at 50 %, one sensitizing state, a 50 ps input
    ramp, 10 fF load) simulated at tt.
Writes both and their differences to OUT.json for reports/extraction.md: a comparison, not a verdict
(the function after extraction is what `make test` proves, on the klayout-pex netlist).
"""
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from spice import deck_setup, num, run_ngspice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "char"))
from characterize import read_cell, sensitizing  # noqa: E402

LOAD, RAMP, SEGMENT = 10e-15, 50e-12, 2e-9


def unit(value: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)F?", value, re.I)
    return float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m.group(2).lower()]


def port_caps(netlist: Path, ports):
    """Sum of every capacitor touching a port net; a node 'NET.piece' (klayout-pex) belongs to NET."""
    total = defaultdict(float)
    for line in netlist.read_text().splitlines():
        f = line.split()
        if not f or f[0][0] not in "Cc":
            continue
        nets = {n.split(".")[0].lstrip("\\") for n in f[1:3]}
        if len(nets) == 2:
            for n in nets & set(ports):
                total[n] += unit(f[3])
    return {p: total[p] for p in ports}


def delays(name, inputs, states, netlist: Path, work: Path):
    vdd, ports, node = deck_setup(name, netlist, "tt", work)
    deck = [f"* {name}: one arc per input", ".include corner.spice", ".include cell.spice",
            f"VDD vdd 0 {vdd}", f"CLOAD {node['Y']} 0 {LOAD}"]
    meas = []
    for i, p in enumerate(inputs):
        pwl = []
        for s, (pin, low) in enumerate(states.items()):
            t0 = s * SEGMENT
            if pin == p:
                up, down = t0 + SEGMENT / 4, t0 + SEGMENT * 5 / 8
                pwl += [(t0, 0), (up, 0), (up + RAMP, vdd), (down, vdd), (down + RAMP, 0)]
                half = vdd / 2
                meas += [f".meas tran fall_{p} trig v({node[p]}) val={half} td={num(up)} rise=1 "
                         f"targ v({node['Y']}) val={half} td={num(up)} fall=1",
                         f".meas tran rise_{p} trig v({node[p]}) val={half} td={num(down)} fall=1 "
                         f"targ v({node['Y']}) val={half} td={num(down)} rise=1"]
            else:
                level = vdd if low[i] == "1" else 0
                pwl += [(t0, level), (t0 + SEGMENT - RAMP, level)]
        deck.append(f"V{p} {node[p]} 0 PWL({' '.join(f'{num(t)} {num(v)}' for t, v in pwl)})")
    deck.append(f"XDUT {' '.join(node[p] for p in ports)} {name}")
    deck += meas + [f".tran 1p {num(len(states) * SEGMENT)} 0 5p", ".end", ""]
    out = run_ngspice(work, deck, "arcs.cir")
    found = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    want = [f"{d}_{p.lower()}" for p in inputs for d in ("fall", "rise")]
    missing = [w for w in want if w not in found]
    if missing:
        sys.exit(f"EXT-0011: no delay measured for {', '.join(missing)}; see {work}/arcs.cir.log")
    return {w: found[w] for w in want}, ports


def main():
    cell_dir, kpex, magic, work, out = (Path(a) for a in sys.argv[1:6])
    name, inputs, truth, _ = read_cell(cell_dir)
    states = {}  # each input's first sensitizing state
    for pin, state in sensitizing(inputs, truth):
        states.setdefault(pin, state)
    d_kpex, ports = delays(name, inputs, states, kpex, work / "kpex")
    d_magic, _ = delays(name, inputs, states, magic, work / "magic")
    c_kpex, c_magic = port_caps(kpex, ports), port_caps(magic, ports)
    diff = {k: d_magic[k] / d_kpex[k] - 1 for k in d_kpex}
    report = {"cell": name,
              "delay_ps": {k: [round(d_kpex[k] * 1e12, 2), round(d_magic[k] * 1e12, 2)] for k in d_kpex},
              "delay_diff": {k: round(v, 4) for k, v in diff.items()},
              "port_cap_fF": {p: [round(c_kpex[p] * 1e15, 3), round(c_magic[p] * 1e15, 3)] for p in ports}}
    Path(out).write_text(json.dumps(report, indent=1) + "\n")
    worst = max(diff, key=lambda k: abs(diff[k]))
    print(f"{name}: worst delay difference Magic vs klayout-pex {diff[worst]:+.1%} ({worst})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
