# ------------------------------------------------------------------------------
# check_rows.py   Taps and row ends of a placed block
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib

# A device keeps two sites from a row's end, where the row's NWell and
# ThickGateOx end, and a row's end keeps as much from the block's edge and
# from another row's end, unless the two rows abut.
END_GAP_UM    = 0.96

ORIENTATIONS  = {"N": ("N", "FN"), "FS": ("FS", "S")}


class InputError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise InputError("cannot read %s: %s" % (path, error.strerror))


# (line, word) of a DEF or LEF file, with ; ( ) as words of their own
def words_of(text):
    for number, line in enumerate(text.splitlines(), 1):
        for word in re.findall(r"[();]|[^\s();]+", line.split("#", 1)[0]):
            yield number, word


def integer(text, path, line):
    if not re.fullmatch(r"-?\d+", text):
        raise InputError("%s line %d does not parse: %r is not a whole number" % (path, line, text))
    return int(text)


def micron(text, path, line):
    try:
        return float(text)
    except ValueError:
        raise InputError("%s line %d does not parse: %r is not a number" % (path, line, text))


def to_units(value_um, units, what):
    scaled = value_um * units
    if abs(scaled - round(scaled)) > 1e-6:
        raise InputError("%s of %g um is not a whole number of database units" % (what, value_um))
    return round(scaled)


# ---- Row template ------------------------------------------------------------

def read_template(path):
    try:
        template = tomllib.loads(read_text(path))
        taps = template["taps"]
        return {
            "site_um":        float(template["site"]["width_um"]),
            "height_um":      template["site"]["tracks"] * float(template["metal1"]["pitch_um"]),
            "site":           template["site"]["name"],
            "tap":            taps["cell"],
            "max_spacing_um": float(taps["max_spacing_um"]),
            "end_cell":       bool(taps["end_cell"]),
            "row_offset_um":  float(taps["row_offset_um"]) if "row_offset_um" in taps else None,
        }
    except tomllib.TOMLDecodeError as error:
        raise InputError("%s does not parse: %s" % (path, error))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError("%s lacks or garbles %s" % (path, error))


# ---- LEF ---------------------------------------------------------------------

def read_lef(path, masters):
    words = list(words_of(read_text(path)))

    def find(start, *pattern):
        for index in range(start, len(words) - len(pattern) + 1):
            if all(words[index + k][1] == word for k, word in enumerate(pattern)):
                return index
        raise InputError("%s: no %s after line %d" % (path, " ".join(pattern), words[start - 1][0]))

    index = 0
    while index < len(words):
        if words[index][1] != "MACRO":
            index += 1
            continue
        line, name = words[index + 1] if index + 1 < len(words) else (words[index][0], "")
        master = {"name": name, "classes": None, "size": None}
        end = find(index + 2, "END", name)
        inner = index + 2
        while inner < end:
            word = words[inner][1]
            if word == "PIN":
                inner = find(inner + 2, "END", words[inner + 1][1]) + 2
            elif word == "OBS":
                inner = find(inner + 1, "END") + 1
            elif word == "CLASS":
                stop = find(inner, ";")
                master["classes"] = [w for _, w in words[inner + 1:stop]]
                inner = stop + 1
            elif word == "SIZE":
                field = [w for _, w in words[inner + 1:inner + 5]]
                if len(field) < 4 or field[1] != "BY" or field[3] != ";":
                    raise InputError("%s line %d does not parse: SIZE %s" % (path, words[inner][0], " ".join(field)))
                master["size"] = (micron(field[0], path, words[inner][0]), micron(field[2], path, words[inner][0]))
                inner += 5
            else:
                inner += 1
        if master["classes"] is None or master["size"] is None:
            raise InputError("%s: MACRO %s has no CLASS or no SIZE" % (path, name))
        masters[name] = master
        index = end + 2


# ---- DEF ---------------------------------------------------------------------

