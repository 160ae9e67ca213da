# imsac gate: no cell equal to a kit cell (issue 2, item 8).
#
# Each imsac cell GDS is compared with every cell of the kit GDS files of the
# same size, by an exact XOR (no tolerance) of the drawn diff, poly, li1 and
# met1, flattened, in four orientations. A cell is equal to a kit cell when
# every compared layer's XOR is empty; the gate fails on any equal pair, and
# on any input it cannot read.
#
# Size and alignment. A cell's boundary is the bounding box of its 236/0
# (boundary, which the kit cells carry), else of 235/4 (prBoundary, which
# Magic writes), else of 81/4 (areaid.standardc). Two cells are compared
#   - by boundary: when the boundaries have the same width and height,
#     with the boundaries' lower-left corners put together;
#   - by drawn layers: when the bounding boxes of the union of the compared
#     layers have the same width and height, with those boxes put together.
#     This finds a copy whatever its boundary layer says (some kit cells
#     carry only 81/4, some carry a 236/0 and an 81/4 of different size).
# Each pair is compared as drawn and mirrored inside the aligned box: about
# the x axis (X: y flipped), about the y axis (Y: x flipped), and both (XY).
# Coordinates are put on a 1 nm grid (each file's database unit is scaled
# to it) so that files with different database units compare exactly; the
# kit's 5 nm manufacturing grid loses nothing there.
#
# Environment (set by flow/mk/xor.mk):
#   XOR_CELL_GDS  imsac cell GDS files, space separated; each holds the cell
#                 named as the file (imsac__inv_1.gds holds imsac__inv_1)
#   XOR_KIT_GDS   kit GDS files, space separated
#   XOR_REPORT    the report to write
import os
import sys
import traceback

import klayout.db as db

