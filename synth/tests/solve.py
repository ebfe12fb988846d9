# ------------------------------------------------------------------------------
# solve.py   A layout source must solve within its width
# ------------------------------------------------------------------------------

import os

import harness

parser = harness.parser("A layout source must solve within its width", required=False)
parser.add_argument("--cell", help="layout source, relative to the root")
parser.add_argument("--report", help="report line saved by the build, read instead of a run")
parser.add_argument("--max-sites", required=True, type=int, help="widest acceptable result")
parser.add_argument("--max-rlimit", type=int, help="most rlimit units the solve may use")
parser.add_argument("--lower-bound", type=int, help="lower bound the run must print, from a hand count")
parser.add_argument("--least", action="store_true",
                    help="the search must start at the lower bound, so that every narrower width is proven unsat")
arguments = parser.parse_args()

# ---- Report line -------------------------------------------------------------

if arguments.report is None:
    absent = [name for name in ("synth", "root", "rules", "deck", "scratch", "cell")
              if getattr(arguments, name) is None]
    if absent:
        parser.error("the following arguments are required: " + ", ".join("--" + name for name in absent))
    folder = harness.fresh(arguments.scratch)
    result = harness.synthesise(arguments, os.path.join(arguments.root, arguments.cell), folder)
    if result.returncode != 0:
        harness.fail("onset-synth refused the cell\n" + harness.show(result))
    text, shown = result.stdout, harness.show(result)
else:
    try:
        with open(arguments.report) as stream:
            text = stream.read()
    except OSError as error:
        harness.fail("cannot read report %s: %s" % (arguments.report, error.strerror))
    shown = "--- %s\n%s" % (arguments.report, text)

match = harness.REPORT.fullmatch(text.strip())
if not match:
    harness.fail("unparsed report\n" + shown)
name = match.group(1)
sites, lower, checks, used, limit = (int(match.group(index)) for index in (2, 3, 4, 5, 6))

# ---- Goals -------------------------------------------------------------------

if used > limit:
    harness.fail("rlimit use %d over its limit %d" % (used, limit))
if arguments.lower_bound is not None and lower != arguments.lower_bound:
    harness.fail("%s prints a lower bound of %d sites, not %d" % (name, lower, arguments.lower_bound))
if sites < lower:
    harness.fail("%s is %d sites wide, under its own lower bound %d" % (name, sites, lower))
if sites > arguments.max_sites:
    harness.fail("%s is %d sites wide, more than %d" % (name, sites, arguments.max_sites))
if arguments.least and match.group(0).find(", started at ") >= 0:
    harness.fail("%s started above its lower bound of %d sites, so its width is not proven least" % (name, lower))
if arguments.max_rlimit is not None and used > arguments.max_rlimit:
    harness.fail("%s used %d rlimit units, more than %d" % (name, used, arguments.max_rlimit))
print("%s: %d sites (at most %d, lower bound %d), %d checks, rlimit %d of %d%s%s"
      % (name, sites, arguments.max_sites, lower, checks, used, limit,
         "" if arguments.max_rlimit is None else " (at most %d)" % arguments.max_rlimit,
         ", proven least: %d to %d sites unsat" % (lower, sites - 1) if arguments.least and sites > lower else ""))
