"""Verdict of the kit's run_lvs.py, which exits 0 even on a mismatch: every circuit pair in the
.lvsdb must match, and the run's log must say the netlists match and hold no error (port mismatches
appear only there).
usage: python3 lvs_verdict.py RUN_DIR
LVS-0002 is the mismatch verdict (a circuit pair, or the log's "Netlists don't match"); the others say
that the run proved nothing: LVS-0001 no .lvsdb, LVS-0003 another error in the log, LVS-0004 no
circuit pair compared, LVS-0005 a .lvsdb that does not read, LVS-0006 no log or no verdict in it."""
import glob
import sys

import klayout.db as db

run = sys.argv[1]
lvsdbs = glob.glob(f"{run}/*.lvsdb")
if len(lvsdbs) != 1:
    sys.exit(f"LVS-0001: expected one .lvsdb in {run}, found {len(lvsdbs)}")
lvs = db.LayoutVsSchematic()
try:
    lvs.read(lvsdbs[0])
    xref = lvs.xref()
    if xref is None:
        raise RuntimeError("no cross-reference")
except Exception as e:  # klayout raises its own RuntimeError on a truncated or garbled file
    sys.exit(f"LVS-0005: {lvsdbs[0]} does not read: {str(e).splitlines()[0] if str(e) else type(e).__name__}")
bad = []
pairs = 0
for pair in xref.each_circuit_pair():
    pairs += 1
    if pair.status() != db.NetlistCrossReference.Match:
        names = [c.name if c else "(none)" for c in (pair.first(), pair.second())]
        bad.append(f"LVS-0002: circuit {names[0]} / {names[1]}: {pair.status()}")
logs = glob.glob(f"{run}/*.log")
lines = [line.strip() for log in logs for line in open(log, errors="replace")]
mismatch = [line for line in lines if "Netlists don't match" in line]
bad += [f"LVS-0002: {line}" for line in mismatch[:1]]
bad += [f"LVS-0003: {line}" for line in lines
        if (" ERROR " in line or "| ERROR" in line) and "Netlists don't match" not in line and "Key errors:" not in line]
if not logs:
    bad.append(f"LVS-0006: no log in {run}: the run's verdict cannot be read")
elif not mismatch and not any("Congratulations! Netlists match" in line for line in lines):
    bad.append(f"LVS-0006: the log in {run} gives no verdict")
if pairs == 0:
    bad.append("LVS-0004: no circuit pair compared")
print("\n".join(bad) if bad else f"{pairs} circuit pair(s) match")
sys.exit(1 if bad else 0)
