# ------------------------------------------------------------------------------
# liberty.py   Liberty writer and reader of the characteriser
# ------------------------------------------------------------------------------

import math
import os
import re

import logic


class LibertyError(Exception):
    pass


TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TEMPLATES = ("lu_table_template", "power_lut_template")
EDGE_TYPES = {"rising_edge": "positive", "falling_edge": "negative"}
CONTROL_TYPES = ("clear", "preset")
REGISTER_TYPES = tuple(EDGE_TYPES) + CONTROL_TYPES + ("combinational_rise", "combinational_fall")
CONSTRAINT_TYPES = ("recovery_rising", "recovery_falling", "removal_rising", "removal_falling")
CONSTRAINT_EDGES = {"rising": "rise", "falling": "fall"}


# ---- Checks ------------------------------------------------------------------

def finite(value, where):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError("%s is missing or not a number" % where)
    return value


def check_table(table, rows, columns, where):
    if table is None:
        raise LibertyError("%s is missing" % where)
    if len(table) != rows or any(len(row) != columns for row in table):
        raise LibertyError("%s is not %d by %d" % (where, rows, columns))
    for row in table:
        for value in row:
            finite(value, where)


def check(library):
    rows, columns = len(library["grid"]["slews_ns"]), len(library["grid"]["loads_pf"])
    if rows < 1 or columns < 1:
        raise LibertyError("the grid is empty")
    for cell in library["cells"]:
        finite(cell.get("area"), "%s area" % cell["name"])
        if cell.get("physical"):
            continue
        if cell.get("constant"):
            if not cell.get("outputs"):
                raise LibertyError("%s has no output" % cell["name"])
            for pin in cell["outputs"]:
                if pin.get("function") not in ("0", "1"):
                    raise LibertyError("%s/%s has function %s, not a constant"
                                       % (cell["name"], pin["name"], pin.get("function")))
            if finite(cell.get("leakage"), "%s leakage" % cell["name"]) < 0:
                raise LibertyError("%s leakage is negative" % cell["name"])
            continue
        if "latches" in cell:
            check_register(cell, rows, columns, library.get("constraint"))
            continue
        pins = [pin["name"] for pin in cell["inputs"]]
        for pin in cell["inputs"]:
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                finite(pin.get(name), "%s/%s %s" % (cell["name"], pin["name"], name))
        related = [timing["related_pin"] for timing in cell["timing"]]
        if sorted(related) != sorted(pins):
            raise LibertyError("%s has arcs from %s, not from every input (%s)"
                               % (cell["name"], " ".join(related) or "no pin", " ".join(pins)))
        for timing in cell["timing"]:
            if timing.get("sense") not in ("positive_unate", "negative_unate"):
                raise LibertyError("%s/%s arc has no sense" % (cell["name"], timing["related_pin"]))
            for name in TIMING_TABLES + POWER_TABLES:
                check_table(timing.get(name), rows, columns,
                            "%s %s to %s %s table" % (cell["name"], timing["related_pin"], cell["output"]["name"], name))
        if not cell.get("leakage"):
            raise LibertyError("%s has no leakage state" % cell["name"])
        for when, value in cell["leakage"]:
            finite(value, "%s leakage when %s" % (cell["name"], when))


def check_cube(values, sizes, where):
    if values is None or len(values) != sizes[0]:
        raise LibertyError("%s is not %d by %d by %d" % ((where,) + tuple(sizes)))
    for plane in values:
        check_table(plane, sizes[1], sizes[2], where)


def latch_function(latch, key, inputs, where):
    text = latch.get(key)
    if not isinstance(text, str) or not text.strip():
        return None
    try:
        return logic.Function(text, inputs)
    except logic.LogicError as error:
        raise LibertyError("%s %s: %s" % (where, key, error))


def latch_level(functions, vector, level):
    """The latch's level under vector from level, the preset winning over the
    clear and the clear over the enable."""
    for key, result in (("preset", 1), ("clear", 0)):
        if functions[key] and functions[key].value(vector):
            return result
    if functions["enable"].value(vector):
        return int(functions["data"].value(vector))
    return level


