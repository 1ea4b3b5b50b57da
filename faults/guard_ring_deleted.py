# Deliberate test bug (a planted fault, applied by a test to a copy): the tie ring around a row (default N1, the matched quad) deleted, in a copy of the GDS (KLayout Python, run by $PYTHON_EXE).
# Usage: python faults/guard_ring_deleted.py <in.gds> <out.gds> [row]
#   row: a row of cells/negres_core/layout.tcl (N1, CF, P1, PBa, PBb, ...); default N1.
# The row is found by its unit instances (the generator names each U<row>_<index>_<device>, GDS
# property 61), its ring as the tie diffusion (Activ outside GatPoly, merged per implant: p+ with
# pSD, n+ without) whose hole holds all of them.
# "The ring" deleted here is every top-level Activ shape bordering that hole (the strips above and
# below the row, shared with a neighbouring band or not, and the side strips along the row), the
# implant shapes (pSD, nSD) over those strips and the contacts on them. The ring's Metal1 stays: it
# is wiring as well (the row's dummies end their gate stubs and diffusion columns in it, and it
# joins the other strips of the well's ring), so the dummies and the well stay on the ring's net
# through the strips that are left. With the Metal1 kept, the kit LVS still matched the mutant and
# the kit DRC found nothing (as tests/test_16_guardring.tcl runs them); with the Metal1 deleted too,
# LVS no longer matched.
# For N1 the strip it shares with CF goes as well, which leaves CF's ring open on that side.
# The script checks its own work: afterwards no hole of the tie diffusion may hold the row.
import sys
import klayout.db as db

ACTIV, GATPOLY, PSD, NSD, CONT, METAL1 = (1, 0), (5, 0), (14, 0), (7, 0), (6, 0), (8, 0)


def die(msg):
    sys.exit("%s: %s" % (sys.argv[0].split("/")[-1], msg))


def layer(ly, ld):
    li = ly.find_layer(*ld)
    return ly.layer(*ld) if li is None else li


def tie_diffusion(ly, top):
    """{implant: merged Region} of Activ outside GatPoly, p+ with pSD, n+ without."""
    reg = lambda ld: db.Region(top.begin_shapes_rec(layer(ly, ld)))
    diff = reg(ACTIV) - reg(GATPOLY)
    psd = reg(PSD)
    return {"p+": (diff & psd).merged(), "n+": (diff - psd).merged()}


def row_points(ly, top, row):
    """Centres of the row's unit instances (property 61 = U<row>_<index>_<device>)."""
    pts = []
    for inst in top.each_inst():
        name = ly.properties(inst.prop_id) if inst.prop_id else []
        for k, v in name:
            if k == 61 and str(v).startswith("U%s_" % row):
                pts.append(inst.bbox().center())
    return pts


def ring_of_row(ly, top, row):
    """The ring around a row: {implant, polygon, hole (Polygon), activ (top-level shapes bordering
    the hole)}, or exits with a message."""
    pts = row_points(ly, top, row)
    if not pts:
        die("no unit instance of row %s (property 61 U%s_*) in the layout" % (row, row))
    found = holding(tie_diffusion(ly, top), pts)
    if found is None:
        die("row %s has no closed tie ring around it" % row)
    imp, poly, hole = found
    near = db.Region(hole).sized(1)
    inner = db.Region(hole)
    activ = [s for s in top.shapes(layer(ly, ACTIV)).each()
             if not db.Region(s.polygon).interacting(near).is_empty()
             and (db.Region(s.polygon) & inner).is_empty()]
    if not activ:
        die("row %s: no top-level Activ shape borders its ring's hole" % row)
    return {"implant": imp, "polygon": poly, "hole": hole, "activ": activ, "points": pts}


def holding(diff, pts):
    """(implant, polygon, hole) of the tie diffusion whose hole holds every point, or None."""
    for imp, reg in diff.items():
        for p in reg.each():
            for h in range(p.holes()):
                hole = db.Polygon(list(p.each_point_hole(h)))
                if all(hole.inside(q) for q in pts):
                    return imp, p, hole
    return None


def main(src, dst, row):
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    ring = ring_of_row(ly, top, row)
    strips = db.Region([s.polygon for s in ring["activ"]])
    around = strips.sized(int(round(0.1 / ly.dbu)))
    gone = {"Activ": 0, "implant": 0, "Cont": 0}
    for s in ring["activ"]:
        top.shapes(layer(ly, ACTIV)).erase(s)
        gone["Activ"] += 1
    for ld in (PSD, NSD):
        for s in list(top.shapes(layer(ly, ld)).each()):
            if (db.Region(s.polygon) - around).is_empty():
                top.shapes(layer(ly, ld)).erase(s)
                gone["implant"] += 1
    for s in list(top.shapes(layer(ly, CONT)).each()):
        if not db.Region(s.polygon).overlapping(strips).is_empty():
            top.shapes(layer(ly, CONT)).erase(s)
            gone["Cont"] += 1
    if holding(tie_diffusion(ly, top), ring["points"]) is not None:
        die("row %s is still inside a closed tie ring after the deletion" % row)
    ly.write(dst)
    bb = ring["hole"].bbox().to_dtype(ly.dbu)
    print("guard_ring_deleted: row %s, %s ring around (%.3f,%.3f %.3f,%.3f): %d Activ strips, %d implant shapes, %d contacts deleted (Metal1 kept)"
          % (row, ring["implant"], bb.left, bb.bottom, bb.right, bb.top, gone["Activ"], gone["implant"], gone["Cont"]))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: guard_ring_deleted.py <in.gds> <out.gds> [row]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "N1")
