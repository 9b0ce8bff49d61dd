"""Design-rule values in nm by rule ID, as the core reads them (src/common/tech.cpp): the kit's rule
table (tech.json: kit_root, rule_table) and the rules its DRC deck states only as literals
(rules_in_deck_only)."""
import json
import os
from pathlib import Path


def load(tech_dir):
    """{rule ID: value in nm (lengths) or nm2 (areas, whose IDs the caller knows)}"""
    tech = json.loads((Path(tech_dir) / "tech.json").read_text())
    kit = Path(os.path.expandvars(tech["kit_root"]))
    table = json.loads((kit / tech["rule_table"]).read_text())["drc_rules"]
    values = {k: v for k, v in table.items() if isinstance(v, (int, float))}
    values.update(tech["rules_in_deck_only"])
    return {k: round(v * 1000) for k, v in values.items()}


def via1(rules):
    """Via1 as the block router lands it on a Metal1 pin: the cut's half size, and the half extents
    (x, y) of its Metal1 and Metal2 pads in each way they turn (side enclosure V1.c / Mn.c, endcap
    V1.c1 / M2.c1; a Metal2 pad is at least as wide as a Metal2 wire, Mn.a)."""
    half = rules["V1_a"] // 2
    m1 = [(half + rules["V1_c"], half + rules["V1_c1"]), (half + rules["V1_c1"], half + rules["V1_c"])]
    m2_side = max(half + rules["Mn_c"], rules["Mn_a"] // 2)
    m2 = [(m2_side, half + rules["M2_c1"]), (half + rules["M2_c1"], m2_side)]
    return half, m1, m2
