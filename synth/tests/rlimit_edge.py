# ------------------------------------------------------------------------------
# rlimit_edge.py   The rlimit is one budget for all checks of a cell
# ------------------------------------------------------------------------------
# A first run reports the rlimit U that the cell used. A run with a budget of
# U must give the same report; a run with U - 1 must stop with an error that
# names the cell, because every check is given only what is left.

import os

import harness

arguments = harness.parser("The rlimit is one budget for all checks of a cell")
arguments.add_argument("--cell", required=True, help="layout source, relative to the root")
arguments.add_argument("--expect", required=True, help="text the error of the short budget must contain")
arguments = arguments.parse_args()
scratch = harness.fresh(arguments.scratch)
source = os.path.join(arguments.root, arguments.cell)


def attempt(name, budget=None):
    folder = os.path.join(scratch, name)
    os.makedirs(folder)
    extra = ["--rlimit", str(budget)] if budget else []
    return harness.synthesise(arguments, source, folder, extra=extra)


# ---- Free run ----------------------------------------------------------------

first = attempt("free")
match = harness.REPORT.fullmatch(first.stdout.strip())
if first.returncode != 0 or not match:
    harness.fail("free run\n" + harness.show(first))
cell, sites, checks, used = match.group(1), match.group(2), int(match.group(4)), int(match.group(5))
if checks < 2:
    harness.fail("%s took %d check; the edge needs a width check and a bisection" % (cell, checks))

# ---- Budget of exactly U -----------------------------------------------------

exact = attempt("exact", used)
again = harness.REPORT.fullmatch(exact.stdout.strip())
if exact.returncode != 0 or not again:
    harness.fail("budget %d refused\n%s" % (used, harness.show(exact)))
if (again.group(2), int(again.group(5))) != (sites, used):
    harness.fail("budget %d changed the result\n%s" % (used, harness.show(exact)))

# ---- Budget of U - 1 ---------------------------------------------------------

short = attempt("short", used - 1)
if short.returncode != 1:
    harness.fail("budget %d accepted\n%s" % (used - 1, harness.show(short)))
if not short.stderr.startswith("onset-synth: cell %s: " % cell) or "undecided" not in short.stderr:
    harness.fail("budget %d: error does not name the cell\n%s" % (used - 1, harness.show(short)))
if arguments.expect not in short.stderr:
    harness.fail("budget %d: error lacks %r\n%s" % (used - 1, arguments.expect, harness.show(short)))
print("%s: %d rlimit passes, %d fails: %s" % (cell, used, used - 1, short.stderr.strip()))
