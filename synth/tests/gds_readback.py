# ------------------------------------------------------------------------------
# gds_readback.py   KLayout read-back of a cell against its LEF
# ------------------------------------------------------------------------------

import os

import harness

try:
    import klayout.db as db
except ImportError:
    harness.fail("klayout.db cannot be imported: configure with KLAYOUT_PYTHON set to KLayout's Python")

arguments = harness.parser("KLayout read-back of a cell against its LEF")
arguments.add_argument("--cell", required=True, help="cell name under cells/")
arguments.add_argument("--labels", required=True, help="pin labels, comma separated")
arguments.add_argument("--layers", required=True, help="layer/datatype pairs, comma separated")
arguments = arguments.parse_args()
folder = harness.fresh(arguments.scratch)

METAL1    = (8, 0)
LABEL     = (8, 25)
BOUNDARY  = (189, 4)
RAIL_HALF = 240


def nm(text):
    value = float(text) * 1000
    if abs(value - round(value)) > 1e-6:
        harness.fail("LEF value %s is off the 1 nm grid" % text)
    return int(round(value))


# ---- LEF reader --------------------------------------------------------------

def read_lef(path):
    macro = {"name": None, "size": None, "pins": {}, "obstruction": []}
    section = None
    layer = None
    in_port = False
    for line in open(path):
        words = line.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "MACRO":
            macro["name"] = words[1]
        elif keyword == "SIZE":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif keyword == "PIN":
            section = words[1]
            macro["pins"][section] = []
        elif keyword == "OBS":
            section = "OBS"
        elif keyword == "PORT":
            in_port = True
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            if section is None:
                harness.fail("LEF RECT outside a PIN or OBS: " + line.strip())
            if layer != "Metal1":
                harness.fail("LEF %s has a RECT on %s" % (section, layer))
            box = db.Box(*(nm(word) for word in words[1:5]))
            target = macro["obstruction"] if section == "OBS" else macro["pins"][section]
            target.append(box)
        elif keyword == "END":
            if in_port:
                in_port = False
            elif section is not None:
                section = None
            layer = None
    return macro


# ---- Synthesis ---------------------------------------------------------------

source = harness.cell_source(arguments.root, arguments.cell)
result = harness.synthesise(arguments, source, folder)
if result.returncode != 0:
    harness.fail("synthesis failed\n" + harness.show(result))
print(result.stdout.strip())

lef = read_lef(os.path.join(folder, "out.lef"))
layout = db.Layout()
layout.read(os.path.join(folder, "out.gds"))
tops = layout.top_cells()

# ---- Cell and units ----------------------------------------------------------

if len(tops) != 1 or tops[0].name != arguments.cell:
    harness.fail("GDS top cells %s, expected %s" % ([cell.name for cell in tops], arguments.cell))
if lef["name"] != arguments.cell:
    harness.fail("LEF macro %s, expected %s" % (lef["name"], arguments.cell))
if abs(layout.dbu - 0.001) > 1e-12:
    harness.fail("GDS database unit %g um, expected 0.001" % layout.dbu)
top = tops[0]


def shapes(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ---- Layers ------------------------------------------------------------------

present = set()
for index in layout.layer_indexes():
    if not top.shapes(index).is_empty():
        info = layout.get_info(index)
        present.add((info.layer, info.datatype))
expected = set(tuple(int(number) for number in pair.split("/")) for pair in arguments.layers.split(","))
if present != expected:
    harness.fail("layers %s, expected %s (extra %s, missing %s)"
                 % (sorted(present), sorted(expected), sorted(present - expected), sorted(expected - present)))

# ---- Boundary ----------------------------------------------------------------

width, height = lef["size"]
boundary = shapes(*BOUNDARY)
if boundary.count() != 1 or not boundary.is_box() or boundary.bbox() != db.Box(0, 0, width, height):
    harness.fail("prBoundary %s, LEF SIZE %d by %d nm" % (boundary, width, height))

# ---- Metal1 against the LEF --------------------------------------------------

metal = shapes(*METAL1)
abstract = db.Region()
for name, boxes in list(lef["pins"].items()) + [("OBS", lef["obstruction"])]:
    region = db.Region()
    for box in boxes:
        region.insert(box)
    outside = region - metal
    if not outside.is_empty():
        harness.fail("LEF %s reaches off Metal1: %s" % (name, outside))
    abstract += region
uncovered = metal - abstract
if not uncovered.is_empty():
    harness.fail("Metal1 missing from the LEF pins and OBS: %s" % uncovered)

# ---- Pin labels --------------------------------------------------------------

labels = []
index = layout.find_layer(*LABEL)
if index is not None:
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.append((shape.text_string, db.Point(shape.text.x, shape.text.y)))
names = sorted(name for name, _ in labels)
if names != sorted(arguments.labels.split(",")):
    harness.fail("labels %s, expected %s" % (names, sorted(arguments.labels.split(","))))
if sorted(lef["pins"]) != names:
    harness.fail("LEF pins %s, labels %s" % (sorted(lef["pins"]), names))

for name, point in labels:
    for pin, boxes in lef["pins"].items():
        inside = any(box.contains(point) for box in boxes)
        if pin == name and not inside:
            harness.fail("label %s at %s lies off its own pin" % (name, point))
        if pin != name and inside:
            harness.fail("label %s at %s lies on pin %s" % (name, point, pin))

# ---- Ground rail -------------------------------------------------------------

# Metal1 up to the rail's top edge must be the rail box alone, and the strip
# just above it must not be solid, so that its top edge sits at 0.24 um.
rail = db.Box(0, -RAIL_HALF, width, RAIL_HALF)
if rail not in lef["pins"].get("VSS", []):
    harness.fail("LEF VSS has no RECT 0 -0.24 %g 0.24" % (width / 1000))
below = metal & db.Region(db.Box(-width, -height, 2 * width, RAIL_HALF))
if not (below ^ db.Region(rail)).is_empty():
    harness.fail("Metal1 below y = 0.24 um is %s, expected %s" % (below, rail))
above = metal & db.Region(db.Box(0, RAIL_HALF, width, RAIL_HALF + 1))
if above.area() >= width:
    harness.fail("Metal1 runs solid past y = 0.24 um")

print("%s: %d labels, %d LEF rectangles on Metal1, layers %s"
      % (arguments.cell, len(labels), sum(len(boxes) for boxes in lef["pins"].values()) + len(lef["obstruction"]),
         " ".join("%d/%d" % pair for pair in sorted(present))))
