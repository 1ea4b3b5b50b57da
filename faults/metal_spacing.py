# Deliberate test bug (a planted fault, applied by a test to a copy): a Metal1 patch 0.10 um from an existing Metal1 shape (rule M1.b asks 0.18 um).
# Usage: python faults/metal_spacing.py <in.gds> <out.gds>
# The patch is put beside the first Metal1 shape that has no other Metal1 within 0.5 um of the
# patch, so the only new violation is the cut spacing.
import sys
import klayout.db as db

METAL1 = (8, 0)
GAP, W, H = 0.10, 0.40, 0.50

src, dst = sys.argv[1:3]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
li = ly.layer(*METAL1)
m1 = db.Region(top.begin_shapes_rec(li)).merged()
um = lambda v: int(round(v / ly.dbu))
for poly in m1.each():
    b = poly.bbox()
    patch = db.Box(b.right + um(GAP), b.center().y - um(H / 2), b.right + um(GAP + W), b.center().y + um(H / 2))
    near = m1.interacting(db.Region(patch.enlarged(um(0.5), um(0.5))))
    if near.count() == 1:
        top.shapes(li).insert(patch)
        ly.write(dst)
        print("Metal1 patch %s um, %.2f um from %s" % (patch.to_dtype(ly.dbu), GAP, b.to_dtype(ly.dbu)))
        sys.exit(0)
sys.exit("metal_spacing: no place found for the patch")
