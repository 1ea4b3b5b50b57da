# Deliberate test bug (a planted fault, applied by a test to a copy): a metal bridge between the V1 and V2 pins (KLayout Python, run by $PYTHON_EXE).
# Usage: python faults/v1v2_short.py <in.gds> <out.gds>
# The pins are labels on a metal layer's pin/text purpose. The bridge runs on the metal ABOVE the
# pin layer, with one via down onto each pin, so it touches V1 and V2 and nothing else (on the pin
# layer itself a straight bridge would also cross whatever runs between the pins, e.g. the VDD
# trunk on the axis of negres_core, and the fault would no longer be a V1-V2 short only).
import sys
import klayout.db as db

# SG13G2: metal -> (via above, metal above), GDS layer numbers
ABOVE = {8: (19, 10), 10: (29, 30), 30: (49, 50), 50: (66, 67), 67: (125, 126)}

src, dst = sys.argv[1:3]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
where = {}
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for s in top.shapes(li).each(db.Shapes.STexts):
        if s.text_string in ("V1", "V2"):
            where[s.text_string] = (info.layer, s.text.trans.disp)
if set(where) != {"V1", "V2"}:
    sys.exit("v1v2_short: V1 and V2 labels not both found")
(l1, p1), (l2, p2) = where["V1"], where["V2"]
if l1 != l2:
    sys.exit("v1v2_short: V1 and V2 are on different layers (%d, %d)" % (l1, l2))
if l1 not in ABOVE:
    sys.exit("v1v2_short: no metal above layer %d known" % l1)
via_l, up_l = ABOVE[l1]
via, up = ly.layer(via_l, 0), ly.layer(up_l, 0)
um = lambda v: int(round(v / ly.dbu))
cut, half = um(0.095), um(0.15)
for p in (p1, p2):
    top.shapes(via).insert(db.Box(p.x - cut, p.y - cut, p.x + cut, p.y + cut))
box = db.Box(min(p1.x, p2.x) - half, min(p1.y, p2.y) - half, max(p1.x, p2.x) + half, max(p1.y, p2.y) + half)
top.shapes(up).insert(box)
ly.write(dst)
print("bridge on layer %d/0 with vias %d/0 onto the V1 and V2 pins: %s um" % (up_l, via_l, box.to_dtype(ly.dbu)))
