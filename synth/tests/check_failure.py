# ------------------------------------------------------------------------------
# check_failure.py   Refused input must end in a clear error
# ------------------------------------------------------------------------------

import json
import os
import re

import harness

arguments = harness.parser("Refused input must end in a clear error")
arguments.add_argument("--cell", required=True, help="layout source, relative to the root")
arguments.add_argument("--row", help="row template, relative to the root (default tech/row.toml)")
arguments.add_argument("--drop-rule", help="key removed from a copy of the rule file")
arguments.add_argument("--set-rule", help="NAME=UM: the key's value in a copy of the rule file")
arguments.add_argument("--drop-deck-rule", help="rule whose output line is removed from a copy of the deck")
arguments.add_argument("--rlimit", help="solver resource limit")
arguments.add_argument("--max-sites", help="widest cell the solver may try")
arguments.add_argument("--expect", action="append", default=[], help="text the error must contain")
arguments.add_argument("--trace-expect", action="append", default=[],
                       help="start of a line that the trace of the checks (--trace) must hold")
arguments.add_argument("--core-group", action="append", default=[], help="group the unsat core must name")
arguments = arguments.parse_args()
folder = harness.fresh(arguments.scratch)

# ---- Damaged kit files -------------------------------------------------------

rules = arguments.rules
if arguments.drop_rule or arguments.set_rule:
    with open(arguments.rules) as stream:
        document = json.load(stream)
    key = arguments.drop_rule or arguments.set_rule.split("=", 1)[0]
    if key not in document["drc_rules"]:
        harness.fail("kit rule file has no %s to change" % key)
    if arguments.drop_rule:
        del document["drc_rules"][key]
    else:
        document["drc_rules"][key] = float(arguments.set_rule.split("=", 1)[1])
    rules = os.path.join(folder, "rules.json")
    with open(rules, "w") as stream:
        json.dump(document, stream, indent=4)

deck = arguments.deck
if arguments.drop_deck_rule:
    with open(arguments.deck) as stream:
        lines = stream.readlines()
    marker = 'output("%s",' % arguments.drop_deck_rule
    kept = [line for line in lines if marker not in line]
    if len(kept) != len(lines) - 1:
        harness.fail("kit deck has %d output lines of %s, not one"
                     % (len(lines) - len(kept), arguments.drop_deck_rule))
    deck = os.path.join(folder, "maximal.drc")
    with open(deck, "w") as stream:
        stream.writelines(kept)

# ---- Run ---------------------------------------------------------------------

extra = ["--rlimit", arguments.rlimit] if arguments.rlimit else []
extra += ["--max-sites", arguments.max_sites] if arguments.max_sites else []
extra += ["--trace"] if arguments.trace_expect else []
source = os.path.join(arguments.root, arguments.cell)
row = os.path.join(arguments.root, arguments.row) if arguments.row else None
result = harness.synthesise(arguments, source, folder, rules, deck, extra, row=row)
if result.returncode == 0:
    harness.fail("onset-synth accepted the input\n" + harness.show(result))
if result.returncode != 1:
    harness.fail("expected exit 1\n" + harness.show(result))

# ---- Message -----------------------------------------------------------------

lines = result.stderr.strip().splitlines()
message = lines[-1] if lines else ""
trace = lines[:-1]
for text in arguments.trace_expect:
    if not any(line.startswith(text) for line in trace):
        harness.fail("trace lacks the line %r\n%s" % (text, harness.show(result)))
if not message.startswith("onset-synth: "):
    harness.fail("error does not start with 'onset-synth: '\n" + harness.show(result))
for text in arguments.expect:
    if text not in message:
        harness.fail("error does not contain %r\n%s" % (text, harness.show(result)))

if arguments.core_group:
    match = re.search(r"core groups: (.*)$", message, re.MULTILINE)
    if not match:
        harness.fail("error names no core groups\n" + harness.show(result))
    groups = [group.strip() for group in match.group(1).split(",")]
    for group in arguments.core_group:
        if group not in groups:
            harness.fail("core groups %s lack %s" % (groups, group))

print(message)
