#!/usr/bin/env python3
"""The routed block is timed as its spec says (tests/cases/block/spec.json): the flow's final SDC has
the spec's clock (name, port, period), every input but the unconstrained ones and every output delayed
by the spec's fraction of the period, exactly the spec's timing derates and design-rule limits (none,
if it lists none), and the flow's report stage read the spec's corner: its Liberty files and RC rules.
Values agree to half the SDC's last written digit (0.05 ps).
An input that is missing or does not read fails with its own message: BLK-0045 no SDC, BLK-0046 no
report log, BLK-0047 no spec, BLK-0048 no netlist; BLK-0049 a line of the SDC that does not parse (a
command or form this check does not know, or a number that does not read), BLK-0039 a spec that does
not read, BLK-0038 a report log cut short (no end, no Liberty or RC file read), BLK-0037 a netlist
cut short (no module ports or no endmodule).
usage: sdc_check.py SPEC.json FINAL.sdc NETLIST.v REPORT.log"""
import json
import os
import re
import sys
from pathlib import Path

TOLERANCE = 0.5e-4  # ns: write_sdc writes four decimals
LIMITS = ("set_max_transition", "set_max_capacitance", "set_max_fanout", "set_load", "set_driving_cell",
          "set_input_transition", "set_max_delay", "set_min_delay", "set_false_path", "set_multicycle_path")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
# Every line the final SDC may hold: the spec's clock and I/O delays in write_sdc's form, derates and
# limits (compared with the spec's as written).
CLOCK = re.compile(rf"create_clock -name (\S+) -period ({NUMBER}) \[get_ports \{{(\S+)\}}\]$")
DELAY = re.compile(rf"(set_input_delay|set_output_delay) ({NUMBER}) -clock \[get_clocks \{{(\S+)\}}\]"
                   rf"(?: -add_delay)? \[get_ports \{{(\S+)\}}\]$")
KNOWN = (CLOCK, DELAY, re.compile(r"current_design \S+$"), re.compile(r"set_propagated_clock \[get_clocks \{\S+\}\]$"),
         re.compile(r"set_timing_derate( \S+)+$"), re.compile(rf"({'|'.join(LIMITS)})( \S+)+$"))


def read(path, message_id, what):
    if not path.is_file():
        sys.exit(f"{message_id}: no {what}: {path} does not exist")
    return path.read_text(errors="replace")


spec_path, sdc_path, netlist_path, log_path = (Path(a) for a in sys.argv[1:5])
try:
    spec = json.loads(read(spec_path, "BLK-0047", "spec"))
    clock, unconstrained = spec["clock"], set(spec["unconstrained_inputs"])
    want_name, want_port, want_period = clock["name"], clock["port"], float(clock["period"])
    delay = want_period * float(spec["io_delay_fraction_of_period"])
    want_derates, want_limits = list(spec["derates"]), list(spec["limits"])
    corners = [(c["name"], sorted(c["liberty"]), c["rc"]) for c in spec["corners"]]
    if not corners:
        raise ValueError("no corner")
except (ValueError, KeyError, TypeError) as e:
    sys.exit(f"BLK-0039: {spec_path} does not read as the block's spec: {type(e).__name__} {e}")
sdc = [l.strip() for l in read(sdc_path, "BLK-0045", "final SDC").splitlines() if l.strip() and not l.startswith("#")]
netlist = read(netlist_path, "BLK-0048", "routed netlist")
log = read(log_path, "BLK-0046", "report log")
problems = [f"BLK-0049: {sdc_path.name}: '{l}' does not parse" for l in sdc if not any(k.match(l) for k in KNOWN)]

clocks = [m for m in map(CLOCK.match, sdc) if m]
if len(clocks) != 1:
    problems.append(f"BLK-0040: {len(clocks)} clocks in {sdc_path.name}, the spec has one")
else:
    name, period, port = clocks[0].group(1), float(clocks[0].group(2)), clocks[0].group(3)
    if (name, port) != (want_name, want_port) or abs(period - want_period) > TOLERANCE:
        problems.append(f"BLK-0040: clock {name} on {port} of {period} ns, the spec's is {want_name} on "
                        f"{want_port} of {want_period} ns")

# Every port of the netlist, its buses expanded.
module = re.search(r"^\s*module\s+\w+\s*\(([^)]*)\);(.*?)^\s*endmodule\b", netlist, re.M | re.S)
ports = {"input": set(), "output": set()}
for kind, bus, name in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+);", module.group(2) if module else "", re.M):
    if bus:
        hi, lo = map(int, re.findall(r"\d+", bus))
        ports[kind] |= {f"{name}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)}
    else:
        ports[kind].add(name)
if not module or not ports["input"] or not ports["output"]:
    sys.exit("\n".join(problems + [f"BLK-0037: {netlist_path} is cut short: no module with inputs, outputs and "
                                   "its endmodule"]))
for kind, command in (("input", "set_input_delay"), ("output", "set_output_delay")):
    found = {}
    for m in map(DELAY.match, sdc):
        if m and m.group(1) == command:
            found.setdefault(m.group(4), []).append((float(m.group(2)), m.group(3)))
    expected = ports[kind] - unconstrained
    for port in sorted(expected | set(found)):
        values = found.get(port, [])
        if port not in expected or not values or any(abs(v - delay) > TOLERANCE or c != want_name for v, c in values):
            problems.append(f"BLK-0041: {command} on {port}: {values or 'none'}, the spec's is {delay:g} ns on "
                            f"{want_name}" + ("" if port in expected else " (not a constrained port)"))

derates = [l for l in sdc if l.startswith("set_timing_derate")]
if derates != want_derates:
    problems.append(f"BLK-0042: timing derates {derates}, the spec's are {want_derates}")
limits = [l for l in sdc if l.split()[0] in LIMITS]
if limits != want_limits:
    problems.append(f"BLK-0043: limits and exceptions {limits}, the spec's are {want_limits}")

ROOT = Path(__file__).resolve().parents[2]
real = lambda p: str((ROOT / os.path.expandvars(p)).resolve())
liberty = sorted(real(p) for p in re.findall(r"^read_liberty (\S+)", log, re.M))
rc = [real(p) for p in re.findall(r"RCX-0435\] Reading extraction model file (\S+?)(?: \.\.\.)?$", log, re.M)]
# The report stage ends its log with its time; a log without it, or without the files it read, is cut.
ended = re.search(r"^Elapsed time: ", log, re.M)
if not (liberty and rc and ended):
    problems.append(f"BLK-0038: {log_path} is cut short: {len(liberty)} Liberty file(s) and {len(rc)} RC rules read, "
                    + ("its end there" if ended else "no end (its 'Elapsed time')"))
else:
    name, want_liberty, want_rc = corners[0]
    if len(corners) != 1 or liberty != sorted(map(real, want_liberty)) or rc != [real(want_rc)]:
        problems.append(f"BLK-0044: the report stage read Liberty {liberty} with RC {rc}, the spec's corner "
                        f"{name} is {sorted(map(real, want_liberty))} with {real(want_rc)}")

for p in problems:
    print(p)
print(f"block SDC against the spec (clock {want_period} ns, {len(ports['input'])} inputs and {len(ports['output'])} outputs at "
      f"{delay:g} ns): {len(derates)} derates, {len(limits)} limits, corner {liberty} / {rc}, {len(problems)} problems")
sys.exit(1 if problems else 0)
