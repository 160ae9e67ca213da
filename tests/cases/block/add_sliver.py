# Deliberate test input: a copy of the block's merged GDS with one met1
# sliver 0.10 um wide (the rule, met1.1, is 0.14 um) on free ground near
# the die's lower left corner, below the core. Magic's and KLayout's DRC
# gates must each report it.
# usage: $PYTHON_EXE add_sliver.py IN OUT TOP
import sys

import klayout.db as db

source, target, top_name = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
top = layout.cell(top_name)
um = int(round(1 / layout.dbu))
top.shapes(layout.layer(68, 20)).insert(db.Box(1 * um, 1 * um, int(1.1 * um), 2 * um))
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(target, options)
