"""The cell boundary of a cell in a GDS, for the comparison check (make
compare-check): the bounding box of its areaid.standardc shapes (layer
81/4), which the kit's hd and hs cells and imsac's cells all draw over the
whole cell.

usage: $PYTHON_EXE flow/compare/boundary.py GDS CELL
prints "boundary CELL WIDTH HEIGHT" in um, or "FAIL ..." and exits 1.
"""
import sys

import klayout.db as db


def main(gds, name):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        print(f"FAIL compare-check boundary {name}: cannot read {gds}: {error}")
        return 1
    if not layout.has_cell(name):
        print(f"FAIL compare-check boundary {name}: {gds} holds no cell {name}")
        return 1
    cell = layout.cell(name)
    layer = layout.find_layer(81, 4)
    box = db.Box() if layer is None else cell.bbox_per_layer(layer)
    if box.empty():
        print(f"FAIL compare-check boundary {name}: no areaid.standardc (81/4) shape in {gds}")
        return 1
    print(f"boundary {name} {box.width() * layout.dbu:.4f} {box.height() * layout.dbu:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: $PYTHON_EXE flow/compare/boundary.py GDS CELL", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
