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

# ---- Count per row -----------------------------------------------------------

_, _, _, rows = cellnets.row_diffusions(layout, top, arguments.net)
count = {row: len(shapes) for row, shapes in rows.items()}
if count["nmos"] + count["pmos"] == 0:
    harness.fail("net %s of %s touches no diffusion" % (arguments.net, top.name))
for row in ("nmos", "pmos"):
    print("%s: %s lies in %d %s diffusion%s" % (top.name, arguments.net, count[row], row,
                                              "" if count[row] == 1 else "s"))
    if count[row] > arguments.most:
        harness.fail("%s lies in %d %s diffusions, more than %d" % (arguments.net, count[row], row, arguments.most))