def read_def(path):
    words = list(words_of(read_text(path)))
    design = {"units": None, "rows": [], "instances": [], "declared": None, "die": None}
    section = None
    index = 0
    while index < len(words):
        line, word = words[index]
        if word == "END":
            if index + 1 < len(words) and words[index + 1][1] == "DESIGN":
                break
            if section and index + 1 < len(words) and words[index + 1][1] == section:
                section = None
            index += 2
            continue
        stop = index
        while stop < len(words) and words[stop][1] != ";":
            stop += 1
        if stop == len(words):
            raise InputError("%s line %d does not parse: statement without ';'" % (path, line))
        statement = [w for _, w in words[index:stop]]
        index = stop + 1

        if section == "COMPONENTS":
            design["instances"].append(read_component(statement, path, line))
        elif section:
            continue
        elif statement[0] == "UNITS":
            if statement[1:3] != ["DISTANCE", "MICRONS"] or len(statement) != 4:
                raise InputError("%s line %d does not parse: %s" % (path, line, " ".join(statement)))
            design["units"] = integer(statement[3], path, line)
        elif statement[0] == "DIEAREA":
            corners = statement[1:]
            if len(corners) != 8 or corners[0::4] != ["(", "("] or corners[3::4] != [")", ")"]:
                raise InputError("%s line %d: DIEAREA is not one rectangle: %s" % (path, line, " ".join(statement)))
            x0, y0, x1, y1 = (integer(corners[index], path, line) for index in (1, 2, 5, 6))
            design["die"] = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        elif statement[0] == "ROW":
            design["rows"].append(read_row(statement, path, line))
        elif statement[0] == "COMPONENTS":
            if len(statement) != 2:
                raise InputError("%s line %d does not parse: %s" % (path, line, " ".join(statement)))
            design["declared"] = integer(statement[1], path, line)
            section = "COMPONENTS"
        elif statement[0] in ("VIAS", "PINS", "PINPROPERTIES", "SPECIALNETS", "NETS", "BLOCKAGES", "REGIONS",
                              "GROUPS", "FILLS", "NONDEFAULTRULES", "SCANCHAINS", "STYLES", "SLOTS",
                              "PROPERTYDEFINITIONS"):
            section = statement[0]

    if design["units"] is None:
        raise InputError("%s has no UNITS DISTANCE MICRONS" % path)
    if not design["rows"]:
        raise InputError("%s has no ROW" % path)
    if design["die"] is None:
        raise InputError("%s has no DIEAREA" % path)
    if design["declared"] is None:
        raise InputError("%s has no COMPONENTS" % path)
    if design["declared"] != len(design["instances"]):
        raise InputError("%s declares %d components and holds %d" % (path, design["declared"],
                                                                     len(design["instances"])))
    return design


def read_row(statement, path, line):
    if len(statement) < 13 or statement[6] != "DO" or statement[8] != "BY" or statement[10] != "STEP":
        raise InputError("%s line %d does not parse: %s" % (path, line, " ".join(statement)))
    row = {"name": statement[1], "site": statement[2], "orient": statement[5], "line": line}
    row["x0"], row["y"] = integer(statement[3], path, line), integer(statement[4], path, line)
    count, lines = integer(statement[7], path, line), integer(statement[9], path, line)
    row["step"] = integer(statement[11], path, line)
    if lines != 1 or count < 1 or integer(statement[12], path, line) != 0:
        raise InputError("%s line %d: row %s is not one horizontal line of sites" % (path, line, row["name"]))
    if row["orient"] not in ORIENTATIONS:
        raise InputError("%s line %d: row %s has orientation %s" % (path, line, row["name"], row["orient"]))
    row["x1"] = row["x0"] + count * row["step"]
    return row


def read_component(statement, path, line):
    if len(statement) < 3 or statement[0] != "-":
        raise InputError("%s line %d does not parse: %s" % (path, line, " ".join(statement)))
    instance = {"name": statement[1], "master": statement[2], "line": line}
    for index, word in enumerate(statement):
        if word == "+" and index + 1 < len(statement) and statement[index + 1] in ("PLACED", "FIXED", "COVER"):
            place = statement[index + 2:index + 7]
            if len(place) != 5 or place[0] != "(" or place[3] != ")":
                raise InputError("%s line %d does not parse: %s" % (path, line, " ".join(statement)))
            instance["x"], instance["y"] = integer(place[1], path, line), integer(place[2], path, line)
            instance["orient"] = place[4]
            if place[4] not in ("N", "FN", "FS", "S"):
                raise InputError("%s line %d: %s has orientation %s" % (path, line, instance["name"], place[4]))
            return instance
    raise InputError("%s line %d: component %s is not placed" % (path, line, instance["name"]))


