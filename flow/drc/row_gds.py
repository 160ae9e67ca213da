# Write a row (or rows) of library cells as one GDS, the way the block's
# merge (flow/block/merge_gds.py) writes a placed block: each cell read from
# its own GDS and instantiated in the top cell, no shape added there. Magic
# writing a hierarchy adds shapes of its own between the cells (NPC bridged
# across an abutment), which a placed block never holds.
#
# usage: $PYTHON_EXE row_gds.py TOP PLACEMENT OUT SITE_WIDTH ROW_HEIGHT GDS...
# PLACEMENT: one cell a line, "CELL ORIENTATION X [Y]": X in sites and Y in
# rows (0 when left out) give the lower-left corner of the placed cell's
# boundary (235/4), ORIENTATION as in LEF/DEF (N, S, FN, FS); '#' starts a
# comment. A line that does not read, a cell no GDS holds or without a
# boundary, and two cells that overlap are refused.
import sys

import klayout.db as db

BOUNDARY = (235, 4)
# DEF orientations as KLayout transformations (before moving into place).
ORIENTATIONS = {"N": db.Trans.R0, "S": db.Trans.R180, "FN": db.Trans.M90, "FS": db.Trans.M0}


def refuse(message):
    sys.exit(f"row_gds.py: {message}")


top_name, placement_path, out = sys.argv[1:4]
site_width, row_height = float(sys.argv[4]), float(sys.argv[5])
gds_files = sys.argv[6:]
if not gds_files:
    refuse("no cell GDS given")

layout = db.Layout()
for path in gds_files:
    try:
        layout.read(path)
    except RuntimeError as error:
        refuse(f"cannot read {path}: {error}")
if layout.cell(top_name) is not None:
    refuse(f"the cells' GDS already hold a cell {top_name}")
boundary_layer = layout.find_layer(*BOUNDARY)

placements = []
with open(placement_path) as placement:
    for number, line in enumerate(placement, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) not in (3, 4) or words[1] not in ORIENTATIONS:
            refuse(f"{placement_path}:{number}: not 'CELL N|S|FN|FS X [Y]': {line.strip()}")
        try:
            x, y = int(words[2]), int(words[3]) if len(words) == 4 else 0
        except ValueError:
            refuse(f"{placement_path}:{number}: X and Y are whole sites and rows: {line.strip()}")
        placements.append((number, words[0], words[1], x, y))
if not placements:
    refuse(f"{placement_path} places no cell")

top = layout.create_cell(top_name)
placed = db.Region()
for number, name, orientation, x, y in placements:
    cell = layout.cell(name)
    if cell is None or cell.cell_index() == top.cell_index():
        refuse(f"{placement_path}:{number}: no GDS given holds the cell {name}")
    frame = db.Region(cell.begin_shapes_rec(boundary_layer)) if boundary_layer is not None else db.Region()
    if frame.is_empty():
        refuse(f"{placement_path}:{number}: {name} has no boundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    turn = db.Trans(ORIENTATIONS[orientation], 0, 0)
    turned = frame.bbox().transformed(turn)
    corner = db.Point(round(x * site_width / layout.dbu), round(y * row_height / layout.dbu))
    place = db.Trans(corner - turned.p1) * turn
    here = db.Region(frame.bbox().transformed(place))
    if not (placed & here).is_empty():
        refuse(f"{placement_path}:{number}: {name} at {x} {y} overlaps a cell placed before it")
    placed += here
    top.insert(db.CellInstArray(cell.cell_index(), place))

# Only the top cell and what it holds are written.
save = db.SaveLayoutOptions()
save.format = "GDS2"
save.gds2_write_timestamps = False
save.select_cell(top.cell_index())
layout.write(out, save)

# Read back: the row cell holds the placements and not one shape.
written = db.Layout()
written.read(out)
row = written.cell(top_name)
shapes = sum(row.shapes(index).size() for index in written.layer_indexes()) if row else 0
if row is None or row.child_instances() != len(placements) or shapes != 0:
    refuse(f"{out} read back: {top_name} holds {row.child_instances() if row else 0} cells and {shapes} shapes,"
           f" not {len(placements)} cells and none")
print(f"row_gds.py: wrote {out} ({len(placements)} cells placed in {top_name}, no shape of its own)")
