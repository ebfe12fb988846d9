# ------------------------------------------------------------------------------
# cellnets.py   KLayout connectivity of one drawn cell
# ------------------------------------------------------------------------------

import klayout.db as db

import harness

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
LABEL   = (8, 25)
VIA1    = (19, 0)
METAL2  = (10, 0)
NWELL   = (31, 0)


# Source and drain are active less poly, so that a channel never joins the
# diffusions on either side of its gate into one net, and each diffusion
# between two gates is its own shape.
def connectivity(layout, top, poly):
    """The cell's nets from diffusion up to Metal2, with the gates joined
    where poly is true. Returns the extractor, its layers and the
    diffusion layer."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, pair in (("activ", ACTIV), ("poly", GATPOLY), ("cont", CONT), ("metal1", METAL1),
                       ("via1", VIA1), ("metal2", METAL2)):
        layers[name] = extractor.make_polygon_layer(layout.layer(*pair), name)
    layers["labels"] = extractor.make_text_layer(layout.layer(*LABEL), "labels")
    diffusion = layers["activ"] - layers["poly"]
    extractor.register(diffusion, "diffusion")
    conductors = ("poly", "cont", "metal1", "via1", "metal2") if poly else ("cont", "metal1", "via1", "metal2")
    for name in conductors:
        extractor.connect(layers[name])
    extractor.connect(diffusion)
    extractor.connect(diffusion, layers["cont"])
    if poly:
        extractor.connect(layers["poly"], layers["cont"])
    extractor.connect(layers["cont"], layers["metal1"])
    extractor.connect(layers["metal1"], layers["via1"])
    extractor.connect(layers["via1"], layers["metal2"])
    extractor.connect(layers["metal1"], layers["labels"])
    extractor.extract_netlist()
    return extractor, layers, diffusion


# The NWell edge splits the rows: diffusion above it is P+, below it N+.
def row_diffusions(layout, top, name):
    """The source and drain shapes of the net labelled name, by row
    ("nmos", "pmos"), with no poly joined. Returns the extractor, its
    layers, the net and those shapes."""
    extractor, layers, diffusion = connectivity(layout, top, poly=False)
    circuit = extractor.netlist().circuit_by_name(top.name)
    net = circuit.net_by_name(name) if circuit else None
    if net is None:
        harness.fail("%s has no net labelled %s" % (top.name, name))
    well = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    if well.is_empty():
        harness.fail("%s has no NWell" % top.name)
    edge = well.bbox().bottom
    rows = {"nmos": [], "pmos": []}
    for polygon in extractor.shapes_of_net(net, diffusion, True).each():
        rows["pmos" if polygon.bbox().bottom >= edge else "nmos"].append(polygon)
    return extractor, layers, net, rows
