# centroid.py: the finger table of a layout, for the common-centroid check (signoff/centroid.tcl).
# Run by $PYTHON_EXE (KLayout's Python module):
#   python signoff/centroid.py <layout.gds> <lvs.lvsdb> <topcell> <fingers.tsv>
#
# Every gate (GatPoly over Activ) of the GDS is one row of the table, at the centre of its gate
# shape:
#   dev   <device>  n|p  x y w l  -  -  -     a finger of a schematic device. Which device it
#         is comes from the kit LVS cross-reference (.lvsdb): the extracted layout device paired
#         with that schematic device, and each finger that KLayout combined into it (a device of
#         n parallel fingers is one device with n-1 combined abstracts, each with its own place).
#   other -         n|p  x y w l  G S D     a gate the LVS netlist has no device for. KLayout drops
#         devices whose terminals all sit on one net, so these are the dummies; G S D are the nets
#         of its gate and its two diffusion sides, probed here on the GDS with a plain connectivity
#         (diffusion, poly, contacts, metal1..metal3, pin labels), so the check can see that a
#         dummy is tied to VSS (nmos) or VDD (pmos) and not to a signal. The isolated p-well of
#         the composites has no label: the net of the p+ diffusion inside the nBuLay (its tie
#         ring, the only p+ there) is named VBW.
# Nothing here trusts what the layout generator says about itself: positions come from the gate
# shapes, identities from the connectivity.
import sys
import klayout.db as db

ACTIV, GATPOLY, CONT, NWELL, PSD, NBULAY = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (32, 0)
METALS = [(8, 0), (10, 0), (30, 0)]          # Metal1..Metal3
VIAS = [(19, 0), (29, 0)]                    # Via1, Via2
PIN_TEXT = [(8, 25), (10, 25), (30, 25)]     # label (text) purpose of Metal1..Metal3


def main(gds, lvsdb, topname, out):
    # ---- devices and their fingers from the LVS cross-reference
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    ily = lvs.internal_layout()
    xref = lvs.xref()
    fingers = []                              # (name, type, DBox of the gate)
    unpaired = 0
    for cp in xref.each_circuit_pair():
        if cp.first() is None or cp.first().name.lower() != topname.lower():
            continue
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if a is None or b is None:
                unpaired += 1
                continue
            # the CDL reader strips the element letter (M1 -> 1, MB1 -> B1); every device kept
            # here is a MOS, so its letter is M
            name = "M" + b.expanded_name()
            cls = a.device_class().name.lower()
            if "mos" not in cls:
                continue                      # resistors and the like have no gate
            typ = "p" if "pmos" in cls else "n"
            refs = [(a.trans, a.device_abstract)]
            for r in a.each_combined_abstract():
                refs.append((a.trans * r.trans, r.device_abstract))
            for t, da in refs:
                cell = ily.cell(da.cell_index())
                # the gate is the narrowest shape of the abstract (the S/D shapes include it)
                best = None
                for li in ily.layer_indexes():
                    if cell.shapes(li).is_empty():
                        continue
                    bb = cell.bbox(li).to_dtype(ily.dbu)
                    if best is None or bb.area() < best.area():
                        best = bb
                fingers.append((name, typ, best.transformed(t)))

    # ---- every gate of the GDS, and a plain connectivity for the ones LVS dropped
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(topname)
    if top is None:
        sys.exit("centroid.py: no cell %s in %s" % (topname, gds))

    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

    activ, poly, nwell = region(ACTIV), region(GATPOLY), region(NWELL)
    gates = (activ & poly).merged()

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    def mk(ld, name):
        li = ly.find_layer(*ld)
        if li is None:
            li = ly.layer(*ld)
        return l2n.make_layer(li, name)
    l_activ = mk(ACTIV, "activ")
    l_poly = mk(GATPOLY, "poly")
    l_sd = l_activ - l_poly
    l2n.register(l_sd, "sd")
    l_cont = mk(CONT, "cont")
    mets = [mk(m, "metal%d" % i) for i, m in enumerate(METALS, 1)]
    vias = [mk(v, "via%d" % i) for i, v in enumerate(VIAS, 1)]
    for l in [l_sd, l_poly, l_cont] + mets + vias:
        l2n.connect(l)                        # each is a conductor
    l2n.connect(l_sd, l_cont)
    l2n.connect(l_poly, l_cont)
    l2n.connect(l_cont, mets[0])
    for i, v in enumerate(vias):
        l2n.connect(mets[i], v)
        l2n.connect(v, mets[i + 1])
    for i, t in enumerate(PIN_TEXT):
        li = ly.find_layer(*t)
        if li is not None:
            txt = l2n.make_text_layer(li, "text%d" % i)
            l2n.connect(mets[i], txt)
    l2n.extract_netlist()

    # the isolated well's tie net: p+ diffusion under nBuLay
    wellnets = set()
    for p in (activ & region(PSD) & region(NBULAY)).each():
        # probe a point ON the diffusion: the centre of one rectangle of it (a ring's bounding-box
        # centre lies in its hole)
        part = next(db.Region(p).decompose_trapezoids_to_region().each())
        n = l2n.probe_net(l_sd, part.bbox().to_dtype(ly.dbu).center())
        if n is not None and not n.name:
            wellnets.add(n.expanded_name())

    def netname(layer, x, y):
        n = l2n.probe_net(layer, db.DPoint(x, y))
        if n is None:
            return "-"
        if n.name:
            return n.name
        return "VBW" if n.expanded_name() in wellnets else n.expanded_name()

    dbu = ly.dbu
    taken = [False] * len(fingers)
    rows = []
    for g in gates.each():
        bb = g.bbox().to_dtype(dbu)
        c = bb.center()
        typ = "p" if not nwell.interacting(db.Region(g)).is_empty() else "n"
        match = None
        for i, (name, t, fb) in enumerate(fingers):
            if not taken[i] and abs(fb.center().x - c.x) < 0.01 and abs(fb.center().y - c.y) < 0.01:
                match = i
                break
        w, l = bb.height(), bb.width()
        if match is not None:
            taken[match] = True
            rows.append("dev\t%s\t%s\t%.4f\t%.4f\t%.4f\t%.4f\t-\t-\t-" % (fingers[match][0], typ, c.x, c.y, w, l))
        else:
            gn = netname(l_poly, c.x, c.y)
            sl = netname(l_sd, bb.left - 0.05, c.y)
            sr = netname(l_sd, bb.right + 0.05, c.y)
            rows.append("other\t-\t%s\t%.4f\t%.4f\t%.4f\t%.4f\t%s\t%s\t%s" % (typ, c.x, c.y, w, l, gn, sl, sr))
    missing = [fingers[i][0] for i in range(len(fingers)) if not taken[i]]
    with open(out, "w") as fh:
        fh.write("# kind\tdevice\ttype\tx\ty\tw\tl\tgate\tsd_left\tsd_right\n")
        fh.write("\n".join(rows) + "\n")
    print("centroid.py: %d gates, %d device fingers, %d other gates, %d unpaired devices, %d fingers without a gate"
          % (len(rows), len(fingers), sum(r.startswith("other") for r in rows), unpaired, len(missing)))
    if missing:
        sys.exit("centroid.py: fingers of %s have no gate shape in the GDS" % ", ".join(sorted(set(missing))))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: centroid.py <layout.gds> <lvs.lvsdb> <topcell> <fingers.tsv>")
    main(*sys.argv[1:])
