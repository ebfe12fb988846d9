# ------------------------------------------------------------------------------
# solve_log.py   Solve log lines of a solved and a failed run
# ------------------------------------------------------------------------------

import os
import re

import harness

arguments = harness.parser("Solve log lines of a solved and a failed run")
arguments.add_argument("--cell", required=True, help="layout source, relative to the root")
arguments.add_argument("--rlimit", required=True, help="budget of the run that must fail")
arguments = arguments.parse_args()
folder = harness.fresh(arguments.scratch)
log = os.path.join(folder, "solves.log")
environment = dict(os.environ, ONSET_SOLVE_LOG=log)
source = os.path.join(arguments.root, arguments.cell)

# ---- One run that solves, one that runs out ----------------------------------

solved = harness.synthesise(arguments, source, folder, environment=environment)
if solved.returncode != 0:
    harness.fail("the run with the cell's own budget failed\n" + harness.show(solved))
failed = harness.synthesise(arguments, source, folder, extra=("--rlimit", arguments.rlimit), environment=environment)
if failed.returncode == 0:
    harness.fail("the run with a budget of %s solved\n%s" % (arguments.rlimit, harness.show(failed)))

# ---- Log lines ---------------------------------------------------------------

try:
    with open(log) as stream:
        lines = stream.read().splitlines()
except OSError as error:
    harness.fail("no solve log: %s" % error.strerror)
if len(lines) != 2:
    harness.fail("the log holds %d lines, not 2: %r" % (len(lines), lines))
if lines[0] != solved.stdout.strip():
    harness.fail("the first line %r is not the report %r" % (lines[0], solved.stdout.strip()))

# A check stops only once z3 looks at its count, so the units of the failed
# run may pass its budget, and the line must show them rather than the budget.
match = re.fullmatch(r"(\w+): failed after rlimit (\d+) of (\d+)", lines[1])
if not match:
    harness.fail("the second line does not parse: %r" % lines[1])
spent, budget = int(match.group(2)), int(match.group(3))
if budget != int(arguments.rlimit):
    harness.fail("the failed line names a budget of %d, not %s" % (budget, arguments.rlimit))
stopped = re.search(r"after (\d+) of (\d+) rlimit", failed.stderr)
if not stopped:
    harness.fail("the error names no count\n" + harness.show(failed))
if spent != int(stopped.group(1)):
    harness.fail("the failed line counts %d units, the error %s" % (spent, stopped.group(1)))
print("solved: %s" % lines[0])
print("failed: %d units spent on a budget of %d" % (spent, budget))
