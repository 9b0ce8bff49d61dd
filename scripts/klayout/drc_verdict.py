"""Verdict of the kit's run_drc.py, read from its report database (its exit code alone is not used):
prints the count per rule and exits 1 when there is any violation or no report.
usage: python3 drc_verdict.py RUN_DIR"""
import glob
import sys

import klayout.rdb as rdb

reports = glob.glob(f"{sys.argv[1]}/*_full.lyrdb")
if len(reports) != 1:
    sys.exit(f"DRC-0001: expected one *_full.lyrdb in {sys.argv[1]}, found {len(reports)}")
db = rdb.ReportDatabase("")
db.load(reports[0])
counts = {}
for item in db.each_item():
    rule = db.category_by_id(item.category_id()).name()
    counts[rule] = counts.get(rule, 0) + 1
for rule in sorted(counts):
    print(f"DRC-0002: {rule}: {counts[rule]}")
print(f"{sum(counts.values())} DRC violations")
sys.exit(1 if counts else 0)
