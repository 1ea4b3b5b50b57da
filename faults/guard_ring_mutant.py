# Deliberate test bug (a planted fault, applied by a test to a copy): one term of the tie-ring verdict made false for one row's ring, in a copy of the GDS, for tests/test_16_guardring.tcl (KLayout Python, run by $PYTHON_EXE).
# Usage: python faults/guard_ring_mutant.py <in.gds> <out.gds> <case> [row]
#   row: default P1 (the mirror loads: a ring of its own, one group, so only that group may fail).
#   case implant  the ring's implant turned over: pSD drawn over the strips of an n+ ring, so the
#                 ring is still closed and contacted, and p+.
#   case nocont   every contact on the ring's strips removed: the diffusion is closed and of its
#                 implant, and on no net.
#   Both leave the well without its tie, which the kit LVS would report; so both also draw a small
#   tap of the well's own implant outside the ring, below its lower left corner, contacted and joined
#   to the ring's Metal1, so the well stays on the ring's net (for an nwell row only; the script
#   stops if the spot is not free).
#   case shift    the ring's diffusion (its Activ strips, their implant and contacts) moved up by
#                 the height of its hole plus one strip: a closed ring of the right implant whose
#                 bottom strip lies where its top strip was, under the top strip's Metal1 (which
#                 stays, as all the ring's Metal1 does: the row's dummies end in it), so it stays on
#                 its net, with the row below it, outside.
# The row and its ring are found as faults/guard_ring_deleted.py finds them.
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "faults"))
from guard_ring_deleted import ACTIV, PSD, NSD, CONT, METAL1, die, layer, ring_of_row

if len(sys.argv) not in (4, 5) or sys.argv[3] not in ("implant", "nocont", "shift"):
    sys.exit("usage: guard_ring_mutant.py <in.gds> <out.gds> implant|nocont|shift [row]")
src, dst, case = sys.argv[1:4]
row = sys.argv[4] if len(sys.argv) == 5 else "P1"
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
um = lambda v: int(round(v / ly.dbu))
ring = ring_of_row(ly, top, row)
strips = db.Region([s.polygon for s in ring["activ"]])
around = strips.sized(um(0.1))


def on_strips(ld, test):
    return [s for s in top.shapes(layer(ly, ld)).each() if test(db.Region(s.polygon))]


within = lambda r: (r - around).is_empty()
over = lambda r: not r.overlapping(strips).is_empty()


def add_tap():
    """An n+ tap (0.3 um square, one contact) 2 um left of and 0.3 um below the ring's lower left
    corner, with a Metal1 bar onto the ring's own Metal1."""
    if ring["implant"] != "n+":
        die("row %s: a tap is drawn for an n+ ring (an nwell) only" % row)
    x0, y0 = ring["polygon"].bbox().left, ring["polygon"].bbox().bottom
    tap = db.Box(x0 - um(2.15), y0 - um(0.45), x0 - um(1.85), y0 - um(0.15))
    bar = db.Box(tap.left - um(0.05), tap.bottom - um(0.05), x0 + um(0.15), y0 + um(0.1))
    reg = lambda ld: db.Region(top.begin_shapes_rec(layer(ly, ld)))
    if (db.Region(tap).sized(um(0.2)) - reg((31, 0))).count():
        die("row %s: no nwell around the tap's spot" % row)
    if not reg(ACTIV).interacting(db.Region(tap).sized(um(0.3))).is_empty():
        die("row %s: Activ within 0.3 um of the tap's spot" % row)
    ring_m1 = db.Region([s.polygon for s in on_strips(METAL1, within)])
    if not (reg(METAL1) - ring_m1).interacting(db.Region(bar)).is_empty() or ring_m1.interacting(db.Region(bar)).is_empty():
        die("row %s: the tap's Metal1 bar would touch Metal1 other than the ring's" % row)
    top.shapes(layer(ly, ACTIV)).insert(tap)
    c = tap.center()
    top.shapes(layer(ly, CONT)).insert(db.Box(c.x - um(0.08), c.y - um(0.08), c.x + um(0.08), c.y + um(0.08)))
    top.shapes(layer(ly, METAL1)).insert(bar)


if case == "implant":
    if ring["implant"] != "n+":
        die("row %s: the implant case turns an n+ ring (an nwell row) over only" % row)
    top.shapes(layer(ly, PSD)).insert(strips.sized(um(0.03)))
    add_tap()
    what = "pSD drawn over the n+ ring, a tap beside it"
elif case == "nocont":
    gone = on_strips(CONT, over)
    if not gone:
        die("row %s: no contact on its ring" % row)
    for s in gone:
        top.shapes(layer(ly, CONT)).erase(s)
    add_tap()
    what = "%d contacts removed, a tap beside the ring" % len(gone)
else:
    hb = ring["hole"].bbox()
    width = min(s.bbox().height() for s in ring["activ"] if s.bbox().width() > s.bbox().height())
    t = db.Trans(0, hb.height() + width)
    moved = 0
    for ld, test in ((ACTIV, lambda r: True), (PSD, within), (NSD, within), (CONT, over)):
        shapes = top.shapes(layer(ly, ld))
        sel = ring["activ"] if ld == ACTIV else on_strips(ld, test)
        for s in list(sel):
            shapes.transform(s, t)
            moved += 1
    what = "%d shapes moved up %.3f um" % (moved, t.disp.y * ly.dbu)
ly.write(dst)
print("guard_ring_mutant %s: row %s, %s ring: %s" % (case, row, ring["implant"], what))
