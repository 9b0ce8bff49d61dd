#!/usr/bin/env python3
"""Damages a view for the damage tests by swapping two input nets where the function is computed,
leaving the ports as they are: on every device line of a CDL, or in the assign of a Verilog model.
usage: swap_pins.py FILE A C > DAMAGED"""
import re
import sys

path, a, b = sys.argv[1:4]
swap = {a: b, b: a}
for line in open(path):
    if path.endswith(".v") and line.lstrip().startswith("assign"):
        line = re.sub(r"\b(%s|%s)\b" % (a, b), lambda m: swap[m.group(1)], line)
    elif not path.endswith(".v") and line[:1] in "Mm":
        fields = line.split()
        line = " ".join([fields[0]] + [swap.get(f, f) for f in fields[1:5]] + fields[5:]) + "\n"
    sys.stdout.write(line)
