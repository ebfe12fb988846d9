# ------------------------------------------------------------------------------
# z3_version.py   Pinned libz3 accepted, any other refused
# ------------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess

import harness

arguments = argparse.ArgumentParser(description="Pinned libz3 accepted, any other refused")
arguments.add_argument("--synth", required=True, help="onset-synth binary")
arguments.add_argument("--pinned", required=True, help="libz3 version of the layouts")
arguments.add_argument("--other-wheel", help="z3 folder of a second z3-solver wheel")
arguments = arguments.parse_args()
environment = dict(os.environ)
environment.pop("LD_LIBRARY_PATH", None)

# ---- Pinned libz3 ------------------------------------------------------------

if arguments.other_wheel is None:
    result = harness.run([arguments.synth, "--z3-version"], None, environment)
    if result.returncode != 0 or result.stdout.strip() != "libz3 " + arguments.pinned:
        harness.fail("pinned libz3 not reported\n" + harness.show(result))
    print(result.stdout.strip())
    raise SystemExit(0)

# ---- Second wheel ------------------------------------------------------------

library = os.path.join(arguments.other_wheel, "lib")
if not arguments.other_wheel or not os.path.isdir(library):
    harness.fail("the other z3-solver wheel is missing (Z3_OTHER_WHEEL_DIR = '%s'); "
                 "install z3-solver 4.13.4.0 in build/venv-z3-other and configure with its z3 folder"
                 % arguments.other_wheel)

# LD_LIBRARY_PATH overrides RUNPATH but not the older RPATH, without which
# the second libz3 would never be loaded.
readelf = shutil.which("readelf")
if not readelf:
    harness.fail("readelf not found")
dynamic = subprocess.run([readelf, "-d", arguments.synth], capture_output=True, text=True).stdout
if "(RUNPATH)" not in dynamic:
    harness.fail("onset-synth has no RUNPATH, so LD_LIBRARY_PATH cannot replace its libz3\n" + dynamic)

# ---- Refusal -----------------------------------------------------------------

environment["LD_LIBRARY_PATH"] = library
result = harness.run([arguments.synth, "--z3-version"], None, environment)
expected = "is loaded, but layouts are made with " + arguments.pinned
if result.returncode != 3:
    harness.fail("expected exit 3 with %s\n%s" % (library, harness.show(result)))
if expected not in result.stderr:
    harness.fail("error does not contain %r\n%s" % (expected, harness.show(result)))
print(result.stderr.strip())
