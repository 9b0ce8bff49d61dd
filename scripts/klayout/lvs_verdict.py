"""Verdict of the kit's run_lvs.py, which exits 0 even on a mismatch: every circuit pair in the
.lvsdb must match, and the run's log must say the netlists match and hold no error (port mismatches
appear only there). Given the cell's netlist and Verilog model, the netlist's .SUBCKT must also list
the model's ports in the model's order followed by the supplies, as the kit's cells do: the kit's LVS
matches ports by name, but the block flow's netlist connects a cell's ports by their order.
usage: python3 lvs_verdict.py RUN_DIR [NETLIST MODEL.v]
LVS-0002 is the mismatch verdict (a circuit pair, the log's "Netlists don't match", or the port
order); the others say that the run proved nothing: LVS-0001 no .lvsdb (an input missing, or the run
stopped), LVS-0003 another error in the log, LVS-0004 no circuit pair compared, LVS-0005 a .lvsdb that
does not read, LVS-0006 no log or no verdict in it, LVS-0007 a netlist that does not read (a line that
does not parse), LVS-0008 a layout that does not read, LVS-0009 no Verilog model, LVS-0010 no port
list: the model without its module's, or the netlist without the cell's .SUBCKT."""
import glob
import os
import re
import sys

import klayout.db as db

# The kit's cells end their ports with the supplies: .SUBCKT sg13g2_inv_1 Y A VDD VSS
SUPPLIES = ["VDD", "VSS"]


def port_order(netlist, model):
    """The problems of the netlist's port order against the model's, as message lines."""
    if not os.path.isfile(model):
        return [f"LVS-0009: no Verilog model {model}: the port order cannot be checked"]
    module = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", open(model, errors="replace").read())
    if not module:
        return [f"LVS-0010: {model} has no module port list"]
    name, ports = module.group(1), [p.strip() for p in module.group(2).split(",")]
    subckts = [line.split() for line in open(netlist, errors="replace") if line.upper().startswith(".SUBCKT ")]
    mine = next((fields[2:] for fields in subckts if len(fields) > 1 and fields[1] == name), None)
    if mine is None:
        return [f"LVS-0010: {netlist} has no .SUBCKT {name}"]
    if mine != ports + SUPPLIES:
        return [f"LVS-0002: port order of {name} in {netlist}: {' '.join(mine)}; its model's: {' '.join(ports + SUPPLIES)}"]
    return []


if len(sys.argv) not in (2, 4):
    sys.exit("usage: lvs_verdict.py RUN_DIR [NETLIST MODEL.v]")
run = sys.argv[1]
logs = glob.glob(f"{run}/*.log")
lines = [line.strip() for log in logs for line in open(log, errors="replace")]
lvsdbs = glob.glob(f"{run}/*.lvsdb")
if len(lvsdbs) != 1:
    # KLayout names the reader that failed: a netlist or a layout that does not read stops the run.
    for method, message_id, what in (("Netlist::read", "LVS-0007", "netlist"), ("Layout::read", "LVS-0008", "layout")):
        cause = next((line for line in lines if f"in {method}" in line), None)
        if cause:
            sys.exit(f"{message_id}: the {what} does not read: {cause}")
    why = next((line for line in lines if "| ERROR" in line and "Key errors:" not in line), "")
    sys.exit(f"LVS-0001: expected one .lvsdb in {run}, found {len(lvsdbs)}" + (f" ({why})" if why else ""))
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
if len(sys.argv) == 4:
    bad += port_order(sys.argv[2], sys.argv[3])
print("\n".join(bad) if bad else f"{pairs} circuit pair(s) match" + (", ports in the model's order" if len(sys.argv) == 4 else ""))
sys.exit(1 if bad else 0)
