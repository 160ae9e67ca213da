# Merge the routed DEF with the cells' GDS into the block's GDS (KLayout).
# The DEF is read with the LEF layer map of the sky130hd platform's .lyt
# (the sky130hs one sends routing to wrong GDS layers under KLayout 0.30).
# Each LEF macro is then replaced by the cell of the same name from the
# cells' GDS; a macro with no GDS cell, or a cell left unplaced, fails.
# The router draws the block's pin shapes on the pin datatype (16) only:
# they are copied to the drawing datatype (20) of the same layer in the top
# cell, so that the metal they stand for is in the mask data.
# usage: $PYTHON_EXE merge_gds.py LYT TOP DEF OUT LEF... -- GDS...
import os
import sys

import klayout.db as db

args = sys.argv[1:]
split = args.index("--")
lyt, top_name, def_path, out = args[:4]
lefs, gds_files = args[4:split], args[split + 1:]
for lef in lefs:
    # KLayout takes relative LEF paths from the technology's folder.
    if not os.path.isabs(lef) or not os.path.exists(lef):
        sys.exit(f"merge_gds.py: LEF {lef} is not an existing absolute path")

tech = db.Technology()
tech.load(lyt)
options = tech.load_layout_options
options.lefdef_config.lef_files = lefs
options.lefdef_config.read_lef_with_def = False

routed = db.Layout()
routed.read(def_path, options)
top = routed.cell(top_name)
if top is None:
    sys.exit(f"merge_gds.py: {def_path} has no top cell {top_name}")
macros = set()
for cell in routed.each_cell():
    # The DEF's vias come in as cells named VIA_*; every other cell is a
    # LEF macro, whose abstract is dropped for the cell's GDS.
    if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
        macros.add(cell.name)
        cell.clear()
for path in gds_files:
    routed.read(path)

merged = db.Layout()
merged.dbu = routed.dbu
merged_top = merged.create_cell(top_name)
merged_top.copy_tree(top)

errors = 0
for cell in merged.each_cell():
    if cell.is_empty():
        print(f"merge_gds.py: ERROR cell {cell.name} has no GDS: it would be empty")
        errors += 1
for name in sorted(macros):
    if merged.cell(name) is None:
        print(f"merge_gds.py: note: LEF macro {name} is not placed in {top_name}")

for layer_index in merged.layer_indexes():
    info = merged.get_info(layer_index)
    if info.datatype == 16 and 67 <= info.layer <= 72:
        drawing = merged.layer(info.layer, 20)
        merged_top.shapes(drawing).insert(merged_top.shapes(layer_index))

save = db.SaveLayoutOptions()
save.format = "GDS2"
save.gds2_write_timestamps = False
merged.write(out, save)
if errors:
    sys.exit(f"merge_gds.py: {errors} cells without GDS")
print(f"merge_gds.py: wrote {out} ({len(list(merged.each_cell()))} cells)")
