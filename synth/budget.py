# ------------------------------------------------------------------------------
# budget.py   Sum of the rlimit units of all solves
# ------------------------------------------------------------------------------

import argparse
import re
import sys

# the line onset-synth prints for a solved cell, and the one it logs when the
# solve fails, with the units it spent
SOLVED = re.compile(r"(\w+): (\d+) sites, lower bound (\d+)(?:, started at \d+)?, (\d+) checks, "
                    r"rlimit (\d+) of (\d+)")
FAILED = re.compile(r"(\w+): failed after rlimit (\d+) of (\d+)")
STARTED = re.compile(r"(\w+): started, rlimit budget (\d+)")


def fail(message):
    print("FAIL: " + message, file=sys.stderr)
    sys.exit(1)


def whole_number(text):
    if not text.isdigit():
        raise argparse.ArgumentTypeError("not a whole number: %r" % text)
    return int(text)


# (cell, units, how) for each finished solve of one file, and (cell, budget)
# for each start
def read(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        fail("cannot read %s: %s" % (path, error.strerror))
    if not text.strip():
        fail("%s is empty" % path)

    entries, starts = [], []
    for number, line in enumerate(text.splitlines(), 1):
        solved = SOLVED.fullmatch(line.strip())
        failed = FAILED.fullmatch(line.strip())
        started = STARTED.fullmatch(line.strip())
        if started:
            starts.append((started.group(1), int(started.group(2))))
        elif solved:
            entries.append((solved.group(1), int(solved.group(5)), "used of %s" % solved.group(6)))
        elif failed:
            entries.append((failed.group(1), int(failed.group(2)), "spent of %s by a failed solve" % failed.group(3)))
        else:
            fail("%s line %d does not parse: %r" % (path, number, line))
    return entries, starts


arguments = argparse.ArgumentParser(description="Sum of the rlimit units of all solves")
arguments.add_argument("logs", nargs="+", help="files of onset-synth report lines")
arguments.add_argument("--limit", required=True, type=whole_number, help="most units the sum may reach")
arguments.add_argument("--expect", action="append", default=[], metavar="NAME",
                       help="cell that must have a line (repeatable)")
arguments = arguments.parse_args()

entries, starts = [], []
for path in arguments.logs:
    finished, started = read(path)
    entries += finished
    starts += started

# A run killed before its last line leaves only its start, and counts its
# budget. Which of a cell's starts went unfinished is not known, so the
# largest of its budgets are counted.
for cell in sorted({cell for cell, _ in starts}):
    budgets = sorted((budget for name, budget in starts if name == cell), reverse=True)
    unfinished = len(budgets) - sum(1 for name, _, _ in entries if name == cell)
    for budget in budgets[:max(unfinished, 0)]:
        entries.append((cell, budget, "budget of a run that did not finish"))

# ---- Table -------------------------------------------------------------------

width = max(len(cell) for cell, _, _ in entries + [("total", 0, "")])
for cell, units, how in entries:
    print("%-*s %12d  %s" % (width, cell, units, how))
total = sum(units for _, units, _ in entries)
print("%-*s %12d  of the limit %d, in %d solves" % (width, "total", total, arguments.limit, len(entries)))

# ---- Checks ------------------------------------------------------------------

seen = {cell for cell, _, _ in entries}
missing = [name for name in arguments.expect if name not in seen]
if missing:
    fail("no line for %s" % ", ".join(missing))
if total > arguments.limit:
    fail("%d rlimit units in all, over the limit of %d" % (total, arguments.limit))
