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


def spacing_fault_args(argv, rule_key, need, who):
    """The arguments of a spacing fault (<in.gds> <out.gds> [gap_um]), checked: (src, dst, rule file,
    rules, the rule's value, grid, gap). The gap defaults to one grid step under the rule; off the
    grid the run would also fail on the offgrid rule, not on the spacing rule alone."""
    def die(msg):
        sys.exit("%s: %s" % (who, msg))
    if len(argv) not in (3, 4):
        die("usage: %s.py <in.gds> <out.gds> [gap_um]" % who)
    src, dst = argv[1:3]
    if not os.path.isfile(src):
        die("layout '%s' not found" % src)
    rule_file, rules = kit_rules(need, who)
    grid, rule = rules["grid"], rules[rule_key]
    try:
        gap = float(argv[3]) if len(argv) == 4 else rule - grid
    except ValueError:
        die("gap '%s' is not a number" % argv[3])
    if gap <= 0 or abs(gap / grid - round(gap / grid)) > 1e-6:
        die("gap %g um is not a positive multiple of the %g um grid" % (gap, grid))
    return src, dst, rule_file, rules, rule, grid, gap


def read_single_top(src, who):
    """(layout, its one top cell) of a GDS, or exit when it has more than one."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(src)
    if len(ly.top_cells()) != 1:
        sys.exit("%s: %s has %d top cells, expected one" % (who, src, len(ly.top_cells())))
    return ly, ly.top_cell()
