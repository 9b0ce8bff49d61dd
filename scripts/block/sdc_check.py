#!/usr/bin/env python3
"""The routed block is timed as its spec says (tests/cases/block/spec.json): the flow's final SDC has
the spec's clock (name, port, period), every input but the unconstrained ones and every output delayed
by the spec's fraction of the period, exactly the spec's timing derates and design-rule limits (none,
if it lists none), and the flow's report stage read the spec's corner: its Liberty files and RC rules.
Values agree to half the SDC's last written digit (0.05 ps).
usage: sdc_check.py SPEC.json FINAL.sdc NETLIST.v REPORT.log"""
import json
import os
import re
import sys
from pathlib import Path

TOLERANCE = 0.5e-4  # ns: write_sdc writes four decimals
LIMITS = ("set_max_transition", "set_max_capacitance", "set_max_fanout", "set_load", "set_driving_cell",
          "set_input_transition", "set_max_delay", "set_min_delay", "set_false_path", "set_multicycle_path")

spec_path, sdc_path, netlist_path, log_path = (Path(a) for a in sys.argv[1:5])
spec = json.loads(spec_path.read_text())
sdc = [l.strip() for l in sdc_path.read_text().splitlines() if l.strip() and not l.startswith("#")]
problems = []

clocks = [re.match(r"create_clock -name (\S+) -period (\S+) \[get_ports \{(\S+)\}\]", l) for l in sdc
          if l.startswith("create_clock")]
want = spec["clock"]
if len(clocks) != 1 or not clocks[0]:
    problems.append(f"BLK-0040: {len(clocks)} clocks in {sdc_path.name}, the spec has one")
else:
    name, period, port = clocks[0].group(1), float(clocks[0].group(2)), clocks[0].group(3)
    if (name, port) != (want["name"], want["port"]) or abs(period - want["period"]) > TOLERANCE:
        problems.append(f"BLK-0040: clock {name} on {port} of {period} ns, the spec's is {want['name']} on "
                        f"{want['port']} of {want['period']} ns")

# Every port of the netlist, its buses expanded.
ports = {"input": set(), "output": set()}
for kind, bus, name in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+);", netlist_path.read_text(), re.M):
    if bus:
        hi, lo = map(int, re.findall(r"\d+", bus))
        ports[kind] |= {f"{name}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)}
    else:
        ports[kind].add(name)
delay = want["period"] * spec["io_delay_fraction_of_period"]
for kind, command in (("input", "set_input_delay"), ("output", "set_output_delay")):
    found = {}
    for l in sdc:
        m = re.match(command + r" (\S+) -clock \[get_clocks \{(\S+)\}\].*\[get_ports \{(\S+)\}\]$", l)
        if m:
            found.setdefault(m.group(3), []).append((float(m.group(1)), m.group(2)))
    expected = ports[kind] - set(spec["unconstrained_inputs"])
    for port in sorted(expected | set(found)):
        values = found.get(port, [])
        if port not in expected or not values or any(abs(v - delay) > TOLERANCE or c != want["name"] for v, c in values):
            problems.append(f"BLK-0041: {command} on {port}: {values or 'none'}, the spec's is {delay:g} ns on "
                            f"{want['name']}" + ("" if port in expected else " (not a constrained port)"))

derates = [l for l in sdc if l.startswith("set_timing_derate")]
if derates != spec["derates"]:
    problems.append(f"BLK-0042: timing derates {derates}, the spec's are {spec['derates']}")
limits = [l for l in sdc if l.split()[0] in LIMITS]
if limits != spec["limits"]:
    problems.append(f"BLK-0043: limits and exceptions {limits}, the spec's are {spec['limits']}")

ROOT = Path(__file__).resolve().parents[2]
real = lambda p: str((ROOT / os.path.expandvars(p)).resolve())
log = log_path.read_text()
liberty = sorted(real(p) for p in re.findall(r"^read_liberty (\S+)", log, re.M))
rc = [real(p) for p in re.findall(r"RCX-0435\] Reading extraction model file (\S+?)(?: \.\.\.)?$", log, re.M)]
corner = spec["corners"][0]
if len(spec["corners"]) != 1 or liberty != sorted(map(real, corner["liberty"])) or rc != [real(corner["rc"])]:
    problems.append(f"BLK-0044: the report stage read Liberty {liberty} with RC {rc}, the spec's corner "
                    f"{corner['name']} is {sorted(map(real, corner['liberty']))} with {real(corner['rc'])}")

for p in problems:
    print(p)
print(f"block SDC against the spec (clock {want['period']} ns, {len(ports['input'])} inputs and {len(ports['output'])} outputs at "
      f"{delay:g} ns): {len(derates)} derates, {len(limits)} limits, corner {liberty} / {rc}, {len(problems)} problems")
sys.exit(1 if problems else 0)
