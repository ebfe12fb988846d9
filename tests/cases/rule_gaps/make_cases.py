# ------------------------------------------------------------------------------
# make_cases.py   Hand-drawn diffusions for the rule_gaps.py test
# ------------------------------------------------------------------------------

import argparse
import os

import klayout.db as db

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)

# ---- Dimensions (nm) ---------------------------------------------------------

LENGTH    = 450
CONTACT   = 160
ENCLOSURE = 70
ENDCAP    = 180
HEIGHT    = 1000
NARROW    = 600
CONTACT_Y = 220


def diffusion(layout, name, gap=250, last=110, step=False):
    """Three gates over one diffusion: a contact on the left, an uncontacted
    gap of gap nm, a contact 110 nm past the second gate and one last nm past
    the third, where the diffusion narrows if step is true."""
    cell = layout.create_cell(name)
    activ = cell.shapes(layout.layer(*ACTIV))
    poly = cell.shapes(layout.layer(*GATPOLY))
    cont = cell.shapes(layout.layer(*CONT))

    # columns from left to right
    first_contact = ENCLOSURE
    first_gate = first_contact + CONTACT + 110
    second_gate = first_gate + LENGTH + gap
    second_contact = second_gate + LENGTH + 110
    third_gate = second_contact + CONTACT + 110
    third_contact = third_gate + LENGTH + last
    end = third_contact + CONTACT + ENCLOSURE

    for x in (first_gate, second_gate, third_gate):
        poly.insert(db.Box(x, -ENDCAP, x + LENGTH, HEIGHT + ENDCAP))
    for x in (first_contact, second_contact, third_contact):
        cont.insert(db.Box(x, CONTACT_Y, x + CONTACT, CONTACT_Y + CONTACT))

    # The step lies halfway between the third gate and its contact, so that
    # its edge is strictly between them on the 5 nm grid.
    if step:
        edge = (third_gate + LENGTH + third_contact) // 2 // 5 * 5
        activ.insert(db.Box(0, 0, edge, HEIGHT))
        activ.insert(db.Box(edge, 0, end, NARROW))
    else:
        activ.insert(db.Box(0, 0, end, HEIGHT))


def lone_gate(layout, name):
    """One gate with a contact 110 nm on either side, so no gap to measure."""
    cell = layout.create_cell(name)
    left = ENCLOSURE
    gate = left + CONTACT + 110
    right = gate + LENGTH + 110
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(gate, -ENDCAP, gate + LENGTH, HEIGHT + ENDCAP))
    for x in (left, right):
        cell.shapes(layout.layer(*CONT)).insert(db.Box(x, CONTACT_Y, x + CONTACT, CONTACT_Y + CONTACT))
    cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, right + CONTACT + ENCLOSURE, HEIGHT))


# ---- Cases -------------------------------------------------------------------

CASES = {
    "exact":        lambda layout, name: diffusion(layout, name),
    "gap_past":     lambda layout, name: diffusion(layout, name, gap=255),
    "contact_past": lambda layout, name: diffusion(layout, name, last=115),
    "step":         lambda layout, name: diffusion(layout, name, last=140, step=True),
    "no_step":      lambda layout, name: diffusion(layout, name, last=140),
    "lone_gate":    lone_gate,
}

arguments = argparse.ArgumentParser(description="Hand-drawn diffusions for the rule_gaps.py test")
arguments.add_argument("folder", help="folder to write the GDS files into")
arguments = arguments.parse_args()
os.makedirs(arguments.folder, exist_ok=True)

for name, draw in CASES.items():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, name)
    layout.write(os.path.join(arguments.folder, name + ".gds"))

# a stream that KLayout cannot read
with open(os.path.join(arguments.folder, "garbled.gds"), "w") as stream:
    stream.write("text in place of a GDS stream\n")
