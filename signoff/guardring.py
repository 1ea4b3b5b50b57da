# guardring.py: the tie-ring check of the groups in rings.tsv (signoff/guardring.tcl).
# Run by $PYTHON_EXE (KLayout's Python module):
#   python signoff/guardring.py <layout.gds> <lvs.lvsdb> <topcell> <rings.tsv> <out.tsv>
#
# A group (rings.tsv: its devices by schematic name, the ring's net and implant, the number of
# row bands it fills) passes when every term holds:
#   encloses  every device element of the group (each finger, each combined device: its place and
#             extent come from the kit LVS cross-reference, whatever the device class) lies wholly
#             inside a hole of ONE merged tie-diffusion polygon, in as many holes as the group has
#             bands, and those holes hold no device outside the group. Only pairs the comparison
#             matched place a device: where LVS does not match, a group with a device it could not
#             match fails (KLayout still pairs such devices, by guesses);
#   closed    it does so in the diffusion as drawn. The tie diffusion is Activ outside GatPoly,
#             split by implant (p+ = with pSD, n+ = without) and merged; a ring cut open anywhere
#             has no hole there. Gaps narrower than 2 x BRIDGE are bridged to find the ring a cut
#             opened, so a cut ring reads "closed no, encloses yes", and a ring gone "closed -";
#   implant   that ring's implant is the group's;
#   net       the contacts on that ring (Cont over its diffusion) all sit on the group's net, as
#             the kit LVS extracted it (its own Cont/Metal connectivity, probed at each contact)
#             and named it through the cross-reference to the schematic net (VBW, the isolated
#             well's net, has no label in the GDS), or, for a net the cross-reference leaves
#             unpaired, by the layout net's own (label) name. A ring with no contact is on no net.
# One line per group on stdout, and out.tsv (written whole, or not at all). Input that cannot
# be checked (a file missing, a device rings.tsv names that the schematic does not have, a
# malformed line) stops with a message and a non-zero exit.
import os
import sys
import klayout.db as db

ACTIV, GATPOLY, PSD, CONT = (1, 0), (5, 0), (14, 0), (6, 0)
# Bridge gaps narrower than 0.2 um: below the kit's minimum Activ space (0.21 um, Act.b), so it
# never joins two diffusions a DRC-clean layout keeps apart, only closes a cut DRC would flag.
BRIDGE = 0.1
COLUMNS = ["group", "devices", "elements", "ring", "holes", "closed", "encloses",
           "implant", "implant_want", "net", "net_want", "verdict", "why"]


def die(msg):
    sys.exit("guardring.py: " + msg)


def read_rings(path):
    """rings.tsv -> list of dicts; every malformed line stops the check."""
    if not os.path.isfile(path):
        die("rings table '%s' not found" % path)
    groups = []
    for no, line in enumerate(open(path), 1):
        line = line.rstrip("\n")
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if len(f) != 6:
            die("%s line %d: %d columns, want 6 (group devices net implant bands note): '%s'"
                % (path, no, len(f), line))
        name, devs, net, implant, bands, note = [x.strip() for x in f]
        devices = [d.strip() for d in devs.split(",")]
        if not name or not net or "" in devices:
            die("%s line %d: empty group, device or net: '%s'" % (path, no, line))
        if implant not in ("p+", "n+"):
            die("%s line %d: implant '%s', want p+ or n+" % (path, no, implant))
        if not bands.isdigit() or int(bands) < 1:
            die("%s line %d: bands '%s', want a positive integer" % (path, no, bands))
        if len(set(devices)) != len(devices):
            die("%s line %d: a device named twice: '%s'" % (path, no, devs))
        if any(g["group"] == name for g in groups):
            die("%s line %d: group '%s' named twice" % (path, no, name))
        groups.append({"group": name, "devices": devices, "net": net, "implant": implant,
                       "bands": int(bands)})
    if not groups:
        die("%s: no groups" % path)
    return groups


def class_letter(cls):
    """The CDL element letter of a device class (KLayout's CDL reader drops it from the name)."""
    c = cls.lower()
    for key, letter in (("mos", "M"), ("npn", "Q"), ("pnp", "Q"), ("cap", "C"), ("mim", "C"),
                        ("dio", "D"), ("res", "R"), ("rhigh", "R"), ("rppd", "R"), ("rsil", "R")):
        if key in c:
            return letter
    return ""


def schematic_name(dev):
    """A schematic device's name as the schematic writes it (M1, RZ1, Q1)."""
    n = dev.expanded_name()
    if n[:1].isdigit():
        n = class_letter(dev.device_class().name) + n
    return n


def dev_units(dev, ily):
    """Boxes (um) of the device and of each device KLayout combined into it (one per finger)."""
    refs = [(dev.trans, dev.device_abstract)]
    for r in dev.each_combined_abstract():
        refs.append((dev.trans * r.trans, r.device_abstract))
    out = []
    for t, da in refs:
        box = ily.cell(da.cell_index()).dbbox()
        if box.empty():
            continue
        out.append(box.transformed(t))
    return out


