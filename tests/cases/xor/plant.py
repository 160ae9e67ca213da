# Test input maker for the XOR gate (tests/xor.test.tcl): writes a "kit" GDS
# that holds copies of imsac cells under kit-like names, each copy flattened
# and optionally mirrored, shifted, stripped of its boundary or given one
# extra shape. It shares no code with the gate (flow/xor/xor.py).
#
# usage: $PYTHON_EXE plant.py OUT.gds [--base KIT.gds] [--dbu UM] COPY...
#   --base KIT.gds  start from that library (the copies are added to it)
#   --dbu UM        write with this database unit (the geometry is kept)
#   COPY            NAME=SOURCE.gds[,OPTION...], copied in the order given;
#                   SOURCE.gds holds the cell named as the file. OPTIONs:
#     mirror=X|Y|XY  mirror inside the boundary: X flips y, Y flips x, XY both
#     shift=DX:DY    move by DX, DY um
#     add=L/D:NM     add an NM x NM nm square on layer L/D inside the
#                    boundary, where that layer has no shape
#     strip          remove the boundary layers 235/4, 236/0 and 81/4
# Every copy's boundary is written on 236/0 (as the kit cells carry it) in
# place of Magic's 235/4. With no COPY and no --base the file holds no cell.
import argparse
import os

import klayout.db as db


def copy_cell(out, name, source, options):
    layout = db.Layout()
    layout.read(source)
    origin = layout.cell(os.path.splitext(os.path.basename(source))[0])
    cell = out.create_cell(name)
    cell.copy_tree(origin)
    cell.flatten(True)

    boundary_in = out.find_layer(235, 4)
    boundary = out.layer(236, 0)
    if boundary_in is not None:
        cell.move(boundary_in, boundary)
    box = cell.bbox_per_layer(boundary)
    mirrors = {
        "X": db.Trans(db.Trans.M0, 0, box.bottom + box.top),
        "Y": db.Trans(db.Trans.M90, box.left + box.right, 0),
        "XY": db.Trans(db.Trans.R180, box.left + box.right, box.bottom + box.top),
    }
    for option in options:
        key, _, value = option.partition("=")
        if key == "mirror":
            cell.transform(mirrors[value])
        elif key == "shift":
            dx, dy = (float(v) for v in value.split(":"))
            cell.transform(db.DTrans(dx, dy))
        elif key == "add":
            layer_spec, size = value.split(":")
            layer, datatype = (int(v) for v in layer_spec.split("/"))
            add_square(out, cell, out.layer(layer, datatype), float(size) / 1000)
        elif key == "strip":
            for layer, datatype in [(235, 4), (236, 0), (81, 4)]:
                index = out.find_layer(layer, datatype)
                if index is not None:
                    cell.clear(index)
        else:
            raise SystemExit(f"plant.py: unknown option {option}")


def add_square(out, cell, layer, size_um):
    """One square where the layer is empty, on the first free 50 nm step."""
    boundary = cell.dbbox_per_layer(out.layer(236, 0))
    drawn = db.Region(cell.begin_shapes_rec(layer))
    step = 0.05
    y = boundary.bottom + step
    while y + size_um < boundary.top:
        x = boundary.left + step
        while x + size_um < boundary.right:
            square = db.DBox(x, y, x + size_um, y + size_um)
            if (drawn & db.Region(square.to_itype(out.dbu))).is_empty():
                cell.shapes(layer).insert(square)
                return
            x += step
        y += step
    raise SystemExit("plant.py: no free place for the added square")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--base")
    parser.add_argument("--dbu", type=float)
    parser.add_argument("copies", nargs="*")
    args = parser.parse_intermixed_args()
    if args.base and args.dbu:
        raise SystemExit("plant.py: --dbu would rescale the --base library")
    out = db.Layout()
    if args.base:
        out.read(args.base)
    if args.dbu:
        out.dbu = args.dbu
    for spec in args.copies:
        name, _, rest = spec.partition("=")
        source, *options = rest.split(",")
        copy_cell(out, name, source, options)
    out.write(args.out)


if __name__ == "__main__":
    main()