# ---- Checks ------------------------------------------------------------------

class Report:

    def __init__(self):
        self.problems = 0

    def figure(self, label, text):
        print("%-22s %s" % (label, text))

    def fail(self, text):
        self.problems += 1
        print("FAIL: " + text)


def um(value, units):
    return "%.3f um" % (value / units)


def assign_rows(design, masters, template, units, report):
    site = to_units(template["site_um"], units, "the site width")
    height = to_units(template["height_um"], units, "the row height")
    for row in design["rows"]:
        row["instances"] = []
        if row["site"] != template["site"]:
            report.fail("row %s is of site %s, not %s" % (row["name"], row["site"], template["site"]))
        if row["step"] != site:
            report.fail("row %s steps %s, not the site width" % (row["name"], um(row["step"], units)))
    for instance in design["instances"]:
        master = masters.get(instance["master"])
        if master is None:
            raise InputError("%s (line %d) is of the unknown master %s" % (instance["name"], instance["line"],
                                                                           instance["master"]))
        instance["width"] = to_units(master["size"][0], units, "the width of " + master["name"])
        instance["height"] = to_units(master["size"][1], units, "the height of " + master["name"])
        if instance["height"] != height:
            raise InputError("%s is %s high, not one row" % (master["name"], um(instance["height"], units)))
        rows = [row for row in design["rows"]
                if row["y"] == instance["y"] and row["x0"] <= instance["x"] < row["x1"]]
        if not rows:
            report.fail("%s lies in no row at (%s, %s)" % (instance["name"], um(instance["x"], units),
                                                          um(instance["y"], units)))
            continue
        row = rows[0]
        if instance["orient"] not in ORIENTATIONS[row["orient"]]:
            report.fail("%s is placed %s in row %s of orientation %s" % (instance["name"], instance["orient"],
                                                                        row["name"], row["orient"]))
        row["instances"].append(instance)
        instance["row"] = row
    return height


# rows that share an edge with the row, above and below
def neighbours(row, rows, height):
    above = [other for other in rows if other["y"] == row["y"] + height
             and other["x0"] < row["x1"] and row["x0"] < other["x1"]]
    below = [other for other in rows if other["y"] == row["y"] - height
             and other["x0"] < row["x1"] and row["x0"] < other["x1"]]
    return above, below


def covers(rows, start, end):
    reach = start
    for row in sorted(rows, key=lambda row: row["x0"]):
        if row["x0"] > reach:
            return False
        reach = max(reach, row["x1"])
    return reach >= end


