# ------------------------------------------------------------------------------
# rule_gaps.py   Gate and contact spacings along each diffusion
# ------------------------------------------------------------------------------

import json
import os
import sys
from decimal import Decimal, InvalidOperation

import harness

try:
    import klayout.db as db
except ImportError:
    harness.fail("klayout.db cannot be imported: configure with KLAYOUT_PYTHON set to KLayout's Python")

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)

arguments = harness.parser("Gate and contact spacings along each diffusion")
arguments.add_argument("--cell", help="layout source to synthesise, relative to the root")
arguments.add_argument("--gds", help="a GDS to read instead, relative to the root")
arguments.add_argument("--generate", help="case generator to run into the scratch folder first, relative to the root")
arguments.add_argument("--uncontacted", help="space between two gates with no contact between them, in um")
arguments.add_argument("--contact", help="space from a gate to the contact on its right, in um")
arguments.add_argument("--step", help="that space where the diffusion steps between them, in um")
arguments.add_argument("--set-rule", help="NAME=UM: the rule's value in a copy of the rule file")
arguments = arguments.parse_args()

# ---- Options -----------------------------------------------------------------

if bool(arguments.cell) == bool(arguments.gds):
    harness.fail("give one of --cell and --gds")
if arguments.generate and not arguments.gds:
    harness.fail("--generate needs --gds, the case to read from its output")
if arguments.step is not None and arguments.contact is None:
    harness.fail("--step needs --contact")
if arguments.uncontacted is None and arguments.contact is None:
    harness.fail("give --uncontacted, --contact or both")


def micrometres(option, text):
    if text is None:
        return None
    try:
        value = Decimal(text)
    except InvalidOperation:
        harness.fail("--%s takes a length in um, not \"%s\"" % (option, text))
    if not value.is_finite() or value <= 0:
        harness.fail("--%s takes a positive length in um, not \"%s\"" % (option, text))
    return value


expected = {option: micrometres(option, getattr(arguments, option)) for option in ("uncontacted", "contact", "step")}
if expected["step"] is not None and expected["step"] == expected["contact"]:
    harness.fail("--step and --contact are both %s um" % arguments.step)

folder = harness.fresh(arguments.scratch)

# ---- Layout ------------------------------------------------------------------

if arguments.generate:
    result = harness.run([sys.executable, "-B", os.path.join(arguments.root, arguments.generate), folder], folder)
    if result.returncode != 0:
        harness.fail("the case generator failed\n" + harness.show(result))

rules = None
if arguments.set_rule:
    if not arguments.cell or "=" not in arguments.set_rule:
        harness.fail("--set-rule takes NAME=UM and needs --cell")
    name, value = arguments.set_rule.split("=", 1)
    with open(arguments.rules) as stream:
        document = json.load(stream)
    if name not in document["drc_rules"]:
        harness.fail("kit rule file has no %s to set" % name)
    document["drc_rules"][name] = float(micrometres("set-rule", value))
    rules = os.path.join(folder, "rules.json")
    with open(rules, "w") as stream:
        json.dump(document, stream, indent=4)

layout, top, _ = harness.read_layout(db, arguments, folder, rules=rules)

# Lengths are compared in database units, so an option must land on the grid.
unit = Decimal(repr(layout.dbu))
goal = {}
for option, value in expected.items():
    if value is not None:
        if value % unit != 0:
            harness.fail("--%s of %s um is off the %s um database grid" % (option, value, unit))
        goal[option] = int(value / unit)


def um(value):
    return str((Decimal(value) * unit).quantize(Decimal("0.001")))


def shapes(pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


def overlap_y(first, second):
    return first.bottom < second.top and second.bottom < first.top


activ = shapes(ACTIV)
gates = shapes(GATPOLY) & activ
contacts = shapes(CONT).overlapping(activ)

# ---- Spacings ----------------------------------------------------------------

gaps = []
beside = []
for diffusion in activ.each():
    outline = db.Region(diffusion)
    own_gates = [polygon.bbox() for polygon in gates.interacting(outline).each()]
    own_contacts = [polygon.bbox() for polygon in contacts.interacting(outline).each()]
    steps = [edge.x1 for edge in diffusion.each_edge() if edge.x1 == edge.x2]

    # gate to gate
    for left in own_gates:
        right = min((gate for gate in own_gates if gate.left >= left.right and overlap_y(gate, left)),
                    key=lambda gate: gate.left, default=None)
        if right is None:
            continue
        space = db.Box(left.right, max(left.bottom, right.bottom), right.left, min(left.top, right.top))
        if not (db.Region(space) - outline).is_empty():
            continue
        if any(contact.right > space.left and contact.left < space.right for contact in own_contacts):
            continue
        gaps.append((space.width(), space.left, space.bottom))

    # gate to contact
    for contact in own_contacts:
        left = max((gate for gate in own_gates if gate.right <= contact.left and overlap_y(gate, contact)),
                   key=lambda gate: gate.right, default=None)
        if left is None:
            continue
        stepped = any(left.right < x < contact.left for x in steps)
        beside.append((contact.left - left.right, contact.left, contact.bottom, stepped))

# ---- Report ------------------------------------------------------------------


def spread(found):
    values = sorted(set(found))
    if len(values) == 1:
        return "all %s um" % um(values[0])
    return ", ".join("%s um (%d)" % (um(value), found.count(value)) for value in values)


if gaps:
    print("%s: %d uncontacted gap%s, %s" % (top.name, len(gaps), "" if len(gaps) == 1 else "s",
                                            spread([gap[0] for gap in gaps])))
else:
    print("%s: 0 uncontacted gaps" % top.name)
if beside:
    stepped = sum(1 for entry in beside if entry[3])
    print("%s: %d contact%s beside a gate on %s left, %s%s"
          % (top.name, len(beside), "" if len(beside) == 1 else "s", "its" if len(beside) == 1 else "their",
             spread([entry[0] for entry in beside]), ", %d beside a step" % stepped if stepped else ""))
else:
    print("%s: 0 contacts beside a gate on their left" % top.name)

# ---- Checks ------------------------------------------------------------------

if "uncontacted" in goal:
    if not gaps:
        harness.fail("%s has no uncontacted gap between two gates to check" % top.name)
    off = [gap for gap in sorted(gaps, key=lambda gap: (gap[2], gap[1])) if gap[0] != goal["uncontacted"]]
    if off:
        space, x, y = off[0]
        harness.fail("%s: uncontacted gap of %s um at %s, %s um, expected %s um (%d of %d gaps off)"
                     % (top.name, um(space), um(x), um(y), um(goal["uncontacted"]), len(off), len(gaps)))

if "contact" in goal:
    if not beside:
        harness.fail("%s has no diffusion contact beside a gate on its left to check" % top.name)
    off = []
    for space, x, y, stepped in sorted(beside, key=lambda entry: (entry[2], entry[1])):
        if space == goal["contact"]:
            continue
        if space == goal.get("step") and stepped:
            continue
        off.append((space, x, y, stepped))
    if off:
        space, x, y, stepped = off[0]
        if space == goal.get("step"):
            reason = "with no diffusion step between them, expected %s um" % um(goal["contact"])
        elif "step" in goal:
            reason = "expected %s um, or %s um beside a step" % (um(goal["contact"]), um(goal["step"]))
        else:
            reason = "expected %s um" % um(goal["contact"])
        harness.fail("%s: contact at %s, %s um lies %s um from the gate on its left, %s (%d of %d contacts off)"
                     % (top.name, um(x), um(y), um(space), reason, len(off), len(beside)))
