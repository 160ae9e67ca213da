# imsac gate: every cell keeps the template (make template-check).
#
# Reads each cell's GDS as Magic wrote it and judges, with every number taken
# from tech/template.tcl and the cell's definition (cells::read):
#   boundary  235/4 is exactly 0..sites*site_width by 0..row_height
#   areaid    the template's stdcell_areaid layer is exactly the boundary
#   rails     VGND (y = 0) and VPWR (y = row_height): on met1 and on li1, the
#             band the layer covers across the full width 0..w is centred on
#             the rail's y and rail_met1_width / rail_li1_width wide
#   nwell     exactly -nwell_side_overhang..w+nwell_side_overhang by
#             nwell_bottom..nwell_top
#   nsdm/psdm each implant is exactly its bands over 0..w: logic cells nsdm
#             implant_low..implant_split, psdm implant_split..implant_high;
#             taps (class WELLTAP) the tap_* bands
#   pin P     each input and output: the li1 pin shapes (67/16) under its
#             label (67/5) cover at least one li1 track crossing
#             (li1_x_offset + i*li1_x_pitch, li1_y_offset + j*li1_y_pitch).
#             A crossing on a shape's edge counts as covered: a wire or
#             contact centred there overlaps the pad.
# "Exactly" means the layer covers the rectangles and has nothing outside them.
#
# Environment (set by flow/mk/template.mk):
#   TEMPLATE_GDS  cell GDS files, space separated; imsac__<name>.gds holds
#                 the cell imsac__<name> defined in cells/<name>/cell.tcl
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
BOUNDARY = (235, 4)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI1, LI1_LABEL, LI1_PIN = (67, 20), (67, 5), (67, 16)
MET1 = (68, 20)

TEMPLATE_KEYS = """row_height site_width li1_x_pitch li1_x_offset li1_y_pitch li1_y_offset
    rail_met1_width rail_li1_width nwell_bottom nwell_top nwell_side_overhang
    implant_low implant_split implant_high tap_nsdm_band_top tap_psdm_bottom
    tap_psdm_top tap_nsdm_bottom tap_nsdm_top tap_psdm_band_bottom stdcell_areaid""".split()

# Prints "key value" for each template key, then one line a cell:
# "cell NAME SITES WELLTAP|- LOGIC|-", and "pin NAME PIN" for each input and output.
READER = """
source tech/template.tcl
source flow/cells.tcl
foreach key {%s} { puts "key $key [template::get $key]" }
set logic [cells::logic]
foreach name [cells::names] {
    set cell [cells::read $name]
    set tap [expr {"WELLTAP" in [dict get $cell class] ? "WELLTAP" : "-"}]
    puts "cell $name [dict get $cell sites] $tap [expr {$name in $logic ? "LOGIC" : "-"}]"
    foreach pin [concat [dict get $cell inputs] [dict keys [dict get $cell outputs]]] {
        puts "pin $name $pin"
    }
}
""" % " ".join(TEMPLATE_KEYS)


