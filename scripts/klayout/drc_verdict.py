"""Verdict of the kit's run_drc.py, read from its report database and logs (its exit code is 1 both on
a violation and on a crash): prints the count per rule and exits 1 on any violation or when the run
proved nothing.
usage: python3 drc_verdict.py RUN_DIR [BOXES.json CELL]
With BOXES.json (drc_batch.py's cells placed apart for one run) the verdict is CELL's: its violations
are those that lie within its placed box grown by MARGIN_UM, and a violation within no cell's box
fails every cell, as no cell can be named for it.
DRC-0002 is the violation verdict (one line per rule); the others say that the run proved nothing:
DRC-0001 no report (an input missing: no deck started), DRC-0003 a report that does not read
(truncated or garbled), DRC-0004 a run that did not complete (a deck stopped before its end, an
error in the run's log, or no log or no verdict in it). Of a batch: DRC-0005 and DRC-0006 CELL's GDS
missing or not placed (drc_batch.py's reason), DRC-0007 no BOXES.json, DRC-0008 one that does not read,
does not name CELL or belongs to another run, DRC-0009 a violation within no cell's box."""
import glob
import json
import os
import sys

import klayout.db as kdb
import klayout.rdb as rdb

# A cell's violation lies on its shapes or between them, within its box; the margin takes in a marker
# that reaches just past it. Too small a margin hides nothing (a violation in no box fails every cell);
# the cells stand drc_batch.py's GAP_UM (200 um) apart, far beyond it.
MARGIN_UM = 1.0


def grown(box):
    """A cell's box, [left, bottom, right, top] in um, grown by the margin."""
    if len(box) != 4 or not all(isinstance(v, (int, float)) for v in box) or box[0] >= box[2] or box[1] >= box[3]:
        raise ValueError(f"{box} is no box")
    return kdb.DBox(*box).enlarged(MARGIN_UM, MARGIN_UM)


def reason(error):
    """drc_batch.py's reason for a cell it did not place."""
    if not isinstance(error, str) or not error.startswith(("DRC-0005:", "DRC-0006:")):
        raise ValueError(f"{error!r} is no reason of drc_batch.py")
    return error


if len(sys.argv) not in (2, 4):
    sys.exit(__doc__)
run = sys.argv[1]
cell_boxes = None
if len(sys.argv) == 4:
    boxes_path, cell = sys.argv[2:]
    if not os.path.isfile(boxes_path):
        sys.exit(f"DRC-0007: no cell boxes {boxes_path}: no violation of the batch can be named by its cell")
    try:
        boxes = json.load(open(boxes_path))
        cell_boxes = {name: grown(entry["box"]) for name, entry in boxes["cells"].items() if "box" in entry}
        unplaced = {name: reason(entry["error"]) for name, entry in boxes["cells"].items() if "box" not in entry}
        batch_top = boxes["top"]
    except (ValueError, KeyError, TypeError, AttributeError) as e:  # not JSON, or not drc_batch.py's form
        sys.exit(f"DRC-0008: {boxes_path} does not read ({type(e).__name__}: {e})")
    if cell in unplaced:
        sys.exit(unplaced[cell])
    if cell not in cell_boxes:
        sys.exit(f"DRC-0008: {boxes_path} names no {cell}: its batch did not hold it")

run_logs = glob.glob(f"{run}/drc_run_*.log")
# Each deck (the main tables, the extra rules) writes its own log and says at its end that it completed.
deck_logs = sorted(set(glob.glob(f"{run}/*.log")) - set(run_logs))
stopped = []
for log in deck_logs:
    lines = [line.strip() for line in open(log, errors="replace") if line.strip()]
    if not any("completed in" in line for line in lines):
        stopped.append(f"DRC-0004: deck log {os.path.basename(log)} stops before its end: "
                      f"{lines[-1] if lines else '(empty)'}")
# The run's log: "time | LEVEL | message" lines. Its own summary of a violation is logged as an error
# too; any other error means that the run did not finish.
entries = [line.split("|", 2) for log in run_logs for line in open(log, errors="replace") if line.count("|") >= 2]
messages = [message.strip() for _, _, message in entries]
verdicts = ("KLayout DRC Check Passed", "KLayout DRC Check Failed")
errors = [message.strip() for _, level, message in entries if level.strip() == "ERROR" and message.strip("= \n")
          and not any(v in message for v in verdicts + ("Violated rules are",))]

reports = glob.glob(f"{run}/*_full.lyrdb")
if len(reports) != 1:
    if stopped:  # a deck started and stopped: it crashed, which is why there is no report
        sys.exit("\n".join(stopped))
    why = f" ({errors[0]})" if errors else ""
    sys.exit(f"DRC-0001: expected one *_full.lyrdb in {run}, found {len(reports)}{why}")
bad = list(stopped)
bad += [f"DRC-0004: {line}" for line in errors]
if not run_logs:
    bad.append(f"DRC-0004: no log of the run in {run}: whether it completed cannot be read")
elif not any(v in message for message in messages for v in verdicts):
    bad.append(f"DRC-0004: the log of the run in {run} ends without its verdict")
db = rdb.ReportDatabase("")
try:
    db.load(reports[0])
except Exception as e:  # klayout raises its own RuntimeError on a truncated or garbled report
    sys.exit("\n".join(bad + [f"DRC-0003: {reports[0]} does not read: {str(e).splitlines()[0] if str(e) else type(e).__name__}"]))


def place(item):
    """The box of the item's markers, when it is reported in the batch's top cell (drc_batch.py writes
    the cells flat into it); None for a marker of another cell or an item without one."""
    if db.cell_by_id(item.cell_id()).name() != batch_top:
        return None
    at = kdb.DBox()
    for value in item.each_value():
        for kind in ("box", "edge", "edge_pair", "path", "polygon", "text"):
            if getattr(value, f"is_{kind}")():
                at += getattr(value, kind)().bbox()
    return None if at.empty() else at


counts = {}
unnamed = {}
if cell_boxes is not None and db.top_cell_name != batch_top:
    sys.exit(f"DRC-0008: {boxes_path} places cells in {batch_top}, the report in {run} is of {db.top_cell_name}")
for item in db.each_item():
    rule = db.category_by_id(item.category_id()).name()
    if cell_boxes is not None:
        at = place(item)
        owners = [name for name, box in cell_boxes.items() if at is not None and at.inside(box)]
        if not owners:
            unnamed.setdefault(rule, []).append(at if at is not None else "(no marker)")
        if cell not in owners:
            continue
    counts[rule] = counts.get(rule, 0) + 1
for rule in sorted(counts):
    print(f"DRC-0002: {rule}: {counts[rule]}")
for rule in sorted(unnamed):
    print(f"DRC-0009: {rule}: {len(unnamed[rule])} within no cell's box, first at {unnamed[rule][0]}")
if bad:
    print("\n".join(bad))
print(f"{sum(counts.values())} DRC violations{f' in {cell}' if cell_boxes is not None else ''}")
sys.exit(1 if counts or unnamed or bad else 0)
