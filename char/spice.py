# ------------------------------------------------------------------------------
# spice.py   ngspice decks, runs and result parsing
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess


class SpiceError(Exception):
    pass


MODELS = "ihp-sg13g2/libs.tech/ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def pdk_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = os.path.join(root, MODELS, *parts)
    if not os.path.exists(path):
        raise SpiceError("the kit has no " + path)
    return path


def subckt_ports(netlist, cell):
    """Port order of cell in an extracted netlist."""
    if not os.path.exists(netlist):
        raise SpiceError("no extracted netlist " + netlist)
    pattern = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)
    with open(netlist) as stream:
        for line in stream:
            match = pattern.match(line.strip())
            if match and match.group(1).lower() == cell.lower():
                return match.group(2).split()
    raise SpiceError("%s holds no subcircuit %s" % (netlist, cell))


# ---- Deck parts --------------------------------------------------------------

def header(title, corner, netlist, options):
    params = " ".join("%s=%g" % item for item in sorted(corner.params.items()))
    return [
        "* " + title,
        ".lib '%s' mos_%s" % (pdk_file("models", "cornerMOShv.lib"), corner.process),
        ".include '%s'" % os.path.abspath(netlist),
        ".temp %g" % corner.temp,
        ".options " + options,
        (".param vdd=%g " % corner.vdd + params).rstrip(),
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
    ]


def instance(cell, ports):
    return "xdut %s %s" % (" ".join(ports), cell)


def spiceinit():
    lines = ["osdi '%s'" % pdk_file("osdi", name) for name in OSDI]
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


# ---- Arc deck ----------------------------------------------------------------

# Values echoed for each grid point, in this order.
ARC_FIELDS = ["d1", "t1", "d2", "t2", "q1", "q2", "c1", "c2", "z0", "z1", "z2"]


def ramp_time(thresholds, slew_ns):
    """Full time of a straight ramp whose slew thresholds lie slew_ns apart."""
    return slew_ns * 100.0 / (thresholds["slew_upper_pct"] - thresholds["slew_lower_pct"])


def half_period(run, thresholds, slew_ns, load_pf):
    ramp = ramp_time(thresholds, slew_ns)
    return run["half_ns"] + run["half_slew_factor"] * ramp + run["half_ns_per_ff"] * load_pf * 1000.0


def grid_point(thresholds, slew_ns, load_pf, half, step, stop):
    """Control lines that set one grid point's ramp, load and half period
    and run its transient."""
    return ["alterparam ramp=%g" % (ramp_time(thresholds, slew_ns) * 1e-9),
            "alterparam load=%g" % (load_pf * 1e-12),
            "alterparam half=%g" % half,
            "reset",
            "tran %g %g 0 %g" % (step, stop + 10e-12, step)]


