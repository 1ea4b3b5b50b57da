# kitrules.py: the kit's DRC rule values, as the kit's run_drc.py hands them to its decks (the
# first of sg13g2_tech_mod.json and sg13g2_tech_default.json that exists), for the scripts that
# place shapes at or just past a rule (faults/cut_spacing.py, faults/metal_spacing.py).
import json
import os
import sys


def kit_rules(need, who):
    """(file, rules) with every rule of need present, or exit naming what is missing (who: the caller)."""
    kit = os.environ.get("DINEG_KIT") or "ihp-sg13g2"
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("%s: PDK_ROOT is not set" % who)
    tech = os.path.join(root, kit, "libs.tech", "klayout")
    for f in (os.path.join(tech, "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json"),
              os.path.join(tech, "tech", "drc", "rule_decks", "sg13g2_tech_default.json")):
        if os.path.isfile(f):
            with open(f) as fh:
                rules = json.load(fh).get("drc_rules", {})
            missing = [k for k in need if k not in rules]
            if missing:
                sys.exit("%s: %s has no rule %s" % (who, f, ", ".join(missing)))
            return f, rules
    sys.exit("%s: no DRC rule file of kit '%s' under %s" % (who, kit, tech))