def deciding(functions, vector, before):
    """The control that sets the latch under vector, and whether it already
    acted under before, a clear only where no preset overrode it."""
    preset = bool(functions["preset"] and functions["preset"].value(before))
    if functions["preset"] and functions["preset"].value(vector):
        return "preset", preset
    if functions["clear"] and functions["clear"].value(vector):
        return "clear", functions["clear"].value(before) and not preset
    return "enable", functions["enable"].value(before)


def latch_arcs(functions, inputs):
    """{(pin, timing type): senses} of every move of one pin that switches
    the latch from a settled state. A control that already acted before the
    move, such as the enable under a clear that the move releases, makes a
    combinational edge."""
    found = {}
    for vector in logic.states(inputs):
        for level in (0, 1):
            if latch_level(functions, vector, level) != level:
                continue
            for pin in inputs:
                after = dict(vector, **{pin: 1 - vector[pin]})
                new = latch_level(functions, after, level)
                if new == level:
                    continue
                control, acted = deciding(functions, after, vector)
                if acted:
                    kind = "combinational_" + ("rise" if new else "fall")
                elif control == "enable":
                    kind = "rising_edge" if after[pin] else "falling_edge"
                else:
                    kind = control
                sense = "positive_unate" if after[pin] == new else "negative_unate"
                found.setdefault((pin, kind), set()).add(sense)
    return found


def closing_edges(function, pin):
    """The edges of pin that can take function from true to false."""
    return {"positive": {"fall"}, "negative": {"rise"},
            "binate": {"rise", "fall"}}.get(logic.unateness(function, pin), set())


def edge_words(edges, pin):
    if not edges:
        return "no edge of %s" % pin
    words = ["rising" if edge == "rise" else "falling" for edge in sorted(edges, reverse=True)]
    return "%s %s" % (pin, " or ".join(words))


