# netnames.py: the schematic name of every net of Magic's extraction, through the kit LVS
# cross-reference (signoff/netnames.tcl). Run by $PYTHON_EXE (KLayout's Python module):
#   python signoff/netnames.py <layout.gds> <lvs.lvsdb> <topcell> <magic.ext> <out.tsv>
#
# Magic names a net it has no label for by a point on it (a_n1998_6216#: a tile of the net whose
# lower-left corner is x=-1998, y=6216 in .ext units), and the .ext gives each node line (and the
# substrate line) that point and the Magic type of the tile. The layout net there is looked up in
# the kit LVS's own extracted layout netlist (the .lvsdb, whose net shapes KLayout keeps), and the
# cross-reference pairs that net with a schematic net. Writes "magic<TAB>schematic" lines, in the
# .ext's order; a poly resistor's body (Magic makes it a node of its own, the schematic has no net
# for it) is "-".
#
# The .lvsdb's layers carry no names (the kit deck leaves them l1, l2, ...), so each GDS layer a
# Magic type stands for is found among them by geometry:
#   - Metal1..Metal5, GatPoly, NWell: the .lvsdb layer whose shapes are exactly the GDS layer's
#     (drawing and pin purpose merged); a layer merely inside it could be a part of another
#     conductor (the pmos diffusion lies inside NWell);
#   - diffusion (Activ outside gates): every .lvsdb layer inside Activ, as the deck splits Activ
#     by implant and well into source/drain and tie layers; Magic's point of a diffusion node lies
#     outside every gate, so it hits one of them.
# The isolated p-well (Magic "pw") is no drawn layer: its net is the net of its p+ ties, the
# Activ under pSD inside the nBuLay shape that holds the node's point (outside NWell and gates),
# as centroid.py names VBW; every tie of that well must be on one net.
# The point probed is the centre of the smallest tile Magic can draw at the node's corner (half a
# unit up and right), so it lies inside the tile whatever its size.
# Each net's shapes on a layer (shapes_of_net) are tested against that point: probe_net on a
# .lvsdb read back answered with the net of a connected layer where the layer asked for had no
# shape there (a Via2 probe gave the Metal3 net above it), so it cannot say which layer was hit.
#
# Errors (exit 1, nothing written): a line of the .ext that cannot be read, a Magic type this does
# not know (each named), a node with no net or with two at its point (each listed), a layout net
# the cross-reference pairs with no schematic net, two Magic nodes on one schematic net, a .lvsdb
# whose comparison did not match or whose layers do not match the GDS.
import os
import re
import sys
import klayout.db as db

# GDS layers (SG13G2 layer map); the pin purpose (datatype 2) belongs to the conductor
GDS = {
    "Activ": 1, "GatPoly": 5, "pSD": 14, "NWell": 31, "nBuLay": 32,
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
}

# Magic types of the kit's tech file (every alias, as the .ext may write any of them) and what
# each stands for
def _kinds():
    k = {}
    diff = """ndiff ndiffusion ndif pdiff pdiffusion pdif ndiffc ndcontact ndc pdiffc pdcontact pdc
        psubdiff psubstratepdiff ppdiff ppd psd nsubdiff nsubstratendiff nndiff nnd nsd
        ptapdiff ptap ntapdiff ntap psubdiffcont psubstratepcontact psc
        nsubdiffcont nsubstratencontact nsc ptapdiffcont ptapc ntapdiffcont ntapc
        hvndiff hvndiffusion hvndif hvpdiff hvpdiffusion hvpdif hvndiffc hvndcontact hvndc
        hvpdiffc hvpdcontact hvpdc hvpsubdiff hvpsubstratepdiff hvppdiff hvppd hvpsd
        hvnsubdiff hvnsubstratendiff hvnndiff hvnnd hvnsd hvptapdiff hvptap hvntapdiff hvntap
        hvpsubdiffcont hvpsubstratepcontact hvpsc hvnsubdiffcont hvnsubstratencontact hvnsc
        hvptapdiffcont hvptapc hvntapdiffcont hvntapc"""
    for t in diff.split():
        k[t] = "Activ"
    for t in "poly p polysilicon polycont pc pcontact polycut polyc".split():
        k[t] = "GatPoly"
    # a via tile lies on the metal below it as well
    metals = {
        "Metal1": "metal1 m1 met1 via1 m2contact m2cut m2c via v v1",
        "Metal2": "metal2 m2 met2 via2 m3contact m3cut m3c v2",
        "Metal3": "metal3 m3 met3 via3 v3",
        "Metal4": "metal4 m4 met4 via4 v4",
        "Metal5": "metal5 m5 met5",
    }
    for layer, names in metals.items():
        for t in names.split():
            k[t] = layer
    for t in "nwell nw".split():
        k[t] = "NWell"
    for t in "pwell pw".split():
        k[t] = "pwell"
    # resistor bodies: a node of their own in Magic, no net in the schematic
    bodies = """npolyres nres rsil ppolyres pres rppd xpolyres xres rhigh hvndiffres hvrnd hvrndiff
        isodiffres risodiff riso hvisodiffres hvrisodiff hvriso
        rmetal1 rm1 rmet1 rmetal2 rm2 rmet2 rmetal3 rm3 rmet3 rmetal4 rm4 rmet4 rmetal5 rm5 rmet5"""
    for t in bodies.split():
        k[t] = "-"
    return k