def arc_deck(title, cell, ports, corner, netlist, pin, state, output, out_first, grid, run, thresholds):
    """One transient per grid point: pin rises at start_ns and falls half a
    period later, the other inputs held at state. out_first is the output's
    direction after the rising input edge ('rise' or 'fall')."""
    vdd = corner.vdd
    start = run["start_ns"] * 1e-9
    middle = vdd * thresholds["delay_pct"] / 100.0
    lower = vdd * thresholds["slew_lower_pct"] / 100.0
    upper = vdd * thresholds["slew_upper_pct"] / 100.0
    out_second = "fall" if out_first == "rise" else "rise"
    step = run["step_ps"] * 1e-12

    lines = header(title, corner, netlist, run["options"])
    lines += [
        ".param ramp=1e-10 load=1e-15 half=1e-9",
        "vpin %s 0 pwl(0 0 %g 0 {%g+ramp} {vdd} {%g+half} {vdd} {%g+half+ramp} 0)" % (pin, start, start, start, start),
    ]
    for name, level in state.items():
        lines.append("vside_%s %s 0 %g" % (name, name, vdd if level else 0.0))
    lines += [instance(cell, ports), "cload %s 0 {load}" % output, ".control", "set noaskquit"]

    def slew_measure(name, direction, delay):
        first, last = (lower, upper) if direction == "rise" else (upper, lower)
        return ("meas tran %s trig v(%s) val=%g td=%g %s=1 targ v(%s) val=%g td=%g %s=1"
                % (name, output, first, delay, direction, output, last, delay, direction))

    for row, slew in enumerate(grid["slews_ns"]):
        for column, load in enumerate(grid["loads_pf"]):
            half = half_period(run, thresholds, slew, load) * 1e-9
            stop = start + 2 * half
            second = start + half
            lines += grid_point(thresholds, slew, load, half, step, stop) + [
                "meas tran d1 trig v(%s) val=%g rise=1 targ v(%s) val=%g %s=1" % (pin, middle, output, middle, out_first),
                slew_measure("t1", out_first, start),
                "meas tran d2 trig v(%s) val=%g td=%g fall=1 targ v(%s) val=%g td=%g %s=1"
                % (pin, middle, second, output, middle, second, out_second),
                slew_measure("t2", out_second, second),
                "meas tran q1 integ i(vvdd) from=%g to=%g" % (start, second),
                "meas tran q2 integ i(vvdd) from=%g to=%g" % (second, stop),
                "meas tran c1 integ i(vpin) from=%g to=%g" % (start, second),
                "meas tran c2 integ i(vpin) from=%g to=%g" % (second, stop),
                "meas tran z0 find v(%s) at=%g" % (output, start),
                "meas tran z1 find v(%s) at=%g" % (output, second),
                "meas tran z2 find v(%s) at=%g" % (output, stop),
                "echo \"point %d %d %s\" >> results.txt" % (row, column, " ".join("$&" + name for name in ARC_FIELDS)),
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- Leakage deck ------------------------------------------------------------

def leakage_deck(title, cell, ports, corner, netlist, inputs, outputs, vectors, options):
    """One operating point per input vector, with the level of each output."""
    lines = header(title, corner, netlist, options)
    if inputs:
        lines.append(".param " + " ".join("level_%s=0" % name for name in inputs))
    for name in inputs:
        lines.append("vin_%s %s 0 {level_%s*vdd}" % (name, name, name))
    lines += [instance(cell, ports), ".control", "set noaskquit"]
    for number, vector in enumerate(vectors):
        for name in inputs:
            lines.append("alterparam level_%s=%d" % (name, vector[name]))
        lines += ["reset", "op", "let supply = -i(vvdd)"]
        lines += ["let out_%s = v(%s)" % (name, name) for name in outputs]
        lines.append("echo \"state %d $&supply %s\" >> results.txt"
                     % (number, " ".join("$&out_" + name for name in outputs)))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- Register decks ----------------------------------------------------------

def level_source(name, pin, points, vdd):
    """PWL source of pin through points [(time text, level)], each time a
    number or a {parameter expression}."""
    pairs = " ".join("%s %g" % (time, vdd if level else 0.0) for time, level in points)
    return "v%s %s 0 pwl(%s)" % (name, pin, pairs)


def nodeset(held, vdd):
    """The outputs of the rails that hold, which are bistable there, set
    towards the level that they store. ngspice went into gmin stepping with
    a nodeset on an output that the inputs set, so those have none."""
    if not held:
        return []
    return [".nodeset " + " ".join("v(%s)=%g" % (output, vdd if level else 0.0) for output, level in held.items())]


# Values echoed at each grid point for each output that the measured edge
# switches, then for the edge, then for each output; and at the capacitance
# point for the return edge. A measure's result is a vector that shadows a
# node of the same name, so the charges are not named q1 or c1 here, as a
# register's outputs may be.
SWITCH_FIELDS = ["d", "t"]
EDGE_FIELDS = ["supply_first", "pin_first"]
LEVEL_FIELDS = ["z0", "z1"]
RETURN_LEVEL = "z2"


def sequence_fields(outputs, switched):
    return (["%s_%s" % (name, output) for output in switched for name in SWITCH_FIELDS] + EDGE_FIELDS
            + ["%s_%s" % (name, output) for output in outputs for name in LEVEL_FIELDS])


def return_fields(outputs):
    return ["pin_second"] + ["%s_%s" % (RETURN_LEVEL, output) for output in outputs]


def register_options(run, options):
    return "%s itl1=%d" % (options, run["register_dc_iterations"])


def sequence_deck(title, cell, ports, corner, netlist, inputs, outputs, vector, held, pin, switched, grid, run,
                  thresholds, capacitance):
    """One transient per grid point of a register, from the operating point
    of a state (its input vector, and held, the levels of the outputs that
    hold): pin moves at start_ns. switched gives the level after the edge of
    each output that it switches. At the capacitance grid point (row,
    column) pin moves back half a period later, for the charge of its other
    edge, and elsewhere the run ends there."""
    vdd = corner.vdd
    middle = vdd * thresholds["delay_pct"] / 100.0
    lower = vdd * thresholds["slew_lower_pct"] / 100.0
    upper = vdd * thresholds["slew_upper_pct"] / 100.0
    step = run["step_ps"] * 1e-12
    edge_at = run["start_ns"] * 1e-9
    first = vector[pin]
    pin_first = "rise" if first == 0 else "fall"

    lines = header(title, corner, netlist, register_options(run, run["options"]))
    lines.append(".param ramp=1e-10 load=1e-15 half=1e-9")
    for name in inputs:
        points = [("0", vector[name])]
        if name == pin:
            points += [("%g" % edge_at, first), ("{%g+ramp}" % edge_at, 1 - first), ("{%g+half}" % edge_at, 1 - first),
                       ("{%g+half+ramp}" % edge_at, first)]
        lines.append(level_source("in_" + name, name, points, vdd))
    lines.append(instance(cell, ports))
    lines += ["cload_%s %s 0 {load}" % (output, output) for output in outputs]
    lines += nodeset(held, vdd)
    lines += [".control", "set noaskquit"]
    fields = sequence_fields(outputs, switched)

    for row, slew in enumerate(grid["slews_ns"]):
        for column, load in enumerate(grid["loads_pf"]):
            half = half_period(run, thresholds, slew, load) * 1e-9
            second = edge_at + half
            both = (row, column) == tuple(capacitance)
            stop = second + half if both else second
            lines += grid_point(thresholds, slew, load, half, step, stop)
            for output, level in switched.items():
                direction = "rise" if level else "fall"
                first_level, last_level = (lower, upper) if level else (upper, lower)
                lines += [
                    "meas tran d_%s trig v(%s) val=%g td=%g %s=1 targ v(%s) val=%g td=%g %s=1"
                    % (output, pin, middle, edge_at, pin_first, output, middle, edge_at, direction),
                    "meas tran t_%s trig v(%s) val=%g td=%g %s=1 targ v(%s) val=%g td=%g %s=1"
                    % (output, output, first_level, edge_at, direction, output, last_level, edge_at, direction),
                ]
            lines += [
                "meas tran supply_first integ i(vvdd) from=%g to=%g" % (edge_at, second),
                "meas tran pin_first integ i(vin_%s) from=%g to=%g" % (pin, edge_at, second),
            ]
            for output in outputs:
                for name, at in (("z0", edge_at), ("z1", second)):
                    lines.append("meas tran %s_%s find v(%s) at=%g" % (name, output, output, at))
            lines.append("echo \"point %d %d %s\" >> results.txt"
                         % (row, column, " ".join("$&" + name for name in fields)))
            if both:
                lines.append("meas tran pin_second integ i(vin_%s) from=%g to=%g" % (pin, second, stop))
                lines += ["meas tran %s_%s find v(%s) at=%g" % (RETURN_LEVEL, output, output, stop)
                          for output in outputs]
                lines.append("echo \"return %d %d %s\" >> results.txt"
                             % (row, column, " ".join("$&" + name for name in return_fields(outputs))))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_deck(title, cell, ports, corner, netlist, inputs, outputs, vector, levels, run):
    """The operating point of one register state, with levels, those of
    the outputs that hold, as nodesets. Several states as copies in one
    operating point took ngspice into gmin and source stepping, so each state
    has a deck of its own."""
    vdd = corner.vdd
    lines = header(title, corner, netlist, register_options(run, run["options"]))
    lines += ["vin_%s %s 0 %g" % (name, name, vdd if vector[name] else 0.0) for name in inputs]
    lines.append(instance(cell, ports))
    lines += nodeset(levels, vdd)
    lines += [".control", "set noaskquit", "op", "let supply = -i(vvdd)"]
    lines += ["let out_%s = v(%s)" % (output, output) for output in outputs]
    lines.append("echo \"state 0 $&supply %s\" >> results.txt" % " ".join("$&out_" + output for output in outputs))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Values echoed for each output of every race trial.
RACE_FIELDS = ["end", "high", "low"]


def race_deck(title, cell, ports, corner, netlist, inputs, outputs, vector, held, pin, related, trials, run,
              thresholds):
    """One transient per trial (related slew ns, pin slew ns, load pF, gap
    ns) from the operating point of a state (as in sequence_deck): pin
    moves, and related moves gap later, each gap measured between the edges'
    delay thresholds (a negative gap moves related first). Echoes each
    output's level at the end and its highest and lowest level over the run."""
    vdd = corner.vdd
    share = thresholds["delay_pct"] / 100.0
    step = run["step_ps"] * 1e-12
    start = run["start_ns"] * 1e-9
    lines = header(title, corner, netlist, register_options(run, run["options"]))
    lines.append(".param ramp_pin=1e-10 ramp_related=1e-10 at_pin=1e-9 at_related=1e-9 load=1e-15")
    for name in inputs:
        level = vector[name]
        if name == pin:
            points = [("0", level), ("{at_pin}", level), ("{at_pin+ramp_pin}", 1 - level)]
        elif name == related:
            points = [("0", level), ("{at_related}", level), ("{at_related+ramp_related}", 1 - level)]
        else:
            points = [("0", level)]
        lines.append(level_source("in_" + name, name, points, vdd))
    lines.append(instance(cell, ports))
    lines += ["cload_%s %s 0 {load}" % (output, output) for output in outputs]
    lines += nodeset(held, vdd)
    lines += [".control", "set noaskquit"]
    for number, (related_slew, pin_slew, load, gap) in enumerate(trials):
        ramps = {"pin": ramp_time(thresholds, pin_slew) * 1e-9, "related": ramp_time(thresholds, related_slew) * 1e-9}
        base = start + max(ramps.values())
        centres = {"pin": base + max(0.0, -gap * 1e-9), "related": base + max(0.0, gap * 1e-9)}
        settle = half_period(run, thresholds, max(related_slew, pin_slew), load) * 1e-9
        stop = max(centres.values()) + max(ramps.values()) + settle
        lines += ["alterparam ramp_%s=%g" % (name, ramps[name]) for name in ("pin", "related")]
        lines += ["alterparam at_%s=%g" % (name, centres[name] - share * ramps[name]) for name in ("pin", "related")]
        lines += ["alterparam load=%g" % (load * 1e-12), "reset", "tran %g %g 0 %g" % (step, stop + 10e-12, step)]
        for output in outputs:
            lines += ["meas tran end_%s find v(%s) at=%g" % (output, output, stop),
                      "meas tran high_%s max v(%s) from=0 to=%g" % (output, output, stop),
                      "meas tran low_%s min v(%s) from=0 to=%g" % (output, output, stop)]
        lines.append("echo \"trial %d %s\" >> results.txt"
                     % (number, " ".join("$&%s_%s" % (name, output) for output in outputs for name in RACE_FIELDS)))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- Runs --------------------------------------------------------------------

ERROR = re.compile(r"\berror\b|no such variable|out of interval|failed|aborted|singular", re.I)


def run_deck(folder, deck, label):
    """Runs ngspice on deck in folder and returns the lines of results.txt."""
    os.makedirs(folder, exist_ok=True)
    for name in ("results.txt", "run.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(spiceinit())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    with open(os.path.join(folder, "run.log")) as stream:
        log_lines = stream.read().splitlines()
    if result.returncode != 0:
        raise SpiceError("%s: ngspice exit %d (%s)" % (label, result.returncode, os.path.join(folder, "run.log")))
    for line in log_lines:
        if ERROR.search(line):
            raise SpiceError("%s: ngspice says '%s' (%s)" % (label, line.strip(), os.path.join(folder, "run.log")))
    path = os.path.join(folder, "results.txt")
    if not os.path.exists(path):
        raise SpiceError("%s: ngspice wrote no results (%s)" % (label, os.path.join(folder, "run.log")))
    with open(path) as stream:
        return stream.read().splitlines()


def number(text, label):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError("%s: '%s' is not a number" % (label, text))
    if not math.isfinite(value):
        raise SpiceError("%s: %s is not finite" % (label, text))
    return value


def parse_points(lines, rows, columns, label):
    """results.txt of an arc deck -> {(row, column): {field: value}}."""
    points = {}
    for line in lines:
        parts = line.split()
        if len(parts) != 3 + len(ARC_FIELDS) or parts[0] != "point":
            raise SpiceError("%s: cannot read result line '%s'" % (label, line))
        try:
            key = (int(parts[1]), int(parts[2]))
        except ValueError:
            raise SpiceError("%s: cannot read result line '%s'" % (label, line))
        if key in points or not (0 <= key[0] < rows and 0 <= key[1] < columns):
            raise SpiceError("%s: grid point %d %d is repeated or outside the grid" % ((label,) + key))
        points[key] = {name: number(text, label) for name, text in zip(ARC_FIELDS, parts[3:])}
    if len(points) != rows * columns:
        raise SpiceError("%s: %d of %d grid points were written" % (label, len(points), rows * columns))
    return points


def parse_levels(lines, count, outputs, label):
    """results.txt of a leakage deck -> [(supply current, [output levels])]."""
    found = {}
    for line in lines:
        parts = line.split()
        if len(parts) != 3 + outputs or parts[0] != "state":
            raise SpiceError("%s: cannot read result line '%s'" % (label, line))
        try:
            index = int(parts[1])
        except ValueError:
            raise SpiceError("%s: cannot read result line '%s'" % (label, line))
        if index in found or not 0 <= index < count:
            raise SpiceError("%s: state %d is repeated or unknown" % (label, index))
        found[index] = (number(parts[2], label), [number(part, label) for part in parts[3:]])
    if len(found) != count:
        raise SpiceError("%s: %d of %d states were written" % (label, len(found), count))
    return [found[index] for index in range(count)]


def parse_states(lines, count, label):
    """results.txt of a one-output leakage deck -> [(supply current, output level)]."""
    return [(current, levels[0]) for current, levels in parse_levels(lines, count, 1, label)]


def parse_records(lines, tag, keys, fields, label):
    """Result lines 'tag KEY... VALUE...' -> {key: {field: value}}, each of
    keys (tuples of ints) once."""
    width = len(keys[0]) if keys else 0
    found = {}
    for line in lines:
        parts = line.split()
        if len(parts) != 1 + width + len(fields) or parts[0] != tag:
            raise SpiceError("%s: cannot read result line '%s'" % (label, line))
        try:
            key = tuple(int(part) for part in parts[1:1 + width])
        except ValueError:
            raise SpiceError("%s: cannot read result line '%s'" % (label, line))
        if key in found or key not in keys:
            raise SpiceError("%s: %s %s is repeated or unknown" % (label, tag, " ".join(map(str, key))))
        found[key] = {name: number(text, label) for name, text in zip(fields, parts[1 + width:])}
    if len(found) != len(keys):
        raise SpiceError("%s: %d of %d %ss were written" % (label, len(found), len(keys), tag))
    return found