def holes_of(poly):
    """The holes of a polygon, each as a filled polygon."""
    return [db.Polygon(list(poly.each_point_hole(h))) for h in range(poly.holes())]


def inside(box, hole):
    if not box.inside(hole.bbox()):
        return False
    return (db.Region(box) - db.Region(hole)).is_empty()


class Rings:
    """The merged tie-diffusion polygons of both implants, with their holes."""

    def __init__(self, diff):
        self.polys = []                    # (implant, polygon, [hole polygons], [hole areas])
        for imp, reg in diff.items():
            for p in reg.each():
                hs = holes_of(p)
                self.polys.append((imp, p, hs, [h.area() for h in hs]))

    def where(self, box):
        """{polygon index: hole index} of every hole that wholly holds box (one per polygon at most)."""
        out = {}
        for i, (imp, p, hs, _) in enumerate(self.polys):
            if not hs or not box.inside(p.bbox()):
                continue
            for k, h in enumerate(hs):
                if inside(box, h):
                    out[i] = k
                    break
        return out

    def best(self, units, implant):
        """The ring holding most of the units: (index, {unit: hole}, count), or None. Of rings
        holding all, the group's implant first, then the innermost (least hole area used)."""
        places = [self.where(u) for u in units]
        cand = []
        for i, (imp, p, hs, areas) in enumerate(self.polys):
            held = {j: pl[i] for j, pl in enumerate(places) if i in pl}
            if held:
                area = sum(areas[k] for k in set(held.values()))
                cand.append((-len(held), imp != implant, area, i, held))
        if not cand:
            return None
        cand.sort(key=lambda c: c[:4])
        n, _, _, i, held = cand[0]
        return i, held, -n


