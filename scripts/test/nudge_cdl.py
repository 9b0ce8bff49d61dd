#!/usr/bin/env python3
"""A copy of a CDL with one device's width or length scaled by (1 + REL), written to twelve
significant digits, for the cases at the edge of the LVS's parameter tolerance.
usage: nudge_cdl.py CDL DEVICE w|l REL > NUDGED"""
import re
import sys

path, device, param, rel = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
found = False
for line in open(path):
    fields = line.split()
    if fields and fields[0] == device:
        value = re.compile(rf"(?<=\s{param}=)([0-9.eE+-]+)u\b")
        match = value.search(line)
        if not match:
            sys.exit(f"{path}: {device} has no {param}=...u")
        line = value.sub(f"{float(match.group(1)) * (1 + rel):.12g}u", line, count=1)
        found = True
    sys.stdout.write(line)
if not found:
    sys.exit(f"{path}: no device {device}")
