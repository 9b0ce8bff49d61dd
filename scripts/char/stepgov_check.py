#!/usr/bin/env python3
"""The step governor (scripts/spice/fsg_stepgov.va) bounds ngspice's steps as characterize.py relies on.

  stepgov_check.py OSDI WORKDIR

Two transients of a ramp source watched by the governor, every accepted time point read back:
  - windows: inside [T1A, T1B] no step is longer than H1 (and some step is longer than H1 outside it,
    so that the bound is the window's, not the run's);
  - volts per step: while the input ramps, no step moves it by more than DV.
Fails with CHR-0030 naming the first step past its bound.
"""
import os
import subprocess
import sys
from pathlib import Path

H1, HCOARSE, T1A, T1B = 10e-12, 200e-12, 1e-9, 2e-9
DV, RAMP, VDD = 0.05, 1e-9, 1.2
SLACK = 1.0001  # ngspice lands on a bound to the last digit or so


def steps(osdi: Path, work: Path, name: str, params: dict):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(f"osdi '{osdi.resolve()}'\n")
    deck = [f"* step governor check: {name}", f"VA a 0 PWL(0 0 {T1A} 0 {T1A + RAMP} {VDD})", "RA a 0 1k",
            "VY y 0 0", ".model stepgov fsg_stepgov " + " ".join(f"{k}={v}" for k, v in params.items()),
            "Ngov a y stepgov", ".control", f"tran {HCOARSE} 5n 0 {HCOARSE}", f"wrdata {name}.txt v(a)",
            ".endc", ".end", ""]
    (work / f"{name}.cir").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (work / f"{name}.txt").exists():
        sys.exit(f"CHR-0031: ngspice did not run the {name} check; see {work / (name + '.log')}")
    rows = [[float(x) for x in l.split()] for l in (work / f"{name}.txt").read_text().splitlines() if l.strip()]
    return list(zip(rows, rows[1:]))


def main():
    osdi, work = Path(sys.argv[1]), Path(sys.argv[2])
    pairs = steps(osdi, work, "windows", {"h1": H1, "hcoarse": HCOARSE, "t1a": T1A, "t1b": T1B,
                                           "t2a": -1, "t2b": -1, "dv": 0})
    inside = [(a[0], b[0]) for a, b in pairs if b[0] > T1A and a[0] < T1B]
    past = [(a, b) for a, b in inside if b - a > H1 * SLACK]
    if past:
        sys.exit(f"CHR-0030: a step of {past[0][1] - past[0][0]:.3g} s at {past[0][0]:.4g} s inside the window "
                 f"[{T1A}, {T1B}], past its bound {H1}")
    if not any(b[0] - a[0] > 2 * H1 for a, b in pairs):
        sys.exit("CHR-0030: no step outside the window is longer than the window's bound")
    print(f"windows: {len(inside)} steps inside [{T1A}, {T1B}], none past {H1}; {len(pairs)} in all")
    pairs = steps(osdi, work, "volts", {"h1": H1, "hcoarse": HCOARSE, "t1a": -1, "t1b": -1, "t2a": -1,
                                        "t2b": -1, "dv": DV})
    past = [(a, b) for a, b in pairs if abs(b[1] - a[1]) > DV * SLACK]
    if past:
        a, b = past[0]
        sys.exit(f"CHR-0030: a step moved the input by {abs(b[1] - a[1]):.3g} V at {a[0]:.4g} s, past {DV} V")
    print(f"volts: {len(pairs)} steps, none moving the input by more than {DV} V")


if __name__ == "__main__":
    main()
