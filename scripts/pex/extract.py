#!/usr/bin/env python3
"""Parasitic extraction of one cell's GDS into an ngspice subcircuit.

  extract.py kpex  GDS CELL OUT.spice   klayout-pex, 2.5D engine, RC (the main route)
  extract.py magic GDS CELL OUT.spice   Magic, RC with extresist (the cross-check)

The extractors work in OUT.spice's folder (OUT.work/); OUT.spice appears only when the run succeeded
and holds the cell's subcircuit with every port; otherwise EXT-000x names the problem and nothing is
left behind but the log. klayout-pex runs from the venv that `make` installs ($KPEX_VENV); it is given
no schematic: what it extracts is the layout alone (the LVS check proves the layout against the CDL).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


def fail(msg: str):
    sys.exit(f"extract: {msg}")


def run(cmd, log: Path, **kw):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, **kw).returncode


def kpex(gds: Path, cell: str, work: Path, log: Path) -> Path:
    venv = Path(os.environ.get("KPEX_VENV", ROOT / "build/venv/kpex"))
    exe = venv / "bin/kpex"
    if not exe.exists():
        fail(f"EXT-0001: klayout-pex is not installed at {exe} (run `make deps`)")
    cmd = [str(exe), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell, "--2.5D",
           "--mode", "RC", "--out-dir", str(work), "--threads", "1", "--cache-lvs", "False"]
    env = {**os.environ, "PDK": "ihp-sg13g2", "COLUMNS": "120"}
    if run(cmd, log, env=env) != 0:
        fail(f"EXT-0002: klayout-pex failed on {cell}; see {log}")
    found = list(work.glob(f"*__{cell}/{cell}_k25d_pex_netlist.spice"))
    if not found:
        fail(f"EXT-0003: klayout-pex wrote no netlist for {cell}; see {log}")
    return found[0]


def magic(gds: Path, cell: str, work: Path, log: Path) -> Path:
    if not shutil.which("magic"):
        fail("EXT-0001: magic is not on PATH")
    rc = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
    env = {**os.environ, "GDS": str(gds), "CELL": cell, "OUT_DIR": str(work)}
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "scripts/magic/extract.tcl")]
    if run(cmd, log, env=env, cwd=work) != 0:
        fail(f"EXT-0002: magic failed on {cell}; see {log}")
    out = work / f"{cell}.magic.spice"
    if not out.exists():
        fail(f"EXT-0003: magic wrote no netlist for {cell}; see {log}")
    return out


def canonical_order(text: str) -> str:
    """klayout-pex writes the same elements in an order (and so with names) that varies from run to run:
    each kind of element is sorted by what it connects and its values, and renumbered in that order."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    head, body, tail = [], [], []
    for line in lines:
        if line[:1].upper() in ("R", "C", "X", "M"):
            body.append(line)
        else:
            (tail if body else head).append(line)
    counters = {}
    out = []
    for kind, fields in sorted((line[0].upper(), line.split()[1:]) for line in body):
        counters[kind] = counters.get(kind, 0) + 1
        out.append(f"{kind}{counters[kind]} " + " ".join(fields))
    return "\n".join(head + out + tail) + "\n"


def main():
    if len(sys.argv) != 5 or sys.argv[1] not in ("kpex", "magic"):
        sys.exit(__doc__)
    engine, gds, cell, out = sys.argv[1], Path(sys.argv[2]).resolve(), sys.argv[3], Path(sys.argv[4]).resolve()
    if not gds.exists():
        fail(f"EXT-0004: no GDS at {gds}")
    work = out.with_suffix(".work")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = out.with_suffix(".log")
    netlist = (kpex if engine == "kpex" else magic)(gds, cell, work, log)
    # The run date is the only line that changes between identical runs.
    text = "".join(l for l in netlist.read_text().splitlines(True) if not l.startswith("***     Date:"))
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M):
        fail(f"EXT-0005: {netlist} holds no subcircuit {cell}")
    if engine == "kpex":
        text = canonical_order(text)
    # An unchanged netlist keeps its date, so that what depends on it is not made again.
    if not (out.exists() and out.read_text() == text):
        tmp = out.with_suffix(".tmp")
        tmp.write_text(text)
        os.replace(tmp, out)
    shutil.rmtree(work)


if __name__ == "__main__":
    main()
