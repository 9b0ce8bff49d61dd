#!/usr/bin/env python3
"""Damaged copies of the routed block's final SDC and report log, each just past what sdc_check.py
holds to the spec:
  period-up / period-down  the clock period 1 ps longer / shorter (BLK-0040)
  input-up / input-down    the first input delay 1 ps longer / shorter (BLK-0041)
  output-up / output-down  the first output delay 1 ps longer / shorter (BLK-0041)
  inside                   the period and the first input delay 0.04 ps longer, inside the tolerance
                           (must pass)
  output-inside            the first output delay 0.04 ps shorter, inside the tolerance (must pass)
  unparsed                 the first output delay's line cut after its clock option (BLK-0049)
  derate                   a late derate of 1.05 added (BLK-0042)
  limit                    a max fanout of 20 on the design (BLK-0043)
  corner                   the report stage's kit Liberty the slow corner's (BLK-0044)
usage: damage_sdc.py FINAL.sdc REPORT.log OUT_DIR MODE  (writes OUT_DIR/6_final.sdc and 6_report.log)
BLK-0090 when the mode finds nothing to change, BLK-0091 an unknown mode."""
import re
import sys
from pathlib import Path

sdc_path, log_path, out, mode = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]
sdc, log = sdc_path.read_text(), log_path.read_text()
original = (sdc, log)
shift = lambda m, d: f"{m.group(1)}{float(m.group(2)) + d:.5f}"
period = lambda d: re.sub(r"(-period )(\S+)", lambda m: shift(m, d), sdc, count=1)
delay = lambda command, text, d: re.sub(rf"({command} )(\S+)", lambda m: shift(m, d), text, count=1)
if mode in ("period-up", "period-down"):
    sdc = period(0.001 if mode == "period-up" else -0.001)
elif mode in ("input-up", "input-down"):
    sdc = delay("set_input_delay", sdc, 0.001 if mode == "input-up" else -0.001)
elif mode in ("output-up", "output-down"):
    sdc = delay("set_output_delay", sdc, 0.001 if mode == "output-up" else -0.001)
elif mode == "inside":
    sdc = delay("set_input_delay", period(0.00004), 0.00004)
elif mode == "output-inside":
    sdc = delay("set_output_delay", sdc, -0.00004)
elif mode == "unparsed":
    sdc = re.sub(r"^(set_output_delay .*?\[get_clocks).*$", r"\1", sdc, count=1, flags=re.M)
elif mode == "derate":
    sdc += "set_timing_derate -late 1.05\n"
elif mode == "limit":
    sdc += "set_max_fanout 20 [current_design]\n"
elif mode == "corner":
    log = re.sub(r"(read_liberty \S+stdcell)_typ_1p20V_25C", r"\1_slow_1p08V_125C", log)
else:
    sys.exit(f"BLK-0091: unknown mode {mode}")
# A copy the mode left as it was proves nothing, least of all an inside case that passes.
if (sdc, log) == original:
    sys.exit(f"BLK-0090: {mode} found nothing to change in {sdc_path} and {log_path}")
out.mkdir(parents=True, exist_ok=True)
(out / "6_final.sdc").write_text(sdc)
(out / "6_report.log").write_text(log)
