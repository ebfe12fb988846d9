# ------------------------------------------------------------------------------
# context.py   Area and delay of ONSET cells beside the kit's
# ------------------------------------------------------------------------------

import argparse
import bisect
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))

import lef  # noqa: E402
import liberty  # noqa: E402


class ContextError(Exception):
    pass


KIT_REF = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
PAIRS = [("hvth22_x1", "sg13g2_nand2_1"), ("hvthxor_x1", "sg13g2_a22oi_1")]
FO4_PAIR = ("hvinv_x1", "sg13g2_inv_1")


# ---- Tables ------------------------------------------------------------------

def bracket(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise ContextError("%s %g lies outside the table's %g to %g" % (name, value, index[0], index[-1]))
    upper = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
    lower = upper - 1
    share = (value - index[lower]) / (index[upper] - index[lower]) if index[upper] > index[lower] else 0.0
    return lower, upper, share


def interpolate(table, library, slew, load):
    """Bilinear value of a Liberty table at input slew and load."""
    rows = liberty.values(table)
    slews = liberty.index_of(table, library, "index_1")
    loads = liberty.index_of(table, library, "index_2")
    row_0, row_1, row_share = bracket(slews, slew, "slew")
    column_0, column_1, column_share = bracket(loads, load, "load")
    low = rows[row_0][column_0] + (rows[row_0][column_1] - rows[row_0][column_0]) * column_share
    high = rows[row_1][column_0] + (rows[row_1][column_1] - rows[row_1][column_0]) * column_share
    return low + (high - low) * row_share


def cell_of(library, name):
    for cell in liberty.children(library, "cell"):
        if cell["name"] == name:
            return cell
    raise ContextError("the Liberty has no cell " + name)


def timings(cell):
    found = []
    for pin in liberty.children(cell, "pin"):
        for timing in liberty.children(pin, "timing"):
            found.append((timing["attributes"]["related_pin"], pin["name"], timing))
    if not found:
        raise ContextError("%s has no timing arc" % cell["name"])
    return found


def table_of(timing, name, cell):
    tables = liberty.children(timing, name)
    if len(tables) != 1:
        raise ContextError("%s has %d %s tables in one arc" % (cell["name"], len(tables), name))
    return tables[0]


def slowest(library, name, slew, load):
    """Largest rise and fall delay over a cell's arcs, with the arc."""
    cell = cell_of(library, name)
    result = {}
    for edge in ("rise", "fall"):
        best = None
        for related, output, timing in timings(cell):
            delay = interpolate(table_of(timing, "cell_" + edge, cell), library, slew, load)
            if best is None or delay > best[0]:
                best = (delay, "%s to %s" % (related, output))
        result[edge] = best
    return result


def fo4(library, name, iterations=50):
    """Delay of an inverter driving four copies of itself, with each input
    edge as slow as the output edge it drives. Returns the rise and fall
    delays, their mean, the two input slews and the load."""
    cell = cell_of(library, name)
    inputs = [pin for pin in liberty.children(cell, "pin") if pin["attributes"].get("direction") == "input"]
    if len(inputs) != 1:
        raise ContextError("%s is not an inverter" % name)
    load = 4 * float(inputs[0]["attributes"]["capacitance"])
    (_, _, timing), = timings(cell)
    slews = liberty.index_of(table_of(timing, "cell_rise", cell), library, "index_1")
    rise_in = fall_in = slews[0]
    for _ in range(iterations):
        # a rising output follows a falling input, whose slew is the fall of
        # the stage before
        rise_out = interpolate(table_of(timing, "rise_transition", cell), library, fall_in, load)
        fall_out = interpolate(table_of(timing, "fall_transition", cell), library, rise_in, load)
        if abs(rise_out - rise_in) < 1e-6 * rise_in and abs(fall_out - fall_in) < 1e-6 * fall_in:
            break
        rise_in, fall_in = rise_out, fall_out
    else:
        raise ContextError("the FO4 slews of %s did not settle in %d steps" % (name, iterations))
    rise = interpolate(table_of(timing, "cell_rise", cell), library, fall_in, load)
    fall = interpolate(table_of(timing, "cell_fall", cell), library, rise_in, load)
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2, "rise_in": rise_in, "fall_in": fall_in,
            "load": load}


# ---- Report ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Area and delay of ONSET cells beside the kit's")
    parser.add_argument("--lib", default="lib/onset_typ_3p30V_25C.lib")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--kit-lib", default=None, help="default: the kit's typ_1p20V_25C Liberty")
    parser.add_argument("--kit-lef", default=None)
    parser.add_argument("--slew", type=float, default=0.1, help="ns, by each library's own thresholds")
    parser.add_argument("--load", type=float, default=0.005, help="pF")
    arguments = parser.parse_args(argv)
    try:
        root = os.environ.get("PDK_ROOT")
        if not root and not (arguments.kit_lib and arguments.kit_lef):
            raise ContextError("PDK_ROOT is not set")
        kit_lib = arguments.kit_lib or os.path.join(root, KIT_REF, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
        kit_lef = arguments.kit_lef or os.path.join(root, KIT_REF, "lef", "sg13g2_stdcell.lef")
        onset, kit = liberty.read(arguments.lib), liberty.read(kit_lib)
        print("context: slowest delay at %g ns input slew and %g fF load, each library at its typical corner"
              % (arguments.slew, arguments.load * 1000))
        for ours, theirs in PAIRS:
            for name, library, lef_path in ((ours, onset, os.path.join(arguments.lef, ours + ".lef")),
                                            (theirs, kit, kit_lef)):
                delays = slowest(library, name, arguments.slew, arguments.load)
                width, height = lef.size(lef_path, name)
                print("%s.area_um2 = %.2f" % (name, width * height))
                for edge in ("rise", "fall"):
                    print("%s.%s_ps = %.1f  (%s)" % (name, edge, delays[edge][0] * 1000, delays[edge][1]))
        for name, library in ((FO4_PAIR[0], onset), (FO4_PAIR[1], kit)):
            found = fo4(library, name)
            print("%s.fo4_ps = %.1f  (rise %.1f, fall %.1f, load %.2f fF, input slews %.1f and %.1f ps)"
                  % (name, found["mean"] * 1000, found["rise"] * 1000, found["fall"] * 1000, found["load"] * 1000,
                     found["rise_in"] * 1000, found["fall_in"] * 1000))
    except (ContextError, lef.LefError, liberty.LibertyError, KeyError, ValueError) as error:
        print("context: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