KIND = _kinds()
EXACT = ["GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

NUM = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NODE_RE = re.compile(r'^(node|substrate)\s+"([^"\s]+)"\s+(%s)\s+(%s)\s+(-?\d+)\s+(-?\d+)\s+([A-Za-z][\w]*)((?:\s+-?\d+)*)\s*$'
                     % (NUM, NUM))


def fail(msg):
    sys.exit("netnames.py: " + msg)


def read_ext(path):
    """The node and substrate records of a .ext, [(name, x, y, type, line number, record kind)],
    and the length of one .ext unit in um."""
    if not os.path.isfile(path):
        fail("Magic .ext '%s' not found" % path)
    with open(path) as fh:
        lines = fh.read().split("\n")
    unit = None
    nclasses = None
    nodes = []
    bad = []
    for i, line in enumerate(lines, 1):
        t = line.split()
        if not t:
            continue
        if t[0] == "scale":
            try:
                if len(t) != 4:
                    raise ValueError
                lscale = float(t[3])
                if lscale <= 0:
                    raise ValueError
            except ValueError:
                fail("%s:%d: unreadable scale line '%s'" % (path, i, line))
            unit = lscale * 0.01            # lscale is centimicrons per unit
        elif t[0] == "resistclasses":
            nclasses = len(t) - 1
        elif t[0] in ("node", "substrate"):
            m = NODE_RE.match(line)
            if m is None:
                bad.append("%d: '%s'" % (i, line[:120]))
                continue
            rest = m.group(8).split()
            # each node line ends in an area and a perimeter per resistance class
            if nclasses is None:
                bad.append("%d: a node record before the resistclasses line" % i)
                continue
            if len(rest) != 2 * nclasses:
                bad.append("%d: %d area/perimeter values, %d expected: '%s'" % (i, len(rest), 2 * nclasses, line[:120]))
                continue
            nodes.append((m.group(2), int(m.group(5)), int(m.group(6)), m.group(7), i, m.group(1)))
    if bad:
        fail("%s: unreadable node line(s):\n  %s" % (path, "\n  ".join(bad)))
    if unit is None:
        fail("%s: no scale line (the .ext unit is unknown)" % path)
    if not nodes:
        fail("%s: no node lines" % path)
    seen = {}
    for n in nodes:
        if n[0] in seen:
            fail("%s: node '%s' on lines %d and %d" % (path, n[0], seen[n[0]], n[4]))
        seen[n[0]] = n[4]
    return nodes, unit


def main(gds, lvsdb, topname, ext, out):
    nodes, unit = read_ext(ext)
    unknown = {}
    for name, x, y, typ, ln, rec in nodes:
        if typ not in KIND:
            unknown.setdefault(typ, []).append(name)
    if unknown:
        fail("unknown Magic layer type(s): %s" % "; ".join(
            "'%s' (%s)" % (t, ", ".join(v)) for t, v in sorted(unknown.items())))

    for f, what in ((gds, "layout GDS"), (lvsdb, "LVS database (.lvsdb)")):
        if not os.path.isfile(f):
            fail("%s '%s' not found" % (what, f))

    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        fail("cannot read GDS '%s': %s" % (gds, str(e).splitlines()[0]))
    top = ly.cell(topname)
    if top is None:
        fail("no cell %s in %s" % (topname, gds))

    def region(name):
        r = db.Region()
        for dt in (0, 2):
            li = ly.find_layer(GDS[name], dt)
            if li is not None:
                it = top.begin_shapes_rec(li)
                it.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
                r += db.Region(it)
        return r.merged()

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(lvsdb)
    except Exception as e:
        fail("cannot read LVS database '%s': %s" % (lvsdb, str(e).splitlines()[0]))
    if lvs.internal_layout().dbu != ly.dbu:
        fail("the .lvsdb's database unit %g differs from the GDS's %g" % (lvs.internal_layout().dbu, ly.dbu))
    circuit = lvs.netlist().circuit_by_name(topname) if lvs.netlist() else None
    if circuit is None:
        fail("%s: no circuit %s in the extracted layout netlist" % (lvsdb, topname))

    # the cross-reference: layout net -> schematic net, from a comparison that matched
    xref = lvs.xref()
    pair = None
    for cp in xref.each_circuit_pair():
        if cp.first() is not None and cp.first().name.lower() == topname.lower():
            pair = cp
    if pair is None:
        fail("%s: no cross-reference for %s" % (lvsdb, topname))
    if pair.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
        fail("%s: the LVS comparison of %s did not match (%s), so its nets cannot be named" % (lvsdb, topname, pair.status()))
    schem = {}
    for np in xref.each_net_pair(pair):
        a, b = np.first(), np.second()
        if a is not None:
            schem[a.expanded_name()] = b.expanded_name() if b is not None else None

    # which .lvsdb layers are which GDS layer
    lvs_layers = []
    for n in lvs.layer_names():
        r = lvs.layer_by_name(n)
        m = r.merged()
        if m.area() > 0:
            lvs_layers.append((n, r, m))
    needed = set(KIND[n[3]] for n in nodes) - {"-", "pwell"}
    if any(KIND[n[3]] == "pwell" for n in nodes):
        needed.add("Activ")                    # the well's net is its ties'
    gds_regions = {}
    conductors = {}                            # GDS layer name -> [.lvsdb layer regions]
    for g in sorted(needed):
        gr = gds_regions.setdefault(g, region(g))
        if g in EXACT:
            found = [(n, r) for n, r, m in lvs_layers if (m ^ gr).is_empty()]
        else:
            found = [(n, r) for n, r, m in lvs_layers if (m - gr).is_empty()]
        if not found:
            fail("no layer of %s is %s %s of %s (GDS %d/0): is the .lvsdb from this layout?"
                 % (lvsdb, "the" if g in EXACT else "inside the", g, gds, GDS[g]))
        conductors[g] = found

    # each net's shapes on those layers
    shapes = {}
    for g, found in conductors.items():
        for ln, r in found:
            if ln in shapes:
                continue
            shapes[ln] = [(net, lvs.shapes_of_net(net, r, True)) for net in circuit.each_net()]

    def nets_at(g, probe):
        hit = set()
        for ln, r in conductors[g]:
            for net, s in shapes[ln]:
                if not s.interacting(probe).is_empty():
                    hit.add(net.expanded_name())
        return hit

    dbu = ly.dbu
    nbl = None
    rows = []
    problems = []
    for name, x, y, typ, ln, rec in nodes:
        g = KIND[typ]
        if g == "-":
            rows.append((name, "-"))
            continue
        # half a unit up and right of the tile's corner, a quarter unit either way
        cx, cy, h = (x + 0.5) * unit, (y + 0.5) * unit, 0.25 * unit
        probe = db.Region(db.DBox(cx - h, cy - h, cx + h, cy + h).to_itype(dbu))
        where = "%s at (%.4f, %.4f) um, line %d, Magic type %s" % (name, x * unit, y * unit, ln, typ)
        if g == "pwell":
            if nbl is None:
                nbl = region("nBuLay")
                gds_regions.setdefault("GatPoly", region("GatPoly"))
                ptie = ((region("Activ") & region("pSD")) - region("NWell")) - gds_regions["GatPoly"]
            well = nbl.interacting(probe)
            if well.is_empty():
                problems.append("%s: the p-well point is in no nBuLay" % where)
                continue
            ties = ptie & well
            if ties.is_empty():
                problems.append("%s: the isolated p-well has no p+ tie (Activ under pSD inside its nBuLay)" % where)
                continue
            hit = nets_at("Activ", ties)
            what = "its p+ ties"
        else:
            hit = nets_at(g, probe)
            what = g
        if len(hit) != 1:
            problems.append("%s: %s on %s" % (where, "no net" if not hit else "nets " + ", ".join(sorted(hit)), what))
            continue
        lnet = hit.pop()
        if lnet not in schem:
            problems.append("%s: layout net %s is not in the LVS cross-reference" % (where, lnet))
        elif schem[lnet] is None:
            problems.append("%s: layout net %s has no schematic net in the LVS cross-reference" % (where, lnet))
        else:
            rows.append((name, schem[lnet]))
    if problems:
        fail("%d Magic node(s) cannot be named:\n  %s" % (len(problems), "\n  ".join(problems)))

    by_net = {}
    for m, s in rows:
        if s != "-":
            by_net.setdefault(s, []).append(m)
    twice = ["%s <- %s" % (s, ", ".join(ms)) for s, ms in sorted(by_net.items()) if len(ms) > 1]
    if twice:
        fail("Magic nodes on one schematic net: %s" % "; ".join(twice))

    tmp = out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("# magic\tschematic\n")
        for m, s in rows:
            fh.write("%s\t%s\n" % (m, s))
    os.replace(tmp, out)
    missing = sorted(set(v for v in schem.values() if v is not None) - set(by_net))
    print("netnames.py: %d Magic nodes: %d named, each on a schematic net of its own, %d resistor bodies (-);"
          " schematic nets with no Magic node: %s"
          % (len(rows), len(by_net), sum(s == "-" for m, s in rows), " ".join(missing) if missing else "none"))


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: netnames.py <layout.gds> <lvs.lvsdb> <topcell> <magic.ext> <out.tsv>")
    main(*sys.argv[1:])
