# ------------------------------------------------------------------------------
# solve.py   A layout source must solve within its width
# ------------------------------------------------------------------------------

import os

import harness

arguments = harness.parser("A layout source must solve within its width")
arguments.add_argument("--cell", required=True, help="layout source, relative to the root")
arguments.add_argument("--max-sites", required=True, type=int, help="widest acceptable result")
arguments.add_argument("--lower-bound", type=int, help="lower bound the run must print, from a hand count")
arguments = arguments.parse_args()
folder = harness.fresh(arguments.scratch)

result = harness.synthesise(arguments, os.path.join(arguments.root, arguments.cell), folder)
if result.returncode != 0:
    harness.fail("onset-synth refused the cell\n" + harness.show(result))

# ---- Report line -------------------------------------------------------------

match = harness.REPORT.fullmatch(result.stdout.strip())
if not match:
    harness.fail("unparsed report\n" + harness.show(result))
name = match.group(1)
sites, lower, checks, used, limit = (int(match.group(index)) for index in (2, 3, 4, 5, 6))
if used > limit:
    harness.fail("rlimit use %d over its limit %d" % (used, limit))
if arguments.lower_bound is not None and lower != arguments.lower_bound:
    harness.fail("%s prints a lower bound of %d sites, not %d" % (name, lower, arguments.lower_bound))
if sites < lower:
    harness.fail("%s is %d sites wide, under its own lower bound %d" % (name, sites, lower))
if sites > arguments.max_sites:
    harness.fail("%s is %d sites wide, more than %d" % (name, sites, arguments.max_sites))
print("%s: %d sites (at most %d, lower bound %d), %d checks, rlimit %d of %d"
      % (name, sites, arguments.max_sites, lower, checks, used, limit))