def main(gds, lvsdb, topname, rings_path, out):
    for f, what in ((gds, "layout"), (lvsdb, "LVS database (.lvsdb)")):
        if not os.path.isfile(f):
            die("%s '%s' not found" % (what, f))
    groups = read_rings(rings_path)

    # ---- devices from the LVS cross-reference
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(lvsdb)
    except Exception as e:
        die("cannot read the LVS database '%s': %s" % (lvsdb, e))
    ily = lvs.internal_layout()
    xref = lvs.xref()
    pair = None
    for cp in xref.each_circuit_pair():
        if cp.first() is not None and cp.first().name.lower() == topname.lower():
            pair = cp
    if pair is None or pair.second() is None:
        die("no circuit pair for %s in %s" % (topname, lvsdb))
    schem = {}
    for d in pair.second().each_device():
        if schematic_name(d) in schem:
            die("two schematic devices read as %s in %s" % (schematic_name(d), lvsdb))
        schem[schematic_name(d)] = d
    # A device is placed only by a pair the comparison matched: where LVS does not match, KLayout
    # still pairs devices, by guesses that can swap symmetric ones (the quad's and the followers'
    # composites), so a group device in a mismatched pair is not placed and its group fails.
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    located = {}                              # schematic name -> [unit boxes]
    mispaired = set()
    others = []                               # (owner, box) of every layout device element
    for dp in xref.each_device_pair(pair):
        a, b = dp.first(), dp.second()
        if b is not None and (a is None or dp.status() not in good):
            mispaired.add(schematic_name(b))
        if a is None:
            continue
        ok = b is not None and dp.status() in good
        owner = schematic_name(b) if ok else "layout device %s (unmatched)" % a.expanded_name()
        for u in dev_units(a, ily):
            others.append((owner, u))
            if ok:
                located.setdefault(owner, []).append(u)
    for g in groups:
        unknown = [d for d in g["devices"] if d not in schem]
        if unknown:
            die("group %s: no device %s in the schematic of %s (devices: %s)"
                % (g["group"], ", ".join(unknown), topname, " ".join(sorted(schem))))

    # ---- tie diffusion of the layout, as drawn and with narrow gaps bridged
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        die("cannot read the layout '%s': %s" % (gds, e))
    top = ly.cell(topname)
    if top is None:
        die("no cell %s in %s" % (topname, gds))

    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

    diff = region(ACTIV) - region(GATPOLY)
    psd = region(PSD)
    exact = {"p+": (diff & psd).merged(), "n+": (diff - psd).merged()}
    b = int(round(BRIDGE / ly.dbu))
    bridged = {k: r.sized(b).sized(-b) for k, r in exact.items()}
    rings_e, rings_b = Rings(exact), Rings(bridged)
    dbu = ly.dbu
    to_i = lambda box: box.to_itype(dbu)
    others_i = [(o, to_i(u)) for o, u in others]

    # ---- the contact layer of the LVS database: drawn from Cont, so every shape of it is a GDS
    # Cont (the kit deck leaves out contacts that join nothing, so it may hold fewer)
    cont = region(CONT)
    cont_m = cont.merged()
    scale = db.ICplxTrans(ily.dbu / dbu)
    cont_layer, most = None, 0
    for name in lvs.layer_names():
        r = lvs.layer_by_name(name)
        if r.is_empty():
            continue
        rm = r.dup().transformed(scale).merged()
        if (rm - cont_m).is_empty() and rm.count() > most:
            cont_layer, most = r, rm.count()
    if cont_layer is None or most < 0.5 * cont_m.count():
        die("the LVS database has no layer drawn from the layout's Cont (6/0): cannot probe ring nets")

    def ring_nets(ringreg):
        """Names of the nets the contacts over this diffusion sit on."""
        names = set()
        for c in cont.overlapping(ringreg).each():
            n = lvs.probe_net(cont_layer, c.bbox().center().to_dtype(dbu))
            if n is None:
                names.add("(a contact with no LVS net)")
                continue
            s = xref.other_net_for(n)
            if s is not None:
                names.add(s.name)
            else:
                names.add((n.name or n.expanded_name()) + " (unpaired)")
        return sorted(names)

    fmt_box = lambda bx: "(%.3f,%.3f %.3f,%.3f)" % (bx.left * dbu, bx.bottom * dbu, bx.right * dbu, bx.top * dbu)
    rows = []
    for g in groups:
        why = []
        units = []
        for d in g["devices"]:
            units += [to_i(u) for u in located.get(d, [])]
        for lost, how in (([d for d in g["devices"] if d not in located and d in mispaired],
                           "no matched pair in the LVS cross-reference (LVS paired them by a guess, or not at all)"),
                          ([d for d in g["devices"] if d not in located and d not in mispaired],
                           "no layout device in the LVS cross-reference")):
            if lost:
                why.append("%s: %s, so no place" % (", ".join(lost), how))
        ring, holes, closed, encloses, implant, nets = "-", [], "-", "no", "-", []
        B = rings_b.best(units, g["implant"]) if units else None
        if B is None:
            if units:
                why.append("no closed tie ring holds any of its devices")
        else:
            i, held, n = B
            implant, p, hs, _ = rings_b.polys[i]
            used = sorted(set(held.values()))
            ring, holes = fmt_box(p.bbox()), [fmt_box(hs[k].bbox()) for k in used]
            ok = not why
            if n < len(units):
                ok = False
                out_devs = sorted({d for d in g["devices"] if d in located
                                   for u in located[d] if i not in rings_b.where(to_i(u))})
                why.append("%d of %d device elements outside the ring's holes (%s)"
                           % (len(units) - n, len(units), ", ".join(out_devs)))
            if len(used) != g["bands"]:
                ok = False
                why.append("the group fills %d hole(s) of its ring, rings.tsv says %d band(s)" % (len(used), g["bands"]))
            foreign = sorted({o for o, u in others_i if o not in g["devices"]
                              and rings_b.where(u).get(i) in used})
            if foreign:
                ok = False
                why.append("its hole(s) also hold %s, not of the group" % ", ".join(foreign))
            encloses = "yes" if ok else "no"
            # closed: the diffusion as drawn holds the same elements in as many holes
            E = rings_e.best(units, g["implant"])
            if (E is not None and E[2] == n and len(set(E[1].values())) == len(used)
                    and rings_e.polys[E[0]][1].bbox().inside(p.bbox())):
                closed = "yes"
            else:
                closed = "no"
                why.append("the ring is cut open: it holds the group only with gaps under %.2f um bridged" % (2 * BRIDGE))
            nets = ring_nets(exact[implant] & db.Region(p))
            if implant != g["implant"]:
                why.append("ring implant %s, rings.tsv says %s" % (implant, g["implant"]))
            if nets != [g["net"]]:
                why.append("ring contacts on %s, rings.tsv says %s"
                           % (", ".join(nets) if nets else "no net (no contact)", g["net"]))
        net = ",".join(nets) if nets else "-"
        verdict = "PASS" if (closed == "yes" and encloses == "yes" and implant == g["implant"]
                             and nets == [g["net"]] and not why) else "FAIL"
        rows.append([g["group"], ",".join(g["devices"]), str(len(units)), ring, "+".join(holes) or "-", closed,
                     encloses, implant, g["implant"], net, g["net"], verdict, "; ".join(why) or "-"])
        print("%-8s %2d elements  ring %s hole %s  closed %s  encloses %s  implant %s (%s)  net %s (%s)  %s%s"
              % (g["group"], len(units), ring, "+".join(holes) or "-", closed, encloses, implant, g["implant"],
                 net, g["net"], verdict, "" if verdict == "PASS" else ": " + "; ".join(why)))

    tmp = out + ".part"
    with open(tmp, "w") as fh:
        fh.write("\t".join(COLUMNS) + "\n")
        for r in rows:
            fh.write("\t".join(r) + "\n")
    os.replace(tmp, out)
    print("guardring.py: %d group(s), %d failed; %d tie-ring polygons (%d with holes)"
          % (len(rows), sum(r[11] == "FAIL" for r in rows), len(rings_e.polys),
             sum(1 for q in rings_e.polys if q[2])))


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: guardring.py <layout.gds> <lvs.lvsdb> <topcell> <rings.tsv> <out.tsv>")
    main(*sys.argv[1:])