# tapcell -distance D gives the rows along the top and bottom of the core
# taps D apart, and every other row taps 2D apart, offset by D from the taps
# of its neighbours; both are rounded down to whole tap widths. A row whose
# top or bottom is not wholly shared with other rows is such an edge row.
def check_taps(design, template, units, height, report):
    tap = template["tap"]
    site = to_units(template["site_um"], units, "the site width")
    spacing = to_units(template["max_spacing_um"], units, "the tap spacing")
    rows = design["rows"]

    print("tap spacing: between the origins (lower left corners) of consecutive taps of a row")
    widest = {False: None, True: None}
    inner_taps = {}
    edge_rows = set()
    for row in rows:
        above, below = neighbours(row, rows, height)
        edge = not (covers(above, row["x0"], row["x1"]) and covers(below, row["x0"], row["x1"]))
        if edge:
            edge_rows.add(row["name"])
        taps = sorted((instance for instance in row["instances"] if instance["master"] == tap),
                      key=lambda instance: instance["x"])
        left = bool(taps) and taps[0]["x"] == row["x0"]
        right = bool(taps) and taps[-1]["x"] + taps[-1]["width"] == row["x1"]
        if not taps:
            report.fail("row %s holds no %s" % (row["name"], tap))
        elif template["end_cell"] and not (left and right):
            report.fail("row %s has no %s at its %s end" % (row["name"], tap, "left" if not left else "right"))

        # a tap that tapcell finds on an end cap is moved against it, and
        # counts with the row's end
        ends = set()
        if left:
            ends.add(taps[0]["x"])
            ends.add(taps[0]["x"] + taps[0]["width"])
        if right:
            ends.add(taps[-1]["x"])
            ends.add(taps[-1]["x"] - taps[-1]["width"])
        inner_taps[row["name"]] = [instance for instance in taps if instance["x"] not in ends]

        for first, second in zip(taps, taps[1:]):
            gap = second["x"] - first["x"]
            if widest[edge] is None or gap > widest[edge][0]:
                widest[edge] = (gap, row, first)

    for edge, label, limit, which in ((False, "tap spacing", spacing, "inner rows"),
                                      (True, "edge tap spacing", spacing // 2, "edge rows, half the spacing")):
        if widest[edge] is None:
            report.figure(label, "no two taps in a row of the %s" % which.split(",")[0])
            continue
        gap, row, first = widest[edge]
        report.figure(label, "%s  largest, row %s from x %s (%s), limit %s" % (
            um(gap, units), row["name"], um(first["x"], units), which, um(limit, units)))
        if gap > limit:
            report.fail("taps of row %s lie %s apart from x %s, over %s" % (
                row["name"], um(gap, units), um(first["x"], units), um(limit, units)))

    if template["row_offset_um"] is None:
        report.fail("the row template's [taps] has no row_offset_um")
        return
    offset = to_units(template["row_offset_um"], units, "the row offset")
    worst = None
    for row in rows:
        if row["name"] in edge_rows:
            continue
        above, below = neighbours(row, rows, height)
        for other in above + below:
            if other["name"] in edge_rows or not inner_taps[other["name"]]:
                continue
            for instance in inner_taps[row["name"]]:
                nearest = min(inner_taps[other["name"]], key=lambda candidate: abs(candidate["x"] - instance["x"]))
                distance = abs(nearest["x"] - instance["x"])
                if distance > spacing:
                    continue
                error = abs(distance - offset)
                if worst is None or error > worst[0]:
                    worst = (error, distance, instance, row, other)
    if worst is None:
        report.figure("tap offset", "no inner taps in neighbouring inner rows")
        return
    error, distance, instance, row, other = worst
    report.figure("tap offset", "%s  worst, %s of row %s to the nearest inner tap of row %s, limit %s +- %s" % (
        um(distance, units), instance["name"], row["name"], other["name"], um(offset, units), um(site, units)))
    if error > site:
        report.fail("%s of row %s lies %s from the nearest inner tap of row %s, not %s +- %s" % (
            instance["name"], row["name"], um(distance, units), other["name"], um(offset, units), um(site, units)))


def check_row_ends(design, masters, template, units, report):
    site = to_units(template["site_um"], units, "the site width")
    least_allowed = to_units(END_GAP_UM, units, "the row-end gap")
    least = None
    covered_rows = 0
    print("end gap: from the row's end to its nearest instance that is not a tap or a fill")
    for row in design["rows"]:
        instances = row["instances"]
        if not instances:
            report.fail("row %s holds no instance" % row["name"])
            continue

        # sites
        count = (row["x1"] - row["x0"]) // row["step"]
        uses = [0] * count
        clean = True
        for instance in instances:
            if (instance["x"] - row["x0"]) % row["step"] or instance["width"] % site:
                report.fail("%s is off the sites of row %s" % (instance["name"], row["name"]))
                clean = False
                continue
            first = (instance["x"] - row["x0"]) // row["step"]
            last = first + instance["width"] // row["step"]
            if last > count:
                report.fail("%s reaches past the end of row %s" % (instance["name"], row["name"]))
                clean = False
            for index in range(first, min(last, count)):
                uses[index] += 1
        index = 0
        while index < count:
            start = index
            while index < count and uses[index] == uses[start]:
                index += 1
            if uses[start] != 1:
                clean = False
                report.fail("row %s: %d %s from x %s %s" % (
                    row["name"], index - start, "site" if index - start == 1 else "sites",
                    um(row["x0"] + start * row["step"], units),
                    "empty" if uses[start] == 0 else "under %d instances" % uses[start]))
        covered_rows += clean

        # ends
        devices = [instance for instance in instances if instance["master"] != template["tap"]
                   and "SPACER" not in masters[instance["master"]]["classes"]]
        if not devices:
            report.figure("row " + row["name"], "no device")
            continue
        left = min(instance["x"] for instance in devices) - row["x0"]
        right = row["x1"] - max(instance["x"] + instance["width"] for instance in devices)
        report.figure("row " + row["name"], "least end gap %s (left %s, right %s)" % (
            um(min(left, right), units), um(left, units), um(right, units)))
        if least is None or min(left, right) < least[0]:
            least = (min(left, right), row)

    if least is None:
        report.figure("least end gap", "no device in any row")
    else:
        report.figure("least end gap", "%s  row %s, limit %s" % (
            um(least[0], units), least[1]["name"], um(least_allowed, units)))
        if least[0] < least_allowed:
            report.fail("a device of row %s lies %s from the row's end, under %s" % (
                least[1]["name"], um(least[0], units), um(least_allowed, units)))
    report.figure("sites", "%d of %d rows have every site under exactly one instance" % (
        covered_rows, len(design["rows"])))


def check_row_space(design, units, report):
    """Space from each row's ends to the die's edge or to the next row end
    on the same line, where two abutting rows count as one."""
    least_allowed = to_units(END_GAP_UM, units, "the row-end space")
    die_x0, die_y0, die_x1, die_y1 = design["die"]
    least = None
    print("row-end space: from each row's end to the die's edge or the next row's end on its line")
    for row in design["rows"]:
        if not (die_x0 <= row["x0"] and row["x1"] <= die_x1 and die_y0 <= row["y"] < die_y1):
            report.fail("row %s reaches outside the die" % row["name"])
            continue
        line = [other for other in design["rows"] if other["y"] == row["y"] and other is not row]
        ends = {}
        for side, end in (("left", row["x0"]), ("right", row["x1"])):
            if side == "left":
                facing = [other["x1"] for other in line if other["x1"] <= end] + [die_x0]
                space = end - max(facing)
            else:
                facing = [other["x0"] for other in line if other["x0"] >= end] + [die_x1]
                space = min(facing) - end
            abutted = any((other["x1"] if side == "left" else other["x0"]) == end for other in line)
            if not abutted:
                ends[side] = space
        for side, space in ends.items():
            if least is None or space < least[0]:
                least = (space, row, side)
    if least is None:
        report.figure("least row-end space", "every row end abuts another row")
        return
    space, row, side = least
    report.figure("least row-end space", "%s  %s end of row %s, limit %s" % (
        um(space, units), side, row["name"], um(least_allowed, units)))
    if space < least_allowed:
        report.fail("the %s end of row %s lies %s from the die's edge or the next row's end, under %s" % (
            side, row["name"], um(space, units), um(least_allowed, units)))


# ---- Main --------------------------------------------------------------------

def main():
    arguments = argparse.ArgumentParser(description="Taps and row ends of a placed block")
    arguments.add_argument("--def", dest="def_path", required=True, help="placed DEF")
    arguments.add_argument("--lef", nargs="+", required=True, help="LEF of every master")
    arguments.add_argument("--row", default="tech/row.toml", help="row template")
    arguments = arguments.parse_args()

    report = Report()
    try:
        template = read_template(arguments.row)
        masters = {}
        for path in arguments.lef:
            read_lef(path, masters)
        design = read_def(arguments.def_path)
        units = design["units"]

        report.figure("rows", "%d %s, %d instances, in %s" % (
            len(design["rows"]), "row" if len(design["rows"]) == 1 else "rows", len(design["instances"]),
            arguments.def_path))
        height = assign_rows(design, masters, template, units, report)
        check_taps(design, template, units, height, report)
        check_row_ends(design, masters, template, units, report)
        check_row_space(design, units, report)
    except InputError as error:
        print("FAIL: " + str(error))
        sys.exit(1)

    if report.problems:
        print("FAIL: %d %s in %s" % (report.problems, "problem" if report.problems == 1 else "problems",
                                     arguments.def_path))
        sys.exit(1)
    print("PASS: taps and row ends of %s" % arguments.def_path)


if __name__ == "__main__":
    main()
