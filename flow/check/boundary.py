"""A cell's boundary in its GDS: the bounding box of its shapes on one
layer, read with KLayout. The comparison check (make compare-check) reads
areaid.standardc (81/4), which the kit's hd and hs cells and imsac's cells
all draw over the whole cell; the Liberty area check (make lib-area) reads
prBoundary (235/4), the boundary Magic writes and the LEF SIZE agrees with.

usage: $PYTHON_EXE flow/check/boundary.py GATE LAYER/DATATYPE GDS CELL
prints "boundary CELL WIDTH HEIGHT" in um, or "FAIL GATE boundary CELL: ..."
and exits 1.
"""
import sys

import klayout.db as db


def main(gate, layer_name, gds, name):
    def fail(message):
        print(f"FAIL {gate} boundary {name}: {message}")
        return 1

    try:
        layer, datatype = (int(part) for part in layer_name.split("/"))
    except ValueError:
        return fail(f"layer '{layer_name}' is not LAYER/DATATYPE")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        return fail(f"cannot read {gds}: {error}")
    if not layout.has_cell(name):
        return fail(f"{gds} holds no cell {name}")
    index = layout.find_layer(layer, datatype)
    box = db.Box() if index is None else layout.cell(name).bbox_per_layer(index)
    if box.empty():
        return fail(f"no {layer_name} shape in {gds}")
    print(f"boundary {name} {box.width() * layout.dbu:.4f} {box.height() * layout.dbu:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: $PYTHON_EXE flow/check/boundary.py GATE LAYER/DATATYPE GDS CELL", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