def check_register(cell, rows, columns, constraint):
    """A register's latches against its arcs: every pin of an enable, clear
    or preset has an arc of that kind to the latch's output, in the sense that
    the function gives, every arc is one that the latch makes, and every
    constraint times the release of a clear or preset against the closing of
    the enable."""
    name = cell["name"]
    inputs = [pin["name"] for pin in cell.get("inputs", [])]
    for pin in cell.get("inputs", []):
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            finite(pin.get(key), "%s/%s %s" % (name, pin["name"], key))
    latches = {}
    for latch in cell.get("latches") or []:
        where = "latch %s of %s" % (latch.get("variable"), name)
        functions = {key: latch_function(latch, key, inputs, where) for key in ("enable", "data", "clear", "preset")}
        for key in ("enable", "data"):
            if functions[key] is None:
                raise LibertyError("%s has no %s" % (where, key))
        latches[latch["variable"]] = functions
    if not latches:
        raise LibertyError("%s has no latch" % name)
    outputs = {}
    for output in cell.get("outputs", []):
        if output.get("function") not in latches:
            raise LibertyError("%s/%s has function %s, which is no latch of the cell"
                               % (name, output["name"], output.get("function")))
        outputs[output["name"]] = latches[output["function"]]
    for timing in cell.get("timing", []):
        where = "%s %s to %s %s arc" % (name, timing.get("related_pin"), timing.get("pin"), timing.get("type"))
        if timing.get("pin") not in outputs or timing.get("related_pin") not in inputs:
            raise LibertyError("%s joins no input to an output of the cell" % where)
        kind = timing.get("type")
        if kind not in REGISTER_TYPES:
            raise LibertyError("%s has no timing type of a register" % where)
        edges = [edge for edge in ("rise", "fall") if timing.get("cell_" + edge) is not None]
        if kind in EDGE_TYPES or kind == "preset":
            wanted = ["rise"]
        elif kind == "clear":
            wanted = ["fall"]
        else:
            wanted = [kind.split("_")[1]]
        if edges != wanted:
            raise LibertyError("%s has %s tables, not %s" % (where, " and ".join(edges) or "no", wanted[0]))
        for name_of in ("cell_", "_transition", "_power"):
            table = name_of + wanted[0] if name_of == "cell_" else wanted[0] + name_of
            check_table(timing.get(table), rows, columns, "%s %s table" % (where, table))
        if kind not in EDGE_TYPES and timing.get("sense") not in ("positive_unate", "negative_unate"):
            raise LibertyError("%s has no sense" % where)
        if kind in EDGE_TYPES or kind in CONTROL_TYPES:
            control = outputs[timing["pin"]]["enable" if kind in EDGE_TYPES else kind]
            if control is None:
                raise LibertyError("the latch of %s/%s has no %s, and %s has a %s arc to it"
                                   % (name, timing["pin"], kind, timing["related_pin"], kind))
            found = logic.unateness(control, timing["related_pin"])
            if kind in EDGE_TYPES:
                expected = EDGE_TYPES[kind]
            else:
                # a clear asserted by a rising pin makes the output fall, so
                # its arc is negative; a preset's arc follows its pin
                rises = (timing["sense"] == "negative_unate") == (kind == "clear")
                expected = "positive" if rises else "negative"
            if found != expected:
                raise LibertyError("%s is %s, and the latch's %s is %s in %s" % (
                    where, timing.get("sense") or kind, "enable" if kind in EDGE_TYPES else kind,
                    found or "independent", timing["related_pin"]))
    for output, functions in outputs.items():
        for key, kinds in (("enable", EDGE_TYPES), ("clear", ("clear",)), ("preset", ("preset",))):
            if functions[key] is None:
                continue
            for pin in logic.pins_of(functions[key].text):
                if not any(timing["pin"] == output and timing["related_pin"] == pin and timing["type"] in kinds
                           for timing in cell.get("timing", [])):
                    raise LibertyError("%s has no %s arc from %s to %s" % (name, key, pin, output))
    arcs = {output: latch_arcs(functions, inputs) for output, functions in outputs.items()}
    for timing in cell.get("timing", []):
        where = "%s %s to %s %s arc" % (name, timing["related_pin"], timing["pin"], timing["type"])
        made = arcs[timing["pin"]].get((timing["related_pin"], timing["type"]))
        if made is None:
            raise LibertyError("%s is one that the latch of %s never makes" % (where, timing["pin"]))
        if timing["type"] not in EDGE_TYPES and timing["sense"] not in made:
            raise LibertyError("%s is %s, and the latch of %s makes it only %s"
                               % (where, timing["sense"], timing["pin"], " or ".join(sorted(made))))
    for entry in cell.get("constraints", []):
        where = "%s %s of %s against %s" % (name, entry.get("type"), entry.get("pin"), entry.get("related_pin"))
        if entry.get("type") not in CONSTRAINT_TYPES or entry.get("edge") not in ("rise", "fall"):
            raise LibertyError("%s is no recovery or removal of a rising or falling pin" % where)
        functions = outputs.get(entry.get("related_output"))
        if functions is None:
            raise LibertyError("%s names no output of the cell" % where)
        controls = [pin for key in ("clear", "preset") if functions[key] for pin in logic.pins_of(functions[key].text)]
        if entry.get("pin") not in controls or entry.get("related_pin") not in logic.pins_of(functions["enable"].text):
            raise LibertyError("%s does not join a clear or preset of %s's latch to its enable"
                               % (where, entry["related_output"]))
        closing = closing_edges(functions["enable"], entry["related_pin"])
        timed = entry["type"].split("_")[1]
        if CONSTRAINT_EDGES[timed] not in closing:
            raise LibertyError("%s is timed on %s %s, and the latch's enable closes on %s"
                               % (where, entry["related_pin"], timed, edge_words(closing, entry["related_pin"])))
        either = " | ".join("(%s)" % functions[key].text for key in ("clear", "preset") if functions[key])
        released = closing_edges(logic.Function(either, inputs), entry["pin"])
        if entry["edge"] not in released:
            raise LibertyError("%s is a %s_constraint, and the latch's clear and preset are released on %s"
                               % (where, entry["edge"], edge_words(released, entry["pin"])))
        if not constraint:
            raise LibertyError("%s has no constraint grid" % where)
        check_cube(entry.get("values"), (len(constraint["slews_ns"]), len(constraint["slews_ns"]),
                                         len(constraint["loads_pf"])), "%s table" % where)
    if not cell.get("leakage"):
        raise LibertyError("%s has no leakage state" % name)
    for when, value in cell["leakage"]:
        finite(value, "%s leakage when %s" % (name, when))


