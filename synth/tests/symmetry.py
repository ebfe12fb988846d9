# ------------------------------------------------------------------------------
# symmetry.py   Same width with and without a rule that prunes layouts
# ------------------------------------------------------------------------------

import os

import harness

arguments = harness.parser("Same width with and without a rule that prunes layouts")
arguments.add_argument("--cell", required=True, help="layout source, relative to the root")
arguments.add_argument("--prune", choices=("symmetry", "partitions"), default="symmetry",
                       help="the symmetry rules, or the stage partitions")
arguments = arguments.parse_args()
flag, rules = {"symmetry": ("--no-symmetry", "the symmetry rules"),
               "partitions": ("--no-partitions", "the stage partitions")}[arguments.prune]
scratch = harness.fresh(arguments.scratch)
source = os.path.join(arguments.root, arguments.cell)

# ---- Two solves --------------------------------------------------------------

widths = {}
for run, extra in (("with", ()), ("without", (flag,))):
    folder = os.path.join(scratch, run)
    os.makedirs(folder)
    result = harness.synthesise(arguments, source, folder, extra=extra)
    if result.returncode != 0:
        harness.fail("the run %s %s failed\n%s" % (run, rules, harness.show(result)))
    match = harness.REPORT.fullmatch(result.stdout.strip())
    if not match:
        harness.fail("unparsed report of the run %s %s\n%s" % (run, rules, harness.show(result)))
    widths[run] = int(match.group(2))
    print("%s %s: %s" % (run, rules, result.stdout.strip()))

# ---- Comparison --------------------------------------------------------------

if widths["with"] != widths["without"]:
    harness.fail("%d sites with %s, %d without" % (widths["with"], rules, widths["without"]))
print("same width, %d sites" % widths["with"])
