# ------------------------------------------------------------------------------
# diffusions.py   Diffusions of one net in each row, from the GDS
# ------------------------------------------------------------------------------


import harness

try:
    import klayout.db as db

    import cellnets
except ImportError:
    harness.fail("klayout.db cannot be imported: configure with KLAYOUT_PYTHON set to KLayout's Python")

arguments = harness.parser("Diffusions of one net in each row, from the GDS")
arguments.add_argument("--cell", help="layout source to synthesise, relative to the root")
arguments.add_argument("--gds", help="a GDS to read instead, relative to the root")
arguments.add_argument("--net", required=True, help="net, by its Metal1 label")
arguments.add_argument("--most", required=True, type=int, help="most diffusions allowed in each row")
arguments = arguments.parse_args()
if bool(arguments.cell) == bool(arguments.gds):
    harness.fail("give one of --cell and --gds")
folder = harness.fresh(arguments.scratch)

# ---- Layout ------------------------------------------------------------------

layout, top, _ = harness.read_layout(db, arguments, folder)

# ---- Connectivity ------------------------------------------------------------

extractor, layers, diffusion = cellnets.connectivity(layout, top, poly=False)

circuit = extractor.netlist().circuit_by_name(top.name)
net = circuit.net_by_name(arguments.net) if circuit else None
if net is None:
    harness.fail("%s has no net labelled %s" % (top.name, arguments.net))

# ---- Count per row -----------------------------------------------------------

# The NWell edge splits the rows: diffusion above it is P+, below it N+.
well = db.Region(top.begin_shapes_rec(layout.layer(*cellnets.NWELL)))
if well.is_empty():
    harness.fail("%s has no NWell" % top.name)
edge = well.bbox().bottom
regions = extractor.shapes_of_net(net, diffusion, True)
count = {"nmos": 0, "pmos": 0}
for polygon in regions.each():
    count["pmos" if polygon.bbox().bottom >= edge else "nmos"] += 1
if count["nmos"] + count["pmos"] == 0:
    harness.fail("net %s of %s touches no diffusion" % (arguments.net, top.name))
for row in ("nmos", "pmos"):
    print("%s: %s lies in %d %s diffusion%s" % (top.name, arguments.net, count[row], row,
                                              "" if count[row] == 1 else "s"))
    if count[row] > arguments.most:
        harness.fail("%s lies in %d %s diffusions, more than %d" % (arguments.net, count[row], row, arguments.most))
