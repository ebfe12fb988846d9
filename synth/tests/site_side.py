# ------------------------------------------------------------------------------
# site_side.py   Side of a contact column against its site centre
# ------------------------------------------------------------------------------

import os
import tomllib

import harness

try:
    import klayout.db as db

    import cellnets
except ImportError:
    harness.fail("klayout.db cannot be imported: configure with KLAYOUT_PYTHON set to KLayout's Python")

arguments = harness.parser("Side of a contact column against its site centre")
arguments.add_argument("--cell", help="layout source to synthesise, relative to the root")
arguments.add_argument("--gds", help="a GDS to read instead, relative to the root")
arguments.add_argument("--net", required=True, help="net, by its Metal1 label")
arguments.add_argument("--row", required=True, choices=("n", "p"), help="row of the diffusion contacts")
arguments.add_argument("--side", required=True, choices=("left", "right"), help="side the column must lie on")
arguments = arguments.parse_args()
if bool(arguments.cell) == bool(arguments.gds):
    harness.fail("give one of --cell and --gds")
folder = harness.fresh(arguments.scratch)

# ---- Site centres ------------------------------------------------------------

# The Metal2 tracks of the row template sit at the site centres.
template = os.path.join(arguments.root, "tech", "row.toml")
try:
    with open(template, "rb") as stream:
        tracks = tomllib.load(stream)["metal2"]
    pitch_um = float(tracks["pitch_um"])
    offset_um = float(tracks["offset_um"])
except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
    harness.fail("cannot read the Metal2 pitch and offset of %s: %s" % (template, error))

# ---- Layout ------------------------------------------------------------------

layout, top, report = harness.read_layout(db, arguments, folder)
if report:
    print(report)

pitch = int(round(pitch_um / layout.dbu))
offset = int(round(offset_um / layout.dbu))

# ---- Contact column ----------------------------------------------------------

row = "nmos" if arguments.row == "n" else "pmos"

# Gate contacts keep Cnt.e from every diffusion, so only the source and
# drain contacts of the net overlap its diffusion.
extractor, layers, net, rows = cellnets.row_diffusions(layout, top, arguments.net)
regions = db.Region()
for polygon in rows[row]:
    regions.insert(polygon)
contacts = extractor.shapes_of_net(net, layers["cont"], True).interacting(regions)

# doubled coordinates keep a centre between two grid points an integer
centres = sorted({box.left + box.right for box in (polygon.bbox() for polygon in contacts.each())})
if not centres:
    harness.fail("net %s of %s has no diffusion contact in the %s row" % (arguments.net, top.name, row))
if len(centres) > 1:
    harness.fail("net %s of %s has %d diffusion contact columns in the %s row, at x %s um"
                 % (arguments.net, top.name, len(centres), row,
                    ", ".join("%.4f" % (centre * layout.dbu / 2) for centre in centres)))
centre = centres[0]

# ---- Side --------------------------------------------------------------------

site = 2 * offset + 2 * pitch * ((centre - 2 * offset + pitch) // (2 * pitch))
difference = centre - site
print("%s: %s contacts of the %s row at x %.4f um, site centre %.4f um, offset %+.4f um"
      % (top.name, arguments.net, row, centre * layout.dbu / 2, site * layout.dbu / 2,
         difference * layout.dbu / 2))

if difference == 0:
    harness.fail("%s column lies exactly on the site centre at %.4f um" % (arguments.net, site * layout.dbu / 2))
if abs(difference) == pitch:
    harness.fail("%s column lies midway between two site centres" % arguments.net)
side = "left" if difference < 0 else "right"
if side != arguments.side:
    harness.fail("%s column lies %s of its site centre, not %s" % (arguments.net, side, arguments.side))
