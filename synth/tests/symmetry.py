# ------------------------------------------------------------------------------
# symmetry.py   Same width with and without the symmetry rules
# ------------------------------------------------------------------------------

import os

import harness

arguments = harness.parser("Same width with and without the symmetry rules")
arguments.add_argument("--cell", required=True, help="layout source, relative to the root")
arguments = arguments.parse_args()
scratch = harness.fresh(arguments.scratch)
source = os.path.join(arguments.root, arguments.cell)

# ---- Two solves --------------------------------------------------------------

widths = {}
for run, extra in (("with", ()), ("without", ("--no-symmetry",))):
    folder = os.path.join(scratch, run)
    os.makedirs(folder)
    result = harness.synthesise(arguments, source, folder, extra=extra)
    if result.returncode != 0:
        harness.fail("the run %s the symmetry rules failed\n%s" % (run, harness.show(result)))
    match = harness.REPORT.fullmatch(result.stdout.strip())
    if not match:
        harness.fail("unparsed report of the run %s the rules\n%s" % (run, harness.show(result)))
    widths[run] = int(match.group(2))
    print("%s the symmetry rules: %s" % (run, result.stdout.strip()))

# ---- Comparison --------------------------------------------------------------

if widths["with"] != widths["without"]:
    harness.fail("%d sites with the symmetry rules, %d without" % (widths["with"], widths["without"]))
print("same width, %d sites" % widths["with"])
