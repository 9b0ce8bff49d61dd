#!/usr/bin/env python3
"""The step governor (scripts/spice/fsg_stepgov.va) bounds ngspice's steps as characterize.py relies on.

  stepgov_check.py OSDI WORKDIR

A transient of a ramp source beside the governor, every accepted time point read back: inside the window
[T1A, T1B] no step is longer than H1, inside [T2A, T2B] none longer than H2, and some step elsewhere is
longer than both (so that the bounds are the windows', not the run's).
Fails with CHR-0030 naming the first step past its bound.
"""
import os
import subprocess
import sys
from pathlib import Path

H1, HCOARSE, T1A, T1B = 10e-12, 200e-12, 1e-9, 2e-9
H2, T2A, T2B, VDD = 40e-12, 3e-9, 4e-9, 1.2
SLACK = 1.0001  # ngspice lands on a bound to the last digit or so


def steps(osdi: Path, work: Path, name: str, params: dict):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(f"osdi '{osdi.resolve()}'\n")
    deck = [f"* step governor check: {name}", f"VA a 0 PWL(0 0 {T2A} 0 {T2B} {VDD})", "RA a 0 1k",
            ".model stepgov fsg_stepgov " + " ".join(f"{k}={v}" for k, v in params.items()),
            "Ngov a stepgov", ".control", f"tran {HCOARSE} 5n 0 {HCOARSE}", f"wrdata {name}.txt v(a)",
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
    pairs = steps(osdi, work, "windows", {"h1": H1, "h2": H2, "hcoarse": HCOARSE, "t1a": T1A, "t1b": T1B,
                                           "t2a": T2A, "t2b": T2B})
    for lo, hi, bound, what in ((T1A, T1B, H1, "first"), (T2A, T2B, H2, "second")):
        inside = [(a[0], b[0]) for a, b in pairs if b[0] > lo and a[0] < hi]
        past = [(a, b) for a, b in inside if b - a > bound * SLACK]
        if past:
            sys.exit(f"CHR-0030: a step of {past[0][1] - past[0][0]:.3g} s at {past[0][0]:.4g} s inside the {what} "
                     f"window [{lo}, {hi}], past its bound {bound}")
        print(f"{what} window [{lo}, {hi}]: {len(inside)} steps, none past {bound}")
    if not any(b[0] - a[0] > 2 * H2 for a, b in pairs):
        sys.exit("CHR-0030: no step outside the windows is longer than their bounds")
    print(f"{len(pairs)} steps in all, the longest {max(b[0] - a[0] for a, b in pairs):.3g} s")


if __name__ == "__main__":
    main()
