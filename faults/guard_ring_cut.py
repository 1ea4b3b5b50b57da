# Deliberate test bug (a planted fault, applied by a test to a copy): the tie ring around a row cut open by one gap in its diffusion, in a copy of the GDS (KLayout Python, run by $PYTHON_EXE).
# Usage: python faults/guard_ring_cut.py <in.gds> <out.gds> [row [gap [leave]]]
#   row:   a row of cells/negres_core/layout.tcl whose ring to cut; default N1.
#   gap:   the width of the cut in um, default 0.005 (one 5 nm grid step).
#   leave: diffusion left across the cut in um, default 0 (cut through). With leave > 0 the cut is
#          a notch and the ring stays closed: the case just inside the limit of "closed".
# The row and its ring are found as faults/guard_ring_deleted.py finds them. The cut goes through
# the longest Activ strip of that ring that borders the row's hole and no other hole (a strip
# shared with the next band would only join two holes into one), across its width, in the space
# between two contacts nearest the strip's middle where the gap fits in one (else at the middle).
# Only Activ is cut: the implant, the contacts and the Metal1 over the strip stay, so the ring's two
# ends stay on its net.
# The script checks its own work: after a cut through, no hole of the tie diffusion may hold the
# row; after a notch, one still must.
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from guard_ring_deleted import ACTIV, CONT, die, layer, tie_diffusion, ring_of_row, holding


def main(src, dst, row, gap, leave):
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    um = lambda v: int(round(v / ly.dbu))
    ring = ring_of_row(ly, top, row)
    # holes of the ring polygon other than the row's: a strip bordering one of them is shared
    others = [db.Polygon(list(ring["polygon"].each_point_hole(h))) for h in range(ring["polygon"].holes())]
    others = [h for h in others if h != ring["hole"]]
    outer = [s for s in ring["activ"]
             if all(db.Region(s.polygon).interacting(db.Region(h).sized(1)).is_empty() for h in others)]
    if not outer:
        die("row %s: every strip of its ring is shared with another band, none to cut open" % row)
    strip = max(outer, key=lambda s: (max(s.bbox().width(), s.bbox().height()), -s.bbox().left, -s.bbox().bottom))
    bb = strip.bbox()
    horiz = bb.width() >= bb.height()
    lo, hi = (bb.left, bb.right) if horiz else (bb.bottom, bb.top)
    mid = (lo + hi) // 2
    # contact intervals along the strip, and the middle of the space between them nearest mid
    conts = sorted((c.bbox().left, c.bbox().right) if horiz else (c.bbox().bottom, c.bbox().top)
                   for c in top.shapes(layer(ly, CONT)).each()
                   if not db.Region(c.polygon).overlapping(db.Region(strip.polygon)).is_empty())
    spaces = [((a[1] + b[0]) // 2) for a, b in zip(conts, conts[1:]) if b[0] - a[1] > um(gap)]
    at = min(spaces, key=lambda x: abs(x - mid)) if spaces else mid
    step = um(0.005)
    at = int(round(at / step)) * step
    g, lv = um(gap), um(leave)
    if g <= 0 or lv < 0:
        die("gap must be positive and leave not negative (gap %s, leave %s)" % (gap, leave))
    if horiz:
        cut = db.Box(at, bb.bottom + lv, at + g, bb.top)
    else:
        cut = db.Box(bb.left + lv, at, bb.right, at + g)
    if lv >= (bb.height() if horiz else bb.width()):
        die("leave %.3f um is not less than the strip's width" % leave)
    pieces = db.Region(strip.polygon) - db.Region(cut)
    shapes = top.shapes(layer(ly, ACTIV))
    shapes.erase(strip)
    shapes.insert(pieces)
    left = db.Region(top.begin_shapes_rec(layer(ly, ACTIV))) & db.Region(cut)
    if lv == 0 and not left.is_empty():
        die("other Activ covers the cut at %.3f um: it would not open the ring" % (at * ly.dbu))
    still = holding(tie_diffusion(ly, top), ring["points"]) is not None
    if lv == 0 and still:
        die("row %s is still inside a closed tie ring after the cut" % row)
    if lv > 0 and not still:
        die("row %s lost its closed ring to a notch that should leave it closed" % row)
    ly.write(dst)
    d = cut.to_dtype(ly.dbu)
    print("guard_ring_cut: row %s, %s ring: %s strip cut by %.3f um at (%.3f,%.3f %.3f,%.3f), %.3f um of diffusion left: the ring is %s"
          % (row, ring["implant"], "horizontal" if horiz else "vertical", gap, d.left, d.bottom, d.right, d.top,
             leave, "closed (a notch)" if still else "open"))


if __name__ == "__main__":
    a = sys.argv[1:]
    if len(a) < 2 or len(a) > 5:
        sys.exit("usage: guard_ring_cut.py <in.gds> <out.gds> [row [gap [leave]]]")
    try:
        gap = float(a[3]) if len(a) > 3 else 0.005
        leave = float(a[4]) if len(a) > 4 else 0.0
    except ValueError:
        sys.exit("guard_ring_cut.py: gap and leave must be numbers in um: '%s'" % " ".join(a[3:]))
    main(a[0], a[1], a[2] if len(a) > 2 else "N1", gap, leave)
