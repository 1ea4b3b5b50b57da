# lefcheck.py: what the LEF check (signoff/lefcheck.tcl) holds a LEF against, read from the GDS.
# Run by $PYTHON_EXE (KLayout's Python module):
#   python signoff/lefcheck.py <layout.gds> <facts.txt> <metal> ...
# where each <metal> is NAME:LAYER:PINDATATYPE:TEXTDATATYPE from the kit's layer map, e.g.
# Metal3:30:2:25. Writes one fact a line, coordinates in database units of the top cell:
#   top <name>
#   dbu <microns per database unit>
#   bbox <l> <b> <r> <t>                    the top cell's extent over every layer
#   layer <layer> <datatype> <l> <b> <r> <t>   every layer/datatype with shapes (texts apart)
#   label <metal> <text> <x> <y>            each text of the top cell on a metal's text layer
#   pinbox <metal> <text> <l> <b> <r> <t>   each pin-purpose shape under that label's point
#   netrect <metal> <text> <l> <b> <r> <t>  the metal under the label (all datatypes of the
#                                           layer, merged) cut into rectangles
# Only the facts are written here; every judgement is made in lefcheck.tcl. The file is written
# whole or not at all: a GDS that cannot be read leaves nothing behind.
import os
import sys
import klayout.db as db

NOT_TEXT = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths


def shapes(ly, top, li):
    it = top.begin_shapes_rec(li)
    it.shape_flags = NOT_TEXT
    return it


def main(gds, out, metals):
    if not os.path.isfile(gds):
        sys.exit("lefcheck.py: GDS '%s' not found" % gds)
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:                      # a garbled file: say which, never a traceback
        sys.exit("lefcheck.py: cannot read GDS '%s': %s" % (gds, str(e).splitlines()[0]))
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit("lefcheck.py: '%s' has %d top cells (%s), one expected"
                 % (gds, len(tops), " ".join(c.name for c in tops)))
    top = tops[0]
    lines = ["top %s" % top.name, "dbu %.12g" % ly.dbu]
    bb = top.bbox()
    if bb.empty():
        sys.exit("lefcheck.py: top cell %s of '%s' is empty" % (top.name, gds))
    lines.append("bbox %d %d %d %d" % (bb.left, bb.bottom, bb.right, bb.top))

    byld = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        byld[(info.layer, info.datatype)] = li
        r = db.Region(shapes(ly, top, li))
        if r.is_empty():
            continue
        b = r.bbox()
        lines.append("layer %d %d %d %d %d %d" % (info.layer, info.datatype, b.left, b.bottom, b.right, b.top))

    for m in metals:
        name, layer, pindt, textdt = m.split(":")
        layer, pindt, textdt = int(layer), int(pindt), int(textdt)
        tli = byld.get((layer, textdt))
        if tli is None:
            continue
        metal = db.Region()
        for (l, d), li in byld.items():
            if l == layer and d != textdt:
                metal += db.Region(shapes(ly, top, li))
        metal.merge()
        pins = db.Region(shapes(ly, top, byld[(layer, pindt)])) if (layer, pindt) in byld else db.Region()
        # the cell's own labels only: a label inside a device cell is not a pin of this cell
        for s in top.shapes(tli).each(db.Shapes.STexts):
            t = s.text
            x, y = t.x, t.y
            if " " in t.string or not t.string:
                sys.exit("lefcheck.py: label '%s' on %s has no usable name" % (t.string, name))
            lines.append("label %s %s %d %d" % (name, t.string, x, y))
            probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            for p in pins.interacting(probe).each():
                b = p.bbox()
                lines.append("pinbox %s %s %d %d %d %d" % (name, t.string, b.left, b.bottom, b.right, b.top))
            for p in metal.interacting(probe).each():
                for piece in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    b = piece.bbox()
                    if piece.num_points() != 4 or piece.area() != b.area():
                        sys.exit("lefcheck.py: the %s under label %s is not Manhattan" % (name, t.string))
                    lines.append("netrect %s %s %d %d %d %d" % (name, t.string, b.left, b.bottom, b.right, b.top))

    tmp = out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: lefcheck.py <layout.gds> <facts.txt> NAME:LAYER:PINDT:TEXTDT ...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
