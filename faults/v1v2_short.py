# Planted fault: a metal bridge between the V1 and V2 pins (KLayout Python, run by $PYTHON_EXE).
# Usage: python faults/v1v2_short.py <in.gds> <out.gds>
# The pins are labels on a metal layer's pin/text purpose; the bridge is drawn on that metal's
# drawing purpose from one label to the other, so the two nets merge in extraction.
import sys
import klayout.db as db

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
drawing = ly.layer(l1, 0)
half = int(0.15 / ly.dbu)
box = db.Box(min(p1.x, p2.x) - half, min(p1.y, p2.y) - half, max(p1.x, p2.x) + half, max(p1.y, p2.y) + half)
top.shapes(drawing).insert(box)
ly.write(dst)
print("bridge on layer %d/0: %s um" % (l1, box.to_dtype(ly.dbu)))
