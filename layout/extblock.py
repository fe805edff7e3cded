# Magic writes rppd without EXTBlock (111/0): add it over each resistor, body and heads, 0.18 um round.
import sys
import klayout.db as db

gds = sys.argv[1]
ly = db.Layout()
ly.read(gds)
top = ly.top_cell()
poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0)))
polyres = db.Region(top.begin_shapes_rec(ly.layer(128, 0)))
ext = (poly.interacting(polyres) + polyres).merged().sized(int(round(0.18 / ly.dbu)))
top.shapes(ly.layer(111, 0)).insert(ext.merged())
ly.write(gds)
