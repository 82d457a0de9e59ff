"""Adds the layers that Magic leaves out of rppd and rhigh: EXTBlock, and nSD on rhigh."""
import sys

import klayout.db as db

POLY, POLYRES, NSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly, polyres = layout.layer(*POLY), layout.layer(*POLYRES)
nsd, extblock = layout.layer(*NSD), layout.layer(*EXTBLOCK)

# Magic draws the body on PolyRes alone. The marks cover it and the poly, heads and contacts too, grown by 0.18 um as the kit's PCells do.
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    if not cell.name.startswith(("rppd_", "rhigh_")):
        continue
    resistive = db.Region(cell.shapes(polyres))
    body = db.Region(cell.shapes(poly)).interacting(resistive) + resistive
    # The gaps between the segments of a folded resistor are closed, which EXTB.b asks for.
    close = int(round(0.16 / layout.dbu))
    mark = body.merged().sized(grow).sized(close).sized(-close)
    cell.shapes(extblock).insert(mark)
    if cell.name.startswith("rhigh_"):
        cell.shapes(nsd).insert(mark)

layout.write(path)
