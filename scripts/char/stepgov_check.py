#!/usr/bin/env python3
"""The step governor (scripts/spice/fsg_stepgov.va) bounds the steps of ngspice and of VACASK as
characterize.py relies on.

  stepgov_check.py OSDI WORKDIR

A transient of a ramp source beside the governor, on each simulator, every accepted time point read back:
inside the window [T1A, T1B] no step is longer than H1, inside [T2A, T2B] none longer than H2, inside
the ramp windows [R1A, R1B] and [R2A, R2B] none longer than HR, and some step elsewhere is longer than
all of them (so that the bounds are the windows', not the run's).
Each window of each simulator is judged on its own: CHR-0030 names the simulator, the window and its first
step past its bound (or the run without a longer step elsewhere). A run that could not check fails with
its own ID: the OSDI file missing (CHR-0032) or not an OSDI library (CHR-0033), ngspice (CHR-0031) or
VACASK (CHR-0036) not running the deck, a window without a time point inside (CHR-0034).
"""
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import vacask  # noqa: E402

H1, HCOARSE, T1A, T1B = 10e-12, 200e-12, 1e-9, 2e-9
H2, T2A, T2B, VDD = 40e-12, 3e-9, 4e-9, 1.2
HR, R1A, R1B, R2A, R2B = 15e-12, 2.2e-9, 2.6e-9, 4.3e-9, 4.7e-9
PARAMS = {"h1": H1, "h2": H2, "hr": HR, "hcoarse": HCOARSE, "t1a": T1A, "t1b": T1B, "t2a": T2A, "t2b": T2B,
          "r1a": R1A, "r1b": R1B, "r2a": R2A, "r2b": R2B}
WINDOWS = ((T1A, T1B, H1, "first window"), (T2A, T2B, H2, "second window"), (R1A, R1B, HR, "first ramp window"),
           (R2A, R2B, HR, "second ramp window"))
SLACK = 1.0001  # a simulator lands on a bound to the last digit or so


def steps_vacask(osdi: Path, work: Path, name: str, params: dict):
    """The same run on VACASK: its time points, pairwise."""
    work.mkdir(parents=True, exist_ok=True)
    deck = [f"step governor check: {name}", f'load "{osdi.resolve()}"', 'load "resistor.osdi"',
            "model vsource vsource", "model r resistor",
            "model stepgov fsg_stepgov " + " ".join(f"{k}={v}" for k, v in params.items()),
            f"va (a 0) vsource type=\"pwl\" wave=[0, 0, {T2A}, 0, {T2B}, {VDD}]", "ra (a 0) r r=1k",
            "ngov (a) stepgov", "", "control", "save v(a)",
            f"analysis {name} tran stop=5n step={HCOARSE} maxstep={HCOARSE}", "endc"]
    (work / f"{name}.raw").unlink(missing_ok=True)
    try:
        vacask.run_vacask(work, deck, f"{name}.sim")
        t = vacask.read_raw(work / f"{name}.raw")["time"]
    except SystemExit as e:
        sys.exit(f"CHR-0036: VACASK did not run the {name} check ({e})")
    rows = [[float(x)] for x in t]
    return list(zip(rows, rows[1:]))


def steps(osdi: Path, work: Path, name: str, params: dict):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(f"osdi '{osdi.resolve()}'\n")
    deck = [f"* step governor check: {name}", f"VA a 0 PWL(0 0 {T2A} 0 {T2B} {VDD})", "RA a 0 1k",
            ".model stepgov fsg_stepgov " + " ".join(f"{k}={v}" for k, v in params.items()),
            "Ngov a stepgov", ".control", f"tran {HCOARSE} 5n 0 {HCOARSE}", f"wrdata {name}.txt v(a)",
            ".endc", ".end", ""]
    (work / f"{name}.cir").write_text("\n".join(deck))
    (work / f"{name}.txt").unlink(missing_ok=True)  # no earlier run's points read as this one's
    if shutil.which("ngspice") is None:
        sys.exit("CHR-0035: ngspice is not on PATH: the step governor cannot be run")
    run = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (work / f"{name}.txt").exists():
        sys.exit(f"CHR-0031: ngspice did not run the {name} check; see {work / (name + '.log')}")
    rows = [[float(x) for x in l.split()] for l in (work / f"{name}.txt").read_text().splitlines() if l.strip()]
    return list(zip(rows, rows[1:]))


def osdi_library(osdi: Path):
    """Whether OSDI loads as a shared library with OSDI's descriptors, in a process of its own: loading a
    truncated library can end the loading process by a signal (ngspice's included)."""
    load = ("import ctypes, sys; lib = ctypes.CDLL(sys.argv[1]); "
            "sys.exit(ctypes.c_uint32.in_dll(lib, 'OSDI_NUM_DESCRIPTORS').value < 1)")
    run = subprocess.run([sys.executable, "-c", load, str(osdi.resolve())], capture_output=True, text=True)
    if run.returncode < 0:
        return False, f"loading it ended its process by signal {-run.returncode}"
    return run.returncode == 0, (run.stderr.strip().splitlines() or [f"exit {run.returncode}"])[-1]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    osdi, work = Path(sys.argv[1]), Path(sys.argv[2])
    if not osdi.is_file():
        sys.exit(f"CHR-0032: no OSDI library {osdi}")
    ok, why = osdi_library(osdi)
    if not ok:
        sys.exit(f"CHR-0033: {osdi} is not an OSDI library ({why})")
    failed = []
    for simulator, run in (("ngspice", steps), ("VACASK", steps_vacask)):
        pairs = run(osdi, work / simulator, "windows", PARAMS)
        for lo, hi, bound, what in WINDOWS:
            inside = [(a[0], b[0]) for a, b in pairs if b[0] > lo and a[0] < hi]
            past = [(a, b) for a, b in inside if b - a > bound * SLACK]
            if not inside:
                failed.append(f"CHR-0034: {simulator}: no time point inside the {what} [{lo}, {hi}]")
            elif past:
                failed.append(f"CHR-0030: {simulator}: {what} [{lo}, {hi}]: a step of {past[0][1] - past[0][0]:.3g} s "
                              f"at {past[0][0]:.4g} s, past its bound {bound} ({len(past)} of {len(inside)} steps)")
            else:
                print(f"{simulator}: {what} [{lo}, {hi}]: {len(inside)} steps, none past {bound}")
        if pairs and not any(b[0] - a[0] > 2 * H2 for a, b in pairs):
            failed.append(f"CHR-0030: {simulator}: no step outside the windows is longer than their bounds")
        elif pairs:
            print(f"{simulator}: {len(pairs)} steps in all, the longest {max(b[0] - a[0] for a, b in pairs):.3g} s")
    if failed:
        sys.exit("\n".join(failed))


if __name__ == "__main__":
    main()