COMPARED = [("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
BOUNDARY_LAYERS = [(236, 0), (235, 4), (81, 4)]
GRID_UM = 0.001
ORIENTATIONS = ["none", "X", "Y", "XY"]


def um(nm):
    return nm * GRID_UM


def um2(nm2):
    return nm2 * GRID_UM * GRID_UM


class GateError(Exception):
    pass


def read_gds(path, what):
    if not os.path.isfile(path):
        raise GateError(f"{what} GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GateError(f"{what} GDS {path} is unreadable: {error}")
    if layout.cells() == 0:
        raise GateError(f"{what} GDS {path} holds no cell")
    return layout


def to_grid(layout):
    """The transformation from the layout's database unit to the 1 nm grid."""
    scale = layout.dbu / GRID_UM
    if abs(scale - 1) < 1e-9:
        return db.ICplxTrans()
    return db.ICplxTrans(scale)


class Cell:
    """One cell's compared layers and boxes, on the 1 nm grid."""

    def __init__(self, layout, cell):
        self.name = cell.name
        grid = to_grid(layout)
        self.layers = {}
        for name, layer, datatype in COMPARED:
            index = layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(cell.begin_shapes_rec(index)).transformed(grid)
            self.layers[name] = region.merged()
        self.boundary = None
        self.boundary_source = "none"
        for layer, datatype in BOUNDARY_LAYERS:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            box = cell.bbox_per_layer(index)
            if not box.empty():
                self.boundary = box.transformed(grid)
                self.boundary_source = f"{layer}/{datatype}"
                break
        self.drawn = db.Box()
        for region in self.layers.values():
            self.drawn += region.bbox()

    def size(self, box):
        return (box.width(), box.height())


def placements(ours, theirs):
    """Transformations that put a kit cell's box onto ours, in each orientation."""
    width, height = ours.width(), ours.height()
    to_origin = db.Trans(-theirs.left, -theirs.bottom)
    onto_ours = db.Trans(ours.left, ours.bottom)
    mirrors = {
        "none": db.Trans(),
        "X": db.Trans(db.Trans.M0, 0, height),
        "Y": db.Trans(db.Trans.M90, width, 0),
        "XY": db.Trans(db.Trans.R180, width, height),
    }
    return [(name, onto_ours * mirrors[name] * to_origin) for name in ORIENTATIONS]


def compare(ours, kit, ours_box, kit_box, alignment):
    """The orientation of smallest XOR: (area in nm2, placement, per-layer
    areas, equal); an equal orientation ends the search."""
    best = None
    for orientation, trans in placements(ours_box, kit_box):
        area = 0
        equal = True
        layer_areas = []
        for name, _, _ in COMPARED:
            xor = ours.layers[name] ^ kit.layers[name].transformed(trans)
            if not xor.is_empty():
                equal = False
                area += xor.area()
            layer_areas.append(f"{name} {um2(xor.area()):.6f}")
        result = (area, f"{alignment}, orientation {orientation}", ", ".join(layer_areas), equal)
        if equal:
            return result
        if best is None or area < best[0]:
            best = result
    return best


def read_library(path):
    layout = read_gds(path, "kit")
    library = os.path.basename(path)
    return library, [Cell(layout, cell) for cell in layout.each_cell()]


def read_imsac_cell(path):
    layout = read_gds(path, "cell")
    name = os.path.splitext(os.path.basename(path))[0]
    cell = layout.cell(name)
    if cell is None:
        raise GateError(f"cell GDS {path} holds no cell named {name}")
    ours = Cell(layout, cell)
    if ours.boundary is None:
        raise GateError(f"cell {name} has no boundary (236/0, 235/4 or 81/4): its size is undecided")
    if ours.drawn.empty():
        raise GateError(f"cell {name} has nothing on the compared layers")
    return ours


def main():
    report = os.environ.get("XOR_REPORT")
    cell_paths = os.environ.get("XOR_CELL_GDS", "").split()
    kit_paths = os.environ.get("XOR_KIT_GDS", "").split()
    lines = [
        "imsac: no cell equal to a kit cell (KLayout XOR, issue 2 item 8)",
        "Compared layers, flattened: " + ", ".join(f"{n} {l}/{d}" for n, l, d in COMPARED),
        "Equal: every compared layer's XOR empty; no tolerance (exact polygons on a 1 nm grid).",
        "Boundary: bbox of 236/0, else 235/4, else 81/4. Pairs compared by boundary (same",
        "boundary width and height, lower-left corners together) and by drawn layers (same",
        "bbox of the compared layers, boxes together), each as drawn and mirrored X, Y, XY.",
        "",
    ]
    failures = []
    try:
        if not report:
            raise GateError("XOR_REPORT is not set")
        if not cell_paths:
            raise GateError("XOR_CELL_GDS names no cell GDS")
        if not kit_paths:
            raise GateError("XOR_KIT_GDS names no kit GDS")
        libraries = []
        lines.append("Kit libraries read:")
        for path in kit_paths:
            library, cells = read_library(path)
            libraries.append((library, cells))
            sources = {}
            for cell in cells:
                sources[cell.boundary_source] = sources.get(cell.boundary_source, 0) + 1
            counts = ", ".join(f"{source} {count}" for source, count in sorted(sources.items()))
            lines.append(f"  {library}: {len(cells)} cells; boundary from: {counts}")
        lines.append("")
        lines.append("Cells:")
        for path in cell_paths:
            ours = read_imsac_cell(path)
            width, height = ours.size(ours.boundary)
            lines.append(f"  {ours.name}: boundary {ours.boundary_source} "
                         f"{um(width):.3f} x {um(height):.3f} um")
            best = None
            for library, cells in libraries:
                by_boundary = 0
                by_drawn = 0
                for kit in cells:
                    results = []
                    if kit.boundary is not None and kit.size(kit.boundary) == (width, height):
                        by_boundary += 1
                        results.append(compare(ours, kit, ours.boundary, kit.boundary, "by boundary"))
                    if not kit.drawn.empty() and kit.size(kit.drawn) == ours.size(ours.drawn):
                        by_drawn += 1
                        results.append(compare(ours, kit, ours.drawn, kit.drawn, "by drawn layers"))
                    equal = [placement for _, placement, _, same in results if same]
                    if equal:
                        failures.append(f"FAIL xor {ours.name}: equal to kit cell {kit.name} "
                                        f"in {library} ({equal[0]})")
                    for area, placement, layer_areas, _ in results:
                        if best is None or area < best[0]:
                            best = (area, f"{kit.name} in {library}, {placement}; {layer_areas}")
                lines.append(f"    {library}: {by_boundary} kit cells of the same boundary size, "
                             f"{by_drawn} of the same drawn-layer size")
            if best is None:
                lines.append("    smallest XOR area: none (no kit cell of the same size)")
            else:
                lines.append(f"    smallest XOR area: {um2(best[0]):.6f} um2 ({best[1]})")
    except GateError as error:
        failures.append(f"FAIL xor: {error}")
    lines.append("")
    if failures:
        lines.extend(failures)
    else:
        lines.append(f"PASS xor: no imsac cell equal to a kit cell ({len(cell_paths)} cells, "
                     f"{len(kit_paths)} kit libraries)")
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if report:
        os.makedirs(os.path.dirname(report) or ".", exist_ok=True)
        with open(report, "w") as stream:
            stream.write(text)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # a crash is a failed gate, with its verdict line
        traceback.print_exc()
        print(f"FAIL xor: the gate crashed: {error!r}")
        sys.exit(1)
