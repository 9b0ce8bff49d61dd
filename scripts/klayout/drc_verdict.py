"""Verdict of the kit's run_drc.py, read from its report database and logs (its exit code is 1 both on
a violation and on a crash): prints the count per rule and exits 1 on any violation or when the run
proved nothing.
usage: python3 drc_verdict.py RUN_DIR
DRC-0002 is the violation verdict (one line per rule); the others say that the run proved nothing:
DRC-0001 no report (an input missing: no deck started), DRC-0003 a report that does not read
(truncated or garbled), DRC-0004 a run that did not complete (a deck stopped before its end, an
error in the run's log, or no log or no verdict in it)."""
import glob
import os
import sys

import klayout.rdb as rdb

run = sys.argv[1]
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
counts = {}
for item in db.each_item():
    rule = db.category_by_id(item.category_id()).name()
    counts[rule] = counts.get(rule, 0) + 1
for rule in sorted(counts):
    print(f"DRC-0002: {rule}: {counts[rule]}")
if bad:
    print("\n".join(bad))
print(f"{sum(counts.values())} DRC violations")
sys.exit(1 if counts or bad else 0)
