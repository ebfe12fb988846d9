# ------------------------------------------------------------------------------
# lef.py   Macro size from a LEF file
# ------------------------------------------------------------------------------

import os
import re


class LefError(Exception):
    pass


def size(path, cell):
    """Width and height (um) of MACRO cell in the LEF at path."""
    if not os.path.exists(path):
        raise LefError("no LEF " + path)
    with open(path) as stream:
        text = stream.read()
    name = re.escape(cell)
    macro = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (name, name), text, re.S | re.M)
    found = macro and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not found:
        raise LefError("%s gives no SIZE for %s" % (path, cell))
    return float(found.group(1)), float(found.group(2))
