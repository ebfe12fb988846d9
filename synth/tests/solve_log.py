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
# the runs of this test count in the run's own sum too
inherited = os.environ.get("ONSET_SOLVE_LOG")
if inherited:
    with open(inherited, "a") as stream:
        stream.write("".join(line + "\n" for line in lines))

if len(lines) != 4:
    harness.fail("the log holds %d lines, not 4: %r" % (len(lines), lines))
report = harness.REPORT.fullmatch(solved.stdout.strip())
if not report:
    harness.fail("unparsed report\n" + harness.show(solved))
name = report.group(1)
for number in (0, 2):
    expected = "%s: started, rlimit budget " % name
    if not lines[number].startswith(expected):
        harness.fail("line %d %r does not start with %r" % (number + 1, lines[number], expected))
if lines[1] != solved.stdout.strip():
    harness.fail("the second line %r is not the report %r" % (lines[1], solved.stdout.strip()))
lines = [lines[1], lines[3]]

# A check stops only once z3 looks at its count, so the units of the failed
# run may pass its budget, and the line must show them rather than the budget.
match = re.fullmatch(r"(\w+): failed after rlimit (\d+) of (\d+)", lines[1])
if not match:
    harness.fail("the last line does not parse: %r" % lines[1])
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
