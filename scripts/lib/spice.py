"""ngspice benches on one cell with the kit's models: the shared set-up of every check and measurement."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def deck_setup(name, netlist: Path, corner: str, work: Path, osdi=()):
    """Copies the kit's .spiceinit (loading the OSDI models OSDI as well), the corner and the cell's
    subcircuit into WORK; returns VDD, the subcircuit's ports in their order, and the bench node of each
    port (VSS is ground)."""
    work.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    # ngspice's second OpenMP thread only doubled the CPU time of these small circuits (same results,
    # same wall time): one thread leaves the other core to the next cell.
    (work / ".spiceinit").write_text((kit / "libs.tech/ngspice/.spiceinit").read_text() + "set num_threads=1\n" +
                                     "".join(f"osdi '{o}'\n" for o in osdi))
    corner_file = ROOT / "tech/sg13g2/corners" / f"{corner}.spice"
    shutil.copy(corner_file, work / "corner.spice")
    vdd = float(re.search(r"\.param\s+vdd\s*=\s*([0-9.]+)", corner_file.read_text()).group(1))
    # The kit's devices are subcircuits: an M line (CDL) must become an X line for ngspice.
    sub = "".join(("X" + l[1:]) if l[:1] in "Mm" else l for l in netlist.read_text().splitlines(True))
    (work / "cell.spice").write_text(sub)
    ports = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", sub, re.M | re.I).group(1).split()
    node = {p: p.lower() for p in ports}
    node["VSS"] = "0"
    return vdd, ports, node


def run_ngspice(work: Path, deck: list, name="vectors.cir"):
    if shutil.which("ngspice") is None:
        raise SystemExit("SPI-0001: ngspice is not on PATH: no bench can run")
    (work / name).write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2"})
    (work / (name + ".log")).write_text(run.stdout + run.stderr)
    # A run that ended by a signal proves nothing, however much it printed before.
    if run.returncode < 0:
        raise SystemExit(f"SPI-0002: ngspice was killed by signal {-run.returncode}; see {work / (name + '.log')}")
    return run.stdout


def num(x: float) -> str:
    """A number for a deck: nine digits, so that picosecond edges 100 ns into a run stay apart."""
    return f"{x:.9g}"
