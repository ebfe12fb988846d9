# ------------------------------------------------------------------------------
# harness.py   Shared steps of the onset-synth tests
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys

# a guard only: the solver's limits are counts, never seconds
TIMEOUT = 600

# the line onset-synth prints for a solved cell
REPORT = re.compile(r"(\w+): (\d+) sites, lower bound (\d+)(?:, started at \d+)?, (\d+) checks, "
                    r"rlimit (\d+) of (\d+)")


def fail(message):
    print("FAIL: " + message, file=sys.stderr)
    sys.exit(1)


def parser(description, required=True):
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--synth", required=required, help="onset-synth binary")
    result.add_argument("--root", required=required, help="project root")
    result.add_argument("--rules", required=required, help="kit rule file (JSON)")
    result.add_argument("--deck", required=required, help="kit maximal DRC deck")
    result.add_argument("--scratch", required=required, help="scratch folder of this test")
    return result


# Stale outputs of an earlier run must never pass for new ones, so the
# scratch folder is emptied first.
def fresh(path):
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)
    return path


def cell_source(root, cell):
    return os.path.join(root, "cells", cell, cell + ".layout.toml")


def run(command, folder, environment=None):
    try:
        return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        fail("no answer within %d s: %s" % (TIMEOUT, " ".join(command)))


def synthesise(arguments, source, folder, rules=None, deck=None, extra=(), environment=None, row=None):
    command = [arguments.synth,
               "--row",   row or os.path.join(arguments.root, "tech", "row.toml"),
               "--cell",  source,
               "--gds",   os.path.join(folder, "out.gds"),
               "--lef",   os.path.join(folder, "out.lef"),
               "--rules", rules or arguments.rules,
               "--deck",  deck or arguments.deck]
    command += list(extra)
    return run(command, folder, environment)


def show(result):
    return "exit %d\n--- stdout\n%s--- stderr\n%s" % (result.returncode, result.stdout, result.stderr)


# The GDS of --cell, synthesised into the folder, or the one --gds names,
# read with KLayout's db module: (layout, top cell, report line or None).
def read_layout(db, arguments, folder, rules=None):
    report = None
    if arguments.cell:
        result = synthesise(arguments, os.path.join(arguments.root, arguments.cell), folder, rules=rules)
        if result.returncode != 0:
            fail("onset-synth refused the cell\n" + show(result))
        report = result.stdout.strip()
        path = os.path.join(folder, "out.gds")
    else:
        path = os.path.join(arguments.root, arguments.gds)
    if not os.path.isfile(path):
        fail("no GDS at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    top = layout.top_cell()
    if top is None:
        fail("%s holds no cell" % path)
    return layout, top, report
