"""Verdict of the kit's run_lvs.py, which exits 0 even on a mismatch: every circuit pair in the
.lvsdb must match, and the run's log must hold no error (port mismatches appear only there).
usage: python3 lvs_verdict.py RUN_DIR"""
import glob
import sys

import klayout.db as db

run = sys.argv[1]
lvsdbs = glob.glob(f"{run}/*.lvsdb")
if len(lvsdbs) != 1:
    sys.exit(f"LVS-0001: expected one .lvsdb in {run}, found {len(lvsdbs)}")
lvs = db.LayoutVsSchematic()
lvs.read(lvsdbs[0])
bad = []
pairs = 0
for pair in lvs.xref().each_circuit_pair():
    pairs += 1
    if pair.status() != db.NetlistCrossReference.Match:
        names = [c.name if c else "(none)" for c in (pair.first(), pair.second())]
        bad.append(f"LVS-0002: circuit {names[0]} / {names[1]}: {pair.status()}")
errors = [line.strip() for log in glob.glob(f"{run}/*.log") for line in open(log) if " ERROR " in line or "| ERROR" in line]
bad += [f"LVS-0003: {e}" for e in errors]
if pairs == 0:
    bad.append("LVS-0004: no circuit pair compared")
print("\n".join(bad) if bad else f"{pairs} circuit pair(s) match")
sys.exit(1 if bad else 0)
