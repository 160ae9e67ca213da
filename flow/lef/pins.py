# Gate lef-pins: the library LEF describes the cells' GDS.
#  - every line of the LEF is one that Magic's LEF writer emits (else: fail);
#  - one MACRO per cell, with the template's SITE and SYMMETRY, the cell's
#    CLASS, SIZE = sites x site_width by row_height, ORIGIN 0 0;
#  - every RECT of a PIN lies on the layout's shape, on that layer, of the
#    net that carries the pin's label (nets traced through taps, contacts and
#    wells by KLayout's LayoutToNetlist on the GDS);
#  - every port of the cell is a PIN, or is shorted in the layout to a port
#    that is one (Magic writes shorted ports as one PIN).
# usage: $PYTHON_EXE pins.py LEF GDS_DIR "FOLDER..."
import os
import re
import subprocess
import sys

import klayout.db as db

GATE = "lef-pins"
held = 0
missed = 0


def hold(item, message):
    global held
    held += 1
    print(f"ok   {GATE} {item}: {message}")


def miss(item, message):
    global missed
    missed += 1
    print(f"FAIL {GATE} {item}: {message}")


def finish():
    if held + missed == 0:
        print(f"FAIL {GATE}: nothing was judged")
        sys.exit(1)
    if missed:
        print(f"FAIL {GATE}: {missed} of {held + missed} missed")
        sys.exit(1)
    print(f"PASS {GATE}: {held} of {held} held")
    sys.exit(0)