def read_definitions():
    run = subprocess.run(["tclsh"], input=READER, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit("FAIL template: could not read the template and the cells: " + run.stderr.strip())
    template, cells = {}, {}
    for words in (line.split() for line in run.stdout.splitlines()):
        if words[0] == "key":
            template[words[1]] = words[2]
        elif words[0] == "cell":
            cells[words[1]] = {"sites": int(words[2]), "tap": words[3] == "WELLTAP",
                               "logic": words[4] == "LOGIC", "pins": []}
        else:
            cells[words[1]]["pins"].append(words[2])
    layer, datatype = template.pop("stdcell_areaid").split("/")
    template = {key: float(value) for key, value in template.items()}
    template["stdcell_areaid"] = (int(layer), int(datatype))
    return template, cells


class Judge:
    def __init__(self):
        self.held = 0
        self.missed = 0

    def item(self, cell, item, reason, message):
        if reason:
            self.missed += 1
            print(f"FAIL template {cell} {item}: {reason}")
        else:
            self.held += 1
            print(f"ok template {cell} {item}: {message}")
        sys.stdout.flush()


class CellGeometry:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        return list(db.Texts(self.cell.begin_shapes_rec(index)).each())

    def units(self, value):
        return round(value / self.dbu)

    def box(self, x1, y1, x2, y2):
        return db.Box(*(self.units(v) for v in (x1, y1, x2, y2)))

    def um(self, box):
        return "[%g,%g]x[%g,%g]" % tuple(v * self.dbu for v in (box.left, box.right, box.bottom, box.top))


def exact(geometry, region, boxes):
    """Why region is not exactly the union of boxes, or "" when it is."""
    wanted = db.Region()
    for box in boxes:
        wanted.insert(box)
    wanted.merge()
    missing = wanted - region
    extra = region - wanted
    reasons = []
    if not missing.is_empty():
        reasons.append("does not cover " + geometry.um(missing.bbox()))
    if not extra.is_empty():
        reasons.append("has shapes outside at " + geometry.um(extra.bbox()))
    return "; ".join(reasons)


def rail(geometry, layer, y, width, cell_width, row_height):
    """Why the layer's full-width band at y is not the rail, or ""."""
    region = geometry.region(layer)
    reach = geometry.units(row_height / 2)
    w, y0 = geometry.units(cell_width), geometry.units(y)
    gaps = db.Region(db.Box(0, y0 - reach, w, y0 + reach)) - region
    above = gaps & db.Region(db.Box(0, y0, w, y0 + reach))
    below = gaps & db.Region(db.Box(0, y0 - reach, w, y0))
    top = y0 + reach if above.is_empty() else above.bbox().bottom
    bottom = y0 - reach if below.is_empty() else below.bbox().top
    half = geometry.units(width / 2)
    if (bottom, top) == (y0 - half, y0 + half):
        return ""
    return "covers the full width from y %g to %g, not %g to %g" % (
        bottom * geometry.dbu, top * geometry.dbu, y - width / 2, y + width / 2)


def implant_bands(template, definition):
    """nsdm and psdm bands (y low, y high) of a logic cell or a tap, or None."""
    t = template
    if definition["logic"]:
        return {"nsdm": [(t["implant_low"], t["implant_split"])],
                "psdm": [(t["implant_split"], t["implant_high"])]}
    if definition["tap"]:
        return {"nsdm": [(t["implant_low"], t["tap_nsdm_band_top"]),
                         (t["tap_nsdm_bottom"], t["tap_nsdm_top"])],
                "psdm": [(t["tap_psdm_bottom"], t["tap_psdm_top"]),
                         (t["tap_psdm_band_bottom"], t["implant_high"])]}
    return None


def crossings_covered(geometry, shapes, template):
    """The li1 track crossings (in um) that the pin shapes cover, edges included."""
    pitch_x, pitch_y = geometry.units(template["li1_x_pitch"]), geometry.units(template["li1_y_pitch"])
    offset_x, offset_y = geometry.units(template["li1_x_offset"]), geometry.units(template["li1_y_offset"])
    covered = []
    for polygon in shapes:
        box = polygon.bbox()
        for i in range(-((offset_x - box.left) // pitch_x), (box.right - offset_x) // pitch_x + 1):
            for j in range(-((offset_y - box.bottom) // pitch_y), (box.top - offset_y) // pitch_y + 1):
                point = db.Point(offset_x + i * pitch_x, offset_y + j * pitch_y)
                if polygon.inside(point):
                    covered.append((point.x * geometry.dbu, point.y * geometry.dbu))
    return covered


def judge_cell(judge, path, template, cells):
    file_name = os.path.basename(path)
    named = re.fullmatch(r"imsac__(\w+)\.gds", file_name)
    name = named.group(1) if named else ""
    top = "imsac__" + name
    if name not in cells:
        judge.item(file_name, "definition", f"{path} is not imsac__<cell>.gds of a cell under cells/", "")
        return
    if not os.path.isfile(path):
        judge.item(top, "gds", f"GDS {path} is missing", "")
        return
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        judge.item(top, "gds", f"GDS {path} is unreadable: {error}", "")
        return
    cell = layout.cell(top)
    if cell is None:
        judge.item(top, "gds", f"GDS {path} holds no cell named {top}", "")
        return

    definition = cells[name]
    geometry = CellGeometry(layout, cell)
    t = template
    width, height = definition["sites"] * t["site_width"], t["row_height"]
    frame = geometry.box(0, 0, width, height)
    judge.item(top, "boundary", exact(geometry, geometry.region(BOUNDARY), [frame]),
               "235/4 is " + geometry.um(frame))
    areaid = "%d/%d" % t["stdcell_areaid"]
    judge.item(top, "areaid", exact(geometry, geometry.region(t["stdcell_areaid"]), [frame]),
               f"{areaid} is the boundary")

    for net, y in (("VGND", 0.0), ("VPWR", height)):
        for layer_name, layer, rail_width in (("met1", MET1, t["rail_met1_width"]),
                                              ("li1", LI1, t["rail_li1_width"])):
            judge.item(top, f"rail {net} {layer_name}", rail(geometry, layer, y, rail_width, width, height),
                       "%g wide across the full width, centred on y %g" % (rail_width, y))

    overhang = t["nwell_side_overhang"]
    nwell = geometry.box(-overhang, t["nwell_bottom"], width + overhang, t["nwell_top"])
    judge.item(top, "nwell", exact(geometry, geometry.region(NWELL), [nwell]), "64/20 is " + geometry.um(nwell))

    bands = implant_bands(template, definition)
    for implant, layer in (("nsdm", NSDM), ("psdm", PSDM)):
        if bands is None:
            judge.item(top, implant, "the template has implant bands for logic cells and taps only", "")
            continue
        boxes = [geometry.box(0, low, width, high) for low, high in bands[implant]]
        judge.item(top, implant, exact(geometry, geometry.region(layer), boxes),
                   "%d/%d is %s" % (layer + (" + ".join(geometry.um(b) for b in boxes),)))

    pin_shapes = geometry.region(LI1_PIN)
    labels = geometry.texts(LI1_LABEL)
    for pin in definition["pins"]:
        points = [text.position() for text in labels if text.string == pin]
        shapes = [polygon for polygon in pin_shapes.each() if any(polygon.inside(p) for p in points)]
        if not shapes:
            judge.item(top, f"pin {pin}", "no li1 pin shape (67/16) under a label 67/5 of that name", "")
            continue
        covered = crossings_covered(geometry, shapes, template)
        if covered:
            judge.item(top, f"pin {pin}", "", "covers %d li1 track crossings, first (%g, %g)"
                       % ((len(covered),) + covered[0]))
        else:
            judge.item(top, f"pin {pin}", "its pin shapes %s cover no li1 track crossing"
                       % ", ".join(geometry.um(shape.bbox()) for shape in shapes), "")


def main():
    template, cells = read_definitions()
    judge = Judge()
    for path in os.environ.get("TEMPLATE_GDS", "").split():
        judge_cell(judge, path, template, cells)
    total = judge.held + judge.missed
    if total == 0:
        print("FAIL template: nothing was judged")
        return 1
    if judge.missed:
        print(f"FAIL template: {judge.missed} of {total} missed")
        return 1
    print(f"PASS template: {total} of {total} held")
    return 0


if __name__ == "__main__":
    sys.exit(main())
