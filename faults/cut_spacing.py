# Deliberate test bug (a planted fault, applied by a test to a copy): one Via1 moved towards its nearest Via1 until the two are gap_um apart (default: one 5 nm grid step under the kit's V1.b).
# Usage: python faults/cut_spacing.py <in.gds> <out.gds> [gap_um]
# The cut is a Via1 drawn in the top cell, whose nearest Via1 lies on the same row or column
# farther than V1.b, so that even a gap exactly at the rule is a real move. The rule values are
# the kit's own: run_drc.py hands its decks the first of sg13g2_tech_mod.json and
# sg13g2_tech_default.json that exists, and the main deck checks V1.b as a Via1 space under
# drc_rules['V1_b'] (rule_decks/beol/5_19_via1.drc); this script reads the same file.
# Why a Via1 and not a Cont: every Cont of this layout already sits at Cnt.b from its nearest
# one, so a Cont at the rule would not move at all.
# The move must add no other violation. Where its Metal1 or Metal2 no longer encloses the Via1
# at its new place by the endcap enclosure (V1.c1, M2.c1) on every side, that metal is extended
# over the way to the neighbour's metal, which is the same net (the two vias land on one polygon
# of the other metal), so nothing is shorted; the extension must keep the metal's width and
# space rules and touch no other polygon, and no third Via1 may come nearer than V1.b1 (the
# array rule). The first Via1, in order of position, that allows
# all of this is moved; the test holds the run to failing on V1.b alone.
import math
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff"))
import kitrules  # noqa: E402

VIA1, METAL1, METAL2 = (19, 0), (8, 0), (10, 0)


def die(msg):
    sys.exit("cut_spacing: " + msg)


src, dst, rule_file, rules, rule, grid, gap = kitrules.spacing_fault_args(
    sys.argv, "V1_b", ("grid", "V1_b", "V1_b1", "V1_c1", "Vn_c1", "M1_a", "M1_b", "M1_e", "Mn_a", "Mn_b", "Mn_e"), "cut_spacing")
ly, top = kitrules.read_single_top(src, "cut_spacing")
um = lambda v: int(round(v / ly.dbu))
layer = {}
for name, ld in (("Via1", VIA1), ("Metal1", METAL1), ("Metal2", METAL2)):
    li = ly.find_layer(*ld)
    if li is None:
        die("%s has no %s layer %d/%d" % (src, name, *ld))
    layer[name] = li
flat = lambda name: db.Region(top.begin_shapes_rec(layer[name])).merged()
vias = [p.bbox() for p in flat("Via1").each()]
metal = {"Metal1": flat("Metal1"), "Metal2": flat("Metal2")}
# per metal: the space a new edge must keep (the wide-line value, the stricter) and its width
limits = {"Metal1": (max(rules["M1_b"], rules["M1_e"]), rules["M1_a"]),
          "Metal2": (max(rules["Mn_b"], rules["Mn_e"]), rules["Mn_a"])}
encl = max(rules["V1_c1"], rules["Vn_c1"])


def spacing(a, b):
    dx = max(0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
    return math.hypot(dx, dy)


def polygon_at(region, box):
    return region.interacting(db.Region(box))


def checks(region, window, space, width):
    r = region & db.Region(window)
    return set(str(e) for e in r.space_check(um(space)).each()) | set(str(e) for e in r.width_check(um(width)).each())


def plan(a):
    """The move and metal extensions for the Via1 a, or None when it cannot move cleanly."""
    others = [b for b in vias if b != a]
    b = min(others, key=lambda c: (spacing(a, c), c.center().y, c.center().x))
    d = int(round(spacing(a, b)))
    if d <= um(max(rule, gap)):
        return None
    if a.bottom == b.bottom and a.top == b.top:
        step = db.Vector((1 if b.left > a.right else -1) * (d - um(gap)), 0)
    elif a.left == b.left and a.right == b.right:
        step = db.Vector(0, (1 if b.bottom > a.top else -1) * (d - um(gap)))
    else:
        return None
    moved = a.moved(step)
    if any(spacing(moved, c) < um(rules["V1_b1"]) for c in others if c != b):
        return None
    patches = []
    for name, other in (("Metal1", "Metal2"), ("Metal2", "Metal1")):
        m = metal[name]
        if (db.Region(moved.enlarged(um(encl), um(encl))) - m).is_empty():
            continue
        # a bridge is the same net only when both vias land on one polygon of the other metal
        land_a, land_b = polygon_at(metal[other], a), polygon_at(metal[other], b)
        if land_a.count() != 1 or not (land_a ^ land_b).is_empty():
            return None
        bridge = (a + b).enlarged(um(encl), um(encl))
        own = polygon_at(m, a) + polygon_at(m, b)
        if not (polygon_at(m, bridge) - own).is_empty():
            return None
        window = bridge.enlarged(um(1), um(1))
        space, width = limits[name]
        if not checks(m + db.Region(bridge), window, space, width) <= checks(m, window, space, width):
            return None
        patches.append((name, bridge))
    return b, d, step, moved, patches


# the Via1 shapes drawn in the top cell itself: one move there is one cut moved
drawn = [s for s in top.shapes(layer["Via1"]).each() if s.is_box()]
for shape in sorted(drawn, key=lambda s: (s.box.center().y, s.box.center().x)):
    a = shape.box
    p = plan(a)
    if p is None:
        continue
    b, d, step, moved, patches = p
    shape.box = moved
    for name, bridge in patches:
        top.shapes(layer[name]).insert(bridge)
    ly.write(dst)
    dbu = ly.dbu
    print("Via1 %s um moved by (%g, %g) um towards the Via1 at %s um: spacing %.3f um, was %.3f um "
          "(V1.b asks %g um, %s)%s" % (
              a.to_dtype(dbu), step.x * dbu, step.y * dbu, b.to_dtype(dbu), spacing(moved, b) * dbu, d * dbu,
              rule, os.path.basename(rule_file),
              "".join("; %s extended over %s um to the neighbour's (same net)" % (n, x.to_dtype(dbu)) for n, x in patches)))
    sys.exit(0)
die("no Via1 of %s can move to %g um from its nearest Via1 without another violation" % (src, gap))
