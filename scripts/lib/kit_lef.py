"""The kit's standard-cell LEF, as far as the reports need it."""
import os
import re
from pathlib import Path

LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SITE_UM = 0.48  # CoreSite's width


def kit_sites(lef=LEF):
    """Width in sites of every macro of the kit's LEF."""
    sizes, name = {}, None
    for line in open(lef):
        if m := re.match(r"\s*MACRO\s+(\S+)", line):
            name = m.group(1)
        elif name and (m := re.match(r"\s*SIZE\s+([0-9.]+)\s+BY", line)):
            sizes[name] = round(float(m.group(1)) / SITE_UM)
    return sizes
