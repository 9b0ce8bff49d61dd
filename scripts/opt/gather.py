#!/usr/bin/env python3
"""Gathers the resize loop's per-cell choices and reports (build/resize/*/NAME.json, NAME.md) into the
committed cells/resize.json (sorted, one cell a line) and reports/resize/.
usage: gather.py RESIZE.json REPORT_DIR BUILD_RESIZE_DIR..."""
import json
import shutil
import sys
from pathlib import Path

out, reports, builds = Path(sys.argv[1]), Path(sys.argv[2]), [Path(b) for b in sys.argv[3:]]
choices = json.loads(out.read_text()) if out.exists() else {}
reports.mkdir(parents=True, exist_ok=True)
for f in sorted(f for b in builds for f in b.glob("*.json")):
    choices[f.stem] = json.loads(f.read_text())
    shutil.copy(f.with_suffix(".md"), reports / f"{f.stem}.md")
# Twelve digits: a factor that puts a device at a whole number of fingers must still do so once read back.
lines = [f'  "{c}": {{"n": {v["n"]:.12g}, "p": {v["p"]:.12g}}}' for c, v in sorted(choices.items())]
out.write_text("{\n" + ",\n".join(lines) + "\n}\n")