# ---- Writer ------------------------------------------------------------------

def number(value):
    return "%.6g" % value


def index(values):
    return "\"" + ", ".join(number(value) for value in values) + "\""


def table_lines(name, template, table, indent):
    pad = " " * indent
    lines = [pad + "%s (%s) {" % (name, template), pad + "  values ( \\"]
    for position, row in enumerate(table):
        tail = ", \\" if position < len(table) - 1 else " \\"
        lines.append(pad + "    \"" + ", ".join(number(value) for value in row) + "\"" + tail)
    lines += [pad + "  );", pad + "}"]
    return lines


def write(library, path):
    """Writes library to path, after checking that every table is whole."""
    check(library)
    corner, grid, thresholds = library["corner"], library["grid"], library["thresholds"]
    slews, loads = grid["slews_ns"], grid["loads_pf"]
    size = "%dx%d" % (len(slews), len(loads))
    lines = [
        "/* Generated by char/characterise.py from ngspice runs on the netlists of",
        "   signoff extract, at %s (%s, %g V, %g C). Do not edit. */" % (corner.name, corner.process, corner.vdd,
                                                                       corner.temp),
        "library (%s) {" % library["name"],
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        "  nom_temperature : %g;" % corner.temp,
        "  nom_voltage : %g;" % corner.vdd,
    ]
    for edge in ("rise", "fall"):
        lines += [
            "  input_threshold_pct_%s : %g;" % (edge, thresholds["delay_pct"]),
            "  output_threshold_pct_%s : %g;" % (edge, thresholds["delay_pct"]),
            "  slew_lower_threshold_pct_%s : %g;" % (edge, thresholds["slew_lower_pct"]),
            "  slew_upper_threshold_pct_%s : %g;" % (edge, thresholds["slew_upper_pct"]),
        ]
    lines += [
        "  slew_derate_from_library : 1;",
        "  default_max_transition : %s;" % number(max(slews)),
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        "  operating_conditions (%s) {" % corner.name,
        "    process : 1;",
        "    temperature : %g;" % corner.temp,
        "    voltage : %g;" % corner.vdd,
        "  }",
        "  default_operating_conditions : %s;" % corner.name,
        "  lu_table_template (delay_%s) {" % size,
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        "    index_1 (%s);" % index(slews),
        "    index_2 (%s);" % index(loads),
        "  }",
        "  power_lut_template (energy_%s) {" % size,
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        "    index_1 (%s);" % index(slews),
        "    index_2 (%s);" % index(loads),
        "  }",
    ]
    constraint = library.get("constraint")
    cube = None
    if constraint:
        cube = "constraint_%dx%dx%d" % (len(constraint["slews_ns"]), len(constraint["slews_ns"]),
                                        len(constraint["loads_pf"]))
        lines += [
            "  lu_table_template (%s) {" % cube,
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            "    variable_3 : related_out_total_output_net_capacitance;",
            "    index_1 (%s);" % index(constraint["slews_ns"]),
            "    index_2 (%s);" % index(constraint["slews_ns"]),
            "    index_3 (%s);" % index(constraint["loads_pf"]),
            "  }",
        ]
    for cell in library["cells"]:
        lines += register_lines(cell, size, cube) if "latches" in cell else cell_lines(cell, size, loads)
    lines.append("}")
    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def cell_lines(cell, size, loads):
    lines = ["  cell (%s) {" % cell["name"], "    area : %s;" % number(cell["area"])]
    if cell.get("physical"):
        lines += ["    dont_touch : true;", "    dont_use : true;"]
        if cell.get("filler"):
            lines.append("    is_filler_cell : true;")
        return lines + ["    cell_leakage_power : 0;", "  }"]
    if cell.get("constant"):
        lines.append("    cell_leakage_power : %s;" % number(cell["leakage"]))
        for pin in cell["outputs"]:
            lines += ["    pin (%s) {" % pin["name"], "      direction : output;",
                      "      function : \"%s\";" % pin["function"], "    }"]
        return lines + ["  }"]
    values = [value for _, value in cell["leakage"]]
    lines.append("    cell_leakage_power : %s;" % number(sum(values) / len(values)))
    for when, value in cell["leakage"]:
        lines += ["    leakage_power () {", "      when : \"%s\";" % when, "      value : %s;" % number(value), "    }"]
    for pin in cell["inputs"]:
        lines += [
            "    pin (%s) {" % pin["name"],
            "      direction : input;",
            "      capacitance : %s;" % number(pin["capacitance"]),
            "      rise_capacitance : %s;" % number(pin["rise_capacitance"]),
            "      fall_capacitance : %s;" % number(pin["fall_capacitance"]),
            "      max_transition : %s;" % number(pin["max_transition"]),
            "    }",
        ]
    output = cell["output"]
    lines += [
        "    pin (%s) {" % output["name"],
        "      direction : output;",
        "      function : \"%s\";" % output["function"],
        "      max_capacitance : %s;" % number(output["max_capacitance"]),
    ]
    for timing in cell["timing"]:
        lines += ["      timing () {",
                  "        related_pin : \"%s\";" % timing["related_pin"],
                  "        timing_sense : %s;" % timing["sense"],
                  "        timing_type : combinational;"]
        for name in TIMING_TABLES:
            lines += table_lines(name, "delay_" + size, timing[name], 8)
        lines.append("      }")
    for timing in cell["timing"]:
        lines += ["      internal_power () {", "        related_pin : \"%s\";" % timing["related_pin"]]
        for name in POWER_TABLES:
            lines += table_lines(name, "energy_" + size, timing[name], 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def leakage_lines(cell):
    values = [value for _, value in cell["leakage"]]
    lines = ["    cell_leakage_power : %s;" % number(sum(values) / len(values))]
    for when, value in cell["leakage"]:
        lines += ["    leakage_power () {", "      when : \"%s\";" % when, "      value : %s;" % number(value), "    }"]
    return lines


def input_lines(pin):
    return [
        "      direction : input;",
        "      capacitance : %s;" % number(pin["capacitance"]),
        "      rise_capacitance : %s;" % number(pin["rise_capacitance"]),
        "      fall_capacitance : %s;" % number(pin["fall_capacitance"]),
        "      max_transition : %s;" % number(pin["max_transition"]),
    ]


def register_lines(cell, size, cube):
    """A register: one latch group per rail, the recovery and removal of each
    clear and preset pin against the enable in that pin's group, and the
    outputs' arcs typed by the control that each edge asserts."""
    lines = ["  cell (%s) {" % cell["name"], "    area : %s;" % number(cell["area"])]
    lines += leakage_lines(cell)
    for latch in cell["latches"]:
        lines += ["    latch (%s, %s) {" % (latch["variable"], latch["inverse"]),
                  "      enable : \"%s\";" % latch["enable"],
                  "      data_in : \"%s\";" % latch["data"],
                  "      clear : \"%s\";" % latch["clear"]]
        if latch.get("preset"):
            lines.append("      preset : \"%s\";" % latch["preset"])
        lines.append("    }")
    for pin in cell["inputs"]:
        lines += ["    pin (%s) {" % pin["name"]] + input_lines(pin)
        for entry in cell.get("constraints", []):
            if entry["pin"] != pin["name"]:
                continue
            lines += ["      timing () {",
                      "        related_pin : \"%s\";" % entry["related_pin"],
                      "        related_output_pin : \"%s\";" % entry["related_output"],
                      "        timing_type : %s;" % entry["type"]]
            rows = [row for plane in entry["values"] for row in plane]
            lines += table_lines(entry["edge"] + "_constraint", cube, rows, 8)
            lines.append("      }")
        lines.append("    }")
    for output in cell["outputs"]:
        lines += ["    pin (%s) {" % output["name"],
                  "      direction : output;",
                  "      function : \"%s\";" % output["function"],
                  "      max_capacitance : %s;" % number(output["max_capacitance"])]
        timings = [timing for timing in cell["timing"] if timing["pin"] == output["name"]]
        for timing in timings:
            lines += ["      timing () {", "        related_pin : \"%s\";" % timing["related_pin"]]
            if timing.get("sense"):
                lines.append("        timing_sense : %s;" % timing["sense"])
            lines.append("        timing_type : %s;" % timing["type"])
            for name in TIMING_TABLES:
                if timing.get(name) is not None:
                    lines += table_lines(name, "delay_" + size, timing[name], 8)
            lines.append("      }")
        related = list(dict.fromkeys(timing["related_pin"] for timing in timings))
        for pin in related:
            lines += ["      internal_power () {", "        related_pin : \"%s\";" % pin]
            for name in POWER_TABLES:
                for timing in timings:
                    if timing["related_pin"] == pin and timing.get(name) is not None:
                        lines += table_lines(name, "energy_" + size, timing[name], 8)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


# ---- Reader ------------------------------------------------------------------

# A group is {"type", "name", "attributes": {name: value}, "groups": [...]};
# complex attributes such as index_1 and values keep their argument lists.

LEXEMES = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def lex(text):
    tokens, position = [], 0
    while position < len(text):
        match = LEXEMES.match(text, position)
        if not match:
            raise LibertyError("cannot read Liberty at '%s'" % text[position:position + 40])
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        tokens.append(token)
    return tokens


def unquote(token):
    return token[1:-1] if token.startswith("\"") else token


def read(path):
    if not os.path.exists(path):
        raise LibertyError("no Liberty " + path)
    with open(path) as stream:
        tokens = lex(stream.read())
    group, position = parse_group(tokens, 0, path)
    if position != len(tokens):
        raise LibertyError("%s has text after the library group" % path)
    if group["type"] != "library":
        raise LibertyError("%s holds no library group" % path)
    return group


def parse_group(tokens, position, path):
    def expect(token):
        nonlocal position
        if position >= len(tokens) or tokens[position] != token:
            found = tokens[position] if position < len(tokens) else "the end"
            raise LibertyError("%s: '%s' expected, %s found" % (path, token, found))
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(tokens) and tokens[position] != ")":
            if tokens[position] != ",":
                found.append(unquote(tokens[position]))
            position += 1
        expect(")")
        return found

    kind = tokens[position]
    position += 1
    names = arguments()
    expect("{")
    group = {"type": kind, "name": names[0] if names else "", "attributes": {}, "groups": []}
    while position < len(tokens) and tokens[position] != "}":
        name = tokens[position]
        if position + 1 >= len(tokens):
            raise LibertyError("%s ends inside %s" % (path, kind))
        if tokens[position + 1] == ":":
            position += 2
            if position >= len(tokens):
                raise LibertyError("%s ends inside %s" % (path, kind))
            group["attributes"][name] = unquote(tokens[position])
            position += 1
            expect(";")
        elif tokens[position + 1] == "(":
            closing = position + 1
            while closing < len(tokens) and tokens[closing] != ")":
                closing += 1
            if closing + 1 < len(tokens) and tokens[closing + 1] == "{":
                child, position = parse_group(tokens, position, path)
                group["groups"].append(child)
            else:
                position += 1
                group["attributes"][name] = arguments()
                expect(";")
        else:
            raise LibertyError("%s: cannot read '%s' in %s" % (path, name, kind))
    expect("}")
    return group, position


def children(group, kind):
    return [child for child in group["groups"] if child["type"] == kind]


def values(table):
    """values of a table group as rows of floats."""
    rows = table["attributes"].get("values")
    if not rows:
        raise LibertyError("table %s has no values" % table["type"])
    try:
        return [[float(value) for value in row.split(",")] for row in rows]
    except ValueError:
        raise LibertyError("table %s holds a value that is not a number" % table["type"])


def index_of(table, library, name):
    """index_1 or index_2 of a table, from its template where it has none."""
    found = table["attributes"].get(name)
    if found is None:
        for template in library["groups"]:
            if template["type"] in TEMPLATES and template["name"] == table["name"]:
                found = template["attributes"].get(name)
    if not found:
        raise LibertyError("table %s has no %s" % (table["type"], name))
    return [float(value) for value in found[0].split(",")]