# GDS layers (sky130): drawing, and the text layers that carry labels.
# pwell has no drawn layer: a LEF pwell rect must lie on the substrate, the
# cell's area (boundary grown by SUBSTRATE_MARGIN) outside the nwell.
DRAWN = {"nwell": (64, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
         "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
         "boundary": (235, 4)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}
SUBSTRATE_MARGIN_UM = 1.0


def parse_lef(path):
    """Macros as {name: {attrs, pins: {pin: [(layer, (x1,y1,x2,y2))]}}}.
    Raises ValueError on any line Magic's writer would not emit."""
    statement = re.compile(r"^(VERSION \S+|NOWIREEXTENSIONATPIN ON|DIVIDERCHAR \"\S\"|"
                           r"BUSBITCHARS \"\S\S\") ;$")
    macros = {}
    macro = pin = layer = None
    section = None  # None, "macro", "pin", "port", "obs"
    ended = False
    with open(path) as f:
        lines = f.read().split("\n")
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"line {number}: '{raw}'"
        if line == "":
            continue
        if ended:
            raise ValueError(f"text after END LIBRARY at {where}")
        words = line.split()
        if section is None:
            if statement.match(line):
                continue
            if words[0] == "MACRO" and len(words) == 2:
                macro = {"pins": {}, "order": []}
                if words[1] in macros:
                    raise ValueError(f"MACRO {words[1]} twice at {where}")
                macros[words[1]] = macro
                macro["name"] = words[1]
                section = "macro"
                continue
            if line == "END LIBRARY":
                ended = True
                continue
        elif section == "macro":
            if words[-1] == ";" and words[0] in ("CLASS", "FOREIGN", "SYMMETRY", "SITE"):
                macro[words[0]] = " ".join(words[1:-1])
                continue
            if words[0] == "ORIGIN" and len(words) == 4 and words[3] == ";":
                macro["ORIGIN"] = (float(words[1]), float(words[2]))
                continue
            if words[0] == "SIZE" and len(words) == 5 and words[2] == "BY" and words[4] == ";":
                macro["SIZE"] = (float(words[1]), float(words[3]))
                continue
            if words[0] == "PIN" and len(words) == 2:
                pin = words[1]
                if pin in macro["pins"]:
                    raise ValueError(f"PIN {pin} twice at {where}")
                macro["pins"][pin] = []
                macro["order"].append(pin)
                section = "pin"
                continue
            if line == "OBS":
                section = "obs"
                continue
            if line == f"END {macro['name']}":
                section = None
                continue
        elif section == "pin":
            if words[-1] == ";" and len(words) == 3 and words[0] in (
                    "DIRECTION", "USE", "ANTENNAGATEAREA", "ANTENNADIFFAREA"):
                continue
            if line == "PORT":
                section = "port"
                layer = None
                continue
            if line == f"END {pin}":
                section = "macro"
                continue
        elif section in ("port", "obs"):
            if words[0] == "LAYER" and len(words) == 3 and words[2] == ";":
                layer = words[1]
                continue
            if words[0] == "RECT" and len(words) == 6 and words[5] == ";" and layer:
                rect = tuple(float(w) for w in words[1:5])
                if section == "port":
                    macro["pins"][pin].append((layer, rect))
                continue
            if line == "END":
                section = "pin" if section == "port" else "macro"
                continue
        raise ValueError(f"unparsed {where}")
    if not ended:
        raise ValueError("no END LIBRARY line: the LEF is cut short")
    if section is not None:
        raise ValueError(f"LEF ends inside a {section} block")
    return macros


def read_facts(folders):
    out = subprocess.run(["tclsh", os.path.join(os.path.dirname(__file__), "facts.tcl")] + folders,
                         check=True, capture_output=True, text=True).stdout
    template, cells = {}, {}
    for line in out.splitlines():
        fields = line.split("\t")
        if fields[0] == "template":
            template[fields[1]] = fields[2]
        elif fields[0] == "cell":
            cells[fields[1]] = {"sites": int(fields[2]), "class": fields[3],
                                "ports": fields[4].split()}
    return template, cells


class CellNets:
    """Nets of one cell's GDS, traced through wells, taps, licon, li1, mcon, met1."""

    def __init__(self, gds, name):
        self.layout = db.Layout()
        self.layout.read(gds)
        top = self.layout.cell(name)
        if top is None:
            raise ValueError(f"{gds} has no cell {name}")
        self.dbu = self.layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        drawn = {key: l2n.make_layer(self.layout.layer(*ld), key) for key, ld in DRAWN.items()}
        if drawn["boundary"].is_empty():
            raise ValueError(f"{gds}: cell {name} has no boundary ({DRAWN['boundary']})")
        margin = int(round(SUBSTRATE_MARGIN_UM / self.dbu))
        substrate = drawn["boundary"].sized(margin) - drawn["nwell"]
        ntap = drawn["tap"] & drawn["nsdm"] & drawn["nwell"]
        ptap = (drawn["tap"] & drawn["psdm"]) - drawn["nwell"]
        l2n.register(substrate, "pwell")
        l2n.register(ntap, "ntap")
        l2n.register(ptap, "ptap")
        self.conductors = {"li1": drawn["li1"], "met1": drawn["met1"], "nwell": drawn["nwell"],
                           "pwell": substrate}
        for a, b in (("nwell", ntap), ("pwell", ptap)):
            l2n.connect(self.conductors[a], b)
        for a, b in ((ntap, drawn["licon"]), (ptap, drawn["licon"]), (drawn["licon"], drawn["li1"]),
                     (drawn["li1"], drawn["mcon"]), (drawn["mcon"], drawn["met1"])):
            l2n.connect(a, b)
        for region in list(self.conductors.values()) + [ntap, ptap, drawn["licon"], drawn["mcon"]]:
            l2n.connect(region)
        l2n.extract_netlist()
        self.l2n = l2n
        # Label text -> the nets its labels sit on.
        self.labels = {}
        for layer, ld in LABELS.items():
            shapes = db.RecursiveShapeIterator(self.layout, top, self.layout.layer(*ld))
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    net = l2n.probe_net(self.conductors[layer], db.Point(text.x, text.y))
                    if net is not None:
                        self.labels.setdefault(text.string, []).append(net)
                shapes.next()

    def region_of(self, label, layer):
        region = db.Region()
        for net in self.labels.get(label, []):
            region += self.l2n.shapes_of_net(net, self.conductors[layer], True)
        return region

    def same_net(self, a, b):
        nets_a = {n.cluster_id for n in self.labels.get(a, [])}
        return any(n.cluster_id in nets_a for n in self.labels.get(b, []))


def check_macro(macro, cell, template, nets):
    name = macro["name"]
    width = cell["sites"] * float(template["site_width"])
    height = float(template["row_height"])
    expected = {"CLASS": cell["class"], "SITE": template["site_name"],
                "SYMMETRY": template["cell_symmetry"], "FOREIGN": name}
    for key, value in expected.items():
        if macro.get(key) != value:
            miss(name, f"{key} is '{macro.get(key)}', not '{value}'")
        else:
            hold(name, f"{key} {value}")
    if macro.get("ORIGIN") != (0.0, 0.0):
        miss(name, f"ORIGIN is {macro.get('ORIGIN')}, not 0 0")
    size = macro.get("SIZE")
    if size is None or abs(size[0] - width) > 1e-6 or abs(size[1] - height) > 1e-6:
        miss(name, f"SIZE is {size}, not {width:.3f} BY {height:.3f}")
    else:
        hold(name, f"SIZE {width:.3f} BY {height:.3f}")

    for pin in macro["order"]:
        item = f"{name}/{pin}"
        if pin not in cell["ports"]:
            miss(item, "PIN is not a port of the cell")
            continue
        if pin not in nets.labels:
            miss(item, "the layout has no label of this name on li1, met1, nwell or pwell")
            continue
        if not macro["pins"][pin]:
            miss(item, "PIN has no RECT")
            continue
        for layer, rect in macro["pins"][pin]:
            where = f"RECT {' '.join(f'{v:.3f}' for v in rect)} on {layer}"
            if layer not in nets.conductors:
                miss(item, f"{where}: layer not checked by this gate")
                continue
            box = db.Region(db.Box(*(int(round(v / nets.dbu)) for v in rect)))
            outside = box - nets.region_of(pin, layer)
            if outside.is_empty():
                hold(item, f"{where} lies on the layout's {layer} of net {pin}")
            else:
                area = outside.area() * nets.dbu * nets.dbu
                miss(item, f"{where} lies off the layout's {layer} shape of net {pin}"
                           f" ({area:.4f} um2 outside)")
    for port in cell["ports"]:
        if port in macro["pins"]:
            continue
        shorted = [p for p in macro["pins"] if nets.same_net(port, p)]
        if shorted:
            hold(f"{name}/{port}", f"no PIN of its own: shorted in the layout to PIN {shorted[0]}")
        else:
            miss(f"{name}/{port}", "port has no PIN and is not shorted to one in the layout")


def main():
    lef_path, gds_dir, folders = sys.argv[1], sys.argv[2], sys.argv[3].split()
    if not os.path.exists(lef_path):
        miss(lef_path, "LEF missing")
        finish()
    try:
        macros = parse_lef(lef_path)
    except ValueError as error:
        miss(lef_path, str(error))
        finish()
    template, cells = read_facts(folders)
    for name, cell in cells.items():
        if name not in macros:
            miss(name, "no MACRO in the LEF")
            continue
        gds = os.path.join(gds_dir, f"{name}.gds")
        try:
            nets = CellNets(gds, name)
        except (ValueError, RuntimeError) as error:
            miss(name, f"cannot read the layout: {error}")
            continue
        check_macro(macros[name], cell, template, nets)
    for name in macros:
        if name not in cells:
            miss(name, "MACRO is not a cell of the library")
    finish()


main()
