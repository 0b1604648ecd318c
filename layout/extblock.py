import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18  # Rppd.d, measured from the poly heads as well as the body
GAP = 0.32  # EXTB.b: strips closer than 0.31 share one box

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
margin = round(ENCLOSURE / layout.dbu)
bridge = round(GAP / 2 / layout.dbu)

# Whole strips, bodies and heads together, seen flat from the top cell
body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
strips = (body + poly).merged().interacting(body)

cover = db.Region()
for strip in strips.each():
    cover.insert(strip.bbox().enlarged(margin, margin))
cover = cover.merged().sized(bridge).sized(-bridge)

extblock = top.shapes(layout.layer(*EXTBLOCK))
extblock.clear()
extblock.insert(cover)
layout.write(path)
