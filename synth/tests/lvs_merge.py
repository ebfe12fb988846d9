# ------------------------------------------------------------------------------
# lvs_merge.py   Folded fingers that LVS merges into the CDL's devices
# ------------------------------------------------------------------------------

import argparse
import collections
import os
import re
import subprocess
import sys


def fail(message):
    print("FAIL: " + message, file=sys.stderr)
    sys.exit(1)


arguments = argparse.ArgumentParser(description="Folded fingers that LVS merges into the CDL's devices")
arguments.add_argument("--root", required=True, help="project root")
arguments.add_argument("--config", required=True, help="signoff configuration, relative to the root")
arguments.add_argument("--cell", required=True, help="cell whose extraction is read")
arguments.add_argument("--device", action="append", default=[], required=True,
                       help="GATE:DRAIN:SOURCE:FINGERS:WIDTH_UM of one CDL device, nets by schematic name")
arguments = arguments.parse_args()

# signoff extract runs the match against the CDL, so a zero exit is the merge
netlist = os.path.join(arguments.root, "build", "extracted", arguments.cell + ".spice")
if os.path.exists(netlist):
    os.remove(netlist)
try:
    result = subprocess.run(["signoff", "extract", arguments.config, arguments.cell], cwd=arguments.root,
                            capture_output=True, text=True, timeout=300)
except subprocess.TimeoutExpired:
    fail("signoff extract gave no answer within 300 s")
if result.returncode != 0 or not os.path.exists(netlist):
    fail("signoff extract did not match %s to its CDL\n%s%s" % (arguments.cell, result.stdout, result.stderr))

# ---- Fingers in the extracted netlist ----------------------------------------

device = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_hv_[np]mos)\s.*\bw=([0-9.]+)u", re.I)
fingers = collections.defaultdict(list)
with open(netlist) as stream:
    for line in stream:
        match = device.match(line)
        if match:
            # SPICE names are not case-sensitive, and Magic writes some in
            # lower case
            drain, gate, source, _, width = (part.lower() for part in match.groups())
            fingers[(gate, frozenset((drain, source)))].append(float(width))
if not fingers:
    fail("no sg13_hv device read from " + netlist)

for entry in arguments.device:
    parts = entry.split(":")
    if len(parts) != 5:
        fail("device %s is not GATE:DRAIN:SOURCE:FINGERS:WIDTH_UM" % entry)
    gate, drain, source, count, width = parts[0], parts[1], parts[2], int(parts[3]), float(parts[4])
    found = fingers.get((gate.lower(), frozenset((drain.lower(), source.lower()))), [])
    if len(found) != count:
        fail("%s between %s and %s has %d fingers in the extraction, not %d" % (gate, drain, source, len(found), count))
    if abs(sum(found) - width) > 0.01 * width:
        fail("%s between %s and %s sums to %.3f um, not %.3f um" % (gate, drain, source, sum(found), width))
    print("%s: %s between %s and %s, %d fingers summing to %.3f um, merged by LVS into one device"
          % (arguments.cell, gate, drain, source, count, sum(found)))
