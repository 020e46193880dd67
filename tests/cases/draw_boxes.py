"""Write a GDS of boxes for the layout rule tests: draw_boxes.py CASE.json OUT.gds.

CASE.json is a list of [layer, datatype, left, bottom, right, top] in um.
"""

import json
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for layer, datatype, left, bottom, right, top in json.load(open(sys.argv[1])):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
layout.write(sys.argv[2])
