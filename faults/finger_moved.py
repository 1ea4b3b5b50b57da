# Deliberate test bug (a planted fault, applied by a test to a copy): one finger of a matched device moved out of its common-centroid place, in a copy
# of the GDS (KLayout Python, run by $PYTHON_EXE).
# Usage: python faults/finger_moved.py <in.gds> <fingers.tsv> <out.gds> [device partner]
#   fingers.tsv: the finger table of the good layout (signoff/centroid.py, `flow centroid`).
#   device, partner: default M1 (top of composite C1) and M8 (bottom of C4, its matched partner).
# The outermost finger of <device> trades places with the <partner> finger of the same row: each
# unit moves WITH its own wiring (every top-level Metal1 and Via1 shape inside the unit's column
# of the row, between the tie-ring strips above and below it, and the finger's cell instance).
# The tracks of a matched row span the whole block, so the moved wiring still lands on its
# tracks: the mutant is LVS-clean and only the placement has changed, which is what the
# common-centroid check must catch.
import sys
import klayout.db as db

args = sys.argv[1:]
if len(args) not in (3, 5):
    sys.exit("usage: finger_moved.py <in.gds> <fingers.tsv> <out.gds> [device partner]")
src, table, dst = args[:3]
dev, partner = (args[3], args[4]) if len(args) == 5 else ("M1", "M8")

rows = []
for line in open(table):
    if line.startswith("#") or not line.strip():
        continue
    f = line.rstrip("\n").split("\t")
    rows.append({"kind": f[0], "dev": f[1], "x": float(f[3]), "y": float(f[4])})
mine = [r for r in rows if r["kind"] == "dev" and r["dev"] == dev]
if not mine:
    sys.exit("finger_moved: no finger of %s in %s" % (dev, table))
# the finger of dev farthest from the centroid of its own fingers
cx = sum(r["x"] for r in mine) / len(mine)
a = max(mine, key=lambda r: abs(r["x"] - cx))
same_row = [r for r in rows if abs(r["y"] - a["y"]) < 0.01]
cands = [r for r in same_row if r["kind"] == "dev" and r["dev"] == partner]
if not cands:
    sys.exit("finger_moved: no finger of %s in the row of %s (y=%.3f)" % (partner, dev, a["y"]))
b = min(cands, key=lambda r: abs(r["x"] - a["x"]))
xs = sorted(r["x"] for r in same_row)
pitch = min(q - p for p, q in zip(xs, xs[1:]) if q - p > 0.01)

ly = db.Layout()
ly.read(src)
top = ly.top_cell()
um = lambda v: int(round(v / ly.dbu))
m1 = ly.find_layer(8, 0)
v1 = ly.find_layer(19, 0)


def band(x, y):
    """(x1, y1, x2, y2) in dbu: the unit's column between the ring strips around row y."""
    x1, x2 = um(x - pitch / 2 + 0.01), um(x + pitch / 2 - 0.01)
    lo, hi = None, None
    for s in top.shapes(m1).each():
        bb = s.bbox()
        if bb.left <= x1 and bb.right >= x2:          # a horizontal strip across the column
            if bb.top <= um(y) and (lo is None or bb.top > lo):
                lo = bb.top
            if bb.bottom >= um(y) and (hi is None or bb.bottom < hi):
                hi = bb.bottom
    if lo is None or hi is None:
        sys.exit("finger_moved: no ring strips found around the row at y=%.3f" % y)
    return db.Box(x1, lo + 1, x2, hi - 1)


def take(box):
    """Remove and return the top-level Metal1/Via1 shapes and instances inside box."""
    got = []
    for li in (m1, v1):
        for s in list(top.shapes(li).each_overlapping(box)):
            if box.contains(s.bbox().p1) and box.contains(s.bbox().p2):
                got.append(("shape", li, s.polygon if not s.is_box() else s.box))
                top.shapes(li).erase(s)
    for inst in list(top.each_overlapping_inst(box)):
        c = inst.bbox().center()
        if box.contains(c):
            got.append(("inst", None, inst.cell_inst.dup()))
            inst.delete()
    return got


def put(got, dx):
    t = db.Trans(db.Vector(dx, 0))
    for kind, li, obj in got:
        if kind == "shape":
            top.shapes(li).insert(obj.transformed(t))
        else:
            obj.transform(t)
            top.insert(obj)


ba, bb_ = band(a["x"], a["y"]), band(b["x"], b["y"])
ga, gb = take(ba), take(bb_)
dx = um(b["x"]) - um(a["x"])
put(ga, dx)
put(gb, -dx)
ly.write(dst)
print("finger of %s at x=%.3f traded places with the finger of %s at x=%.3f (row y=%.3f, pitch %.3f um): "
      "%d and %d shapes/instances moved" % (dev, a["x"], partner, b["x"], a["y"], pitch, len(ga), len(gb)))
