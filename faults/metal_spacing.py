# Deliberate test bug (a planted fault, applied by a test to a copy): a Metal1 patch gap_um from an existing Metal1 shape (default: one 5 nm grid step under the kit's M1.b).
# Usage: python faults/metal_spacing.py <in.gds> <out.gds> [gap_um]
# The rule values are the kit's own, from the file run_drc.py hands its decks (the first of
# sg13g2_tech_mod.json and sg13g2_tech_default.json that exists). The 0.40 x 0.50 um patch goes
# to the right of the first Metal1 polygon whose right edge runs along the whole patch (so the
# space is gap_um exactly) and that has no other Metal1 within 0.5 um of the patch. A parallel
# run of 0.5 um stays under the 1 um from which the wide-line space M1.e applies, so the only
# new violation is the Metal1 space M1.b.
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff"))
import kitrules  # noqa: E402

METAL1 = (8, 0)
W, H, CLEAR = 0.40, 0.50, 0.5


def die(msg):
    sys.exit("metal_spacing: " + msg)


src, dst, rule_file, rules, rule, grid, gap = kitrules.spacing_fault_args(sys.argv, "M1_b", ("grid", "M1_b"), "metal_spacing")
ly, top = kitrules.read_single_top(src, "metal_spacing")
li = ly.find_layer(*METAL1)
if li is None:
    die("%s has no Metal1 layer %d/%d" % (src, *METAL1))
m1 = db.Region(top.begin_shapes_rec(li)).merged()
um = lambda v: int(round(v / ly.dbu))
for poly in m1.each():
    b = poly.bbox()
    y0 = b.center().y - um(H / 2)
    y0 -= y0 % um(grid)
    patch = db.Box(b.right + um(gap), y0, b.right + um(gap + W), y0 + um(H))
    # the polygon's right edge faces the whole patch: the space is the gap, not more
    facing = db.Region(db.Box(b.right - 1, patch.bottom, b.right, patch.top))
    if not (facing - db.Region(poly)).is_empty():
        continue
    near = m1.interacting(db.Region(patch.enlarged(um(CLEAR), um(CLEAR))))
    if near.count() == 1:
        top.shapes(li).insert(patch)
        ly.write(dst)
        print("Metal1 patch %s um, %g um from %s (M1.b asks %g um, %s)" % (
            patch.to_dtype(ly.dbu), gap, b.to_dtype(ly.dbu), rule, os.path.basename(rule_file)))
        sys.exit(0)
die("no place found for the patch in %s" % src)
