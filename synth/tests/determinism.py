# ------------------------------------------------------------------------------
# determinism.py   Two runs of one cell give identical views
# ------------------------------------------------------------------------------

import os

import harness

arguments = harness.parser("Two runs of one cell give identical views")
arguments.add_argument("--cell", help="cell name under cells/")
arguments.add_argument("--source", help="layout source, relative to the root")
arguments = arguments.parse_args()
if bool(arguments.cell) == bool(arguments.source):
    harness.fail("give one of --cell and --source")
scratch = harness.fresh(arguments.scratch)
source = (harness.cell_source(arguments.root, arguments.cell) if arguments.cell
          else os.path.join(arguments.root, arguments.source))

# ---- Two runs ----------------------------------------------------------------

folders = []
for run in ("first", "second"):
    folder = os.path.join(scratch, run)
    os.makedirs(folder)
    result = harness.synthesise(arguments, source, folder)
    if result.returncode != 0:
        harness.fail("%s run failed\n%s" % (run, harness.show(result)))
    print(result.stdout.strip())
    folders.append(folder)

# ---- Byte comparison ---------------------------------------------------------

for view in ("out.gds", "out.lef"):
    first, second = (open(os.path.join(folder, view), "rb").read() for folder in folders)
    if not first:
        harness.fail("%s is empty" % view)
    if first != second:
        offset = next((index for index, (a, b) in enumerate(zip(first, second)) if a != b),
                      min(len(first), len(second)))
        harness.fail("%s differs between runs from byte %d (%d and %d bytes)"
                     % (view, offset, len(first), len(second)))
    print("%s: %d bytes, identical" % (view, len(first)))
