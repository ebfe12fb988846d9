# ------------------------------------------------------------------------------
# characterise.py   Liberty of the ONSET cells from ngspice runs
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import lef  # noqa: E402
import liberty  # noqa: E402
import logic  # noqa: E402
import spice  # noqa: E402


class CharError(Exception):
    pass


class Corner:
    def __init__(self, entry):
        self.name = entry["name"]
        self.process = entry["process"]
        self.vdd = float(entry["vdd"])
        self.temp = float(entry["temp"])
        self.params = dict(entry.get("params", {}))


def read_corner(limits, name):
    with open(limits, "rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    for entry in entries:
        if entry.get("name") == name:
            return Corner(entry)
    raise CharError("%s has no corner %s" % (limits, name))


def label(cell, corner, what):
    return "%s at %s, %s" % (cell, corner.name, what)


def state_name(state):
    return "_".join("%s%d" % item for item in state.items()) or "none"


# ---- Entries -----------------------------------------------------------------

KEYS = {"logic": {"about", "inputs", "output", "function"},
        "register": {"about", "inputs", "latches"},
        "constant": {"about", "outputs"},
        "physical": {"about", "physical", "filler"}}
LATCH_KEYS = {"output", "enable", "clear", "preset"}


def entry_kind(name, entry, source):
    """logic, register, constant or physical, once the entry of char.toml is whole."""
    where = "%s's entry in %s" % (name, source)
    if not isinstance(entry, dict):
        raise CharError("%s is not a table" % where)
    if not isinstance(entry.get("about"), str) or not entry["about"].strip():
        raise CharError("%s has no about text" % where)
    kind = ("physical" if "physical" in entry else "constant" if "outputs" in entry
            else "register" if "latches" in entry else "logic")
    unknown = sorted(set(entry) - KEYS[kind])
    if unknown:
        raise CharError("%s gives %s, which a %s cell does not take" % (where, ", ".join(unknown), kind))

    if kind == "physical":
        if entry["physical"] is not True or not isinstance(entry.get("filler", False), bool):
            raise CharError("%s: physical must be true and filler true or false" % where)
    elif kind == "constant":
        outputs = entry["outputs"]
        if not isinstance(outputs, dict) or not outputs:
            raise CharError("%s: outputs must be a table of pins" % where)
        for pin, level in outputs.items():
            if level not in ("0", "1"):
                raise CharError("%s: output %s is %r, not \"0\" or \"1\"" % (where, pin, level))
    elif kind == "register":
        inputs, latches = entry.get("inputs"), entry["latches"]
        if not isinstance(inputs, list) or not inputs or not all(isinstance(pin, str) for pin in inputs):
            raise CharError("%s: a register needs its inputs" % where)
        if not isinstance(latches, list) or not latches:
            raise CharError("%s: latches must be a list of tables" % where)
        for latch in latches:
            if not isinstance(latch, dict):
                raise CharError("%s: latches must be a list of tables" % where)
            unknown = sorted(set(latch) - LATCH_KEYS)
            if unknown:
                raise CharError("%s: a latch gives %s, which a latch does not take" % (where, ", ".join(unknown)))
            for key in ("output", "enable", "clear"):
                if not isinstance(latch.get(key), str) or not latch[key].strip():
                    raise CharError("%s: latch %s has no %s" % (where, latch.get("output", "?"), key))
            if "preset" in latch and (not isinstance(latch["preset"], str) or not latch["preset"].strip()):
                raise CharError("%s: latch %s has an empty preset" % (where, latch["output"]))
    else:
        inputs = entry.get("inputs")
        if (not isinstance(inputs, list) or not inputs or not all(isinstance(pin, str) for pin in inputs)
                or not isinstance(entry.get("output"), str) or not isinstance(entry.get("function"), str)):
            raise CharError("%s needs inputs, output and function, or outputs, or physical" % where)
    return kind


# ---- Jobs --------------------------------------------------------------------

class Job:
    def __init__(self, cell, what, folder, deck):
        self.cell, self.what, self.folder, self.deck = cell, what, folder, deck


def run_jobs(jobs, workers, corner):
    """Runs every deck; the first failure stops the pool and the run."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(spice.run_deck, job.folder, job.deck, label(job.cell, corner, job.what)): job
                   for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results[(job.cell, job.what)] = future.result()
            except spice.SpiceError as error:
                for other in futures:
                    other.cancel()
                raise CharError(str(error))
    return results


# ---- Cell --------------------------------------------------------------------

class Cell:
    def __init__(self, name, entry, netlist):
        self.name = name
        self.inputs = list(entry["inputs"])
        self.output = entry["output"]
        self.function = logic.Function(entry["function"], self.inputs)
        self.netlist = netlist
        self.ports = spice.subckt_ports(netlist, name)
        for port in self.inputs + [self.output, "VDD", "VSS"]:
            if port not in self.ports:
                raise CharError("%s's extracted netlist has no port %s" % (name, port))
        self.arcs = {}
        for pin in self.inputs:
            self.arcs[pin] = logic.side_states(self.function, pin)
        self.vectors = list(logic.states(self.inputs))


class ConstantCell:
    """A cell whose outputs are tied to the rails, such as hvtie."""

    def __init__(self, name, entry, netlist):
        self.name = name
        self.outputs = {pin: int(level) for pin, level in entry["outputs"].items()}
        self.netlist = netlist
        self.ports = spice.subckt_ports(netlist, name)
        for port in list(self.outputs) + ["VDD", "VSS"]:
            if port not in self.ports:
                raise CharError("%s's extracted netlist has no port %s" % (name, port))
        others = [port for port in self.ports if port not in self.outputs and port not in ("VDD", "VSS")]
        if others:
            raise CharError("%s's extracted netlist has ports %s, which char.toml does not give as outputs"
                            % (name, " ".join(others)))


def arc_what(pin, state):
    return "arc %s, %s" % (pin, logic.when(state) or "no side input")


def jobs_of(cell, corner, settings, run_folder):
    jobs = []
    base = os.path.join(run_folder, corner.name, cell.name)
    jobs.append(Job(cell.name, "leakage", os.path.join(base, "leakage"),
                    spice.leakage_deck("%s leakage, %s" % (cell.name, corner.name), cell.name, cell.ports, corner,
                                       cell.netlist, cell.inputs, [cell.output], cell.vectors,
                                       settings["run"]["options"])))
    for pin, (side, sense) in cell.arcs.items():
        for state in side:
            out_first = "rise" if sense == "positive" else "fall"
            title = "%s %s, %s, %s" % (cell.name, pin, logic.when(state) or "no side input", corner.name)
            deck = spice.arc_deck(title, cell.name, cell.ports, corner, cell.netlist, pin, state, cell.output,
                                  out_first, settings["grid"], settings["run"], settings["thresholds"])
            jobs.append(Job(cell.name, arc_what(pin, state), os.path.join(base, pin + "_" + state_name(state)), deck))
    return jobs


def constant_jobs(cell, corner, settings, run_folder):
    folder = os.path.join(run_folder, corner.name, cell.name, "leakage")
    deck = spice.leakage_deck("%s leakage, %s" % (cell.name, corner.name), cell.name, cell.ports, corner, cell.netlist,
                              [], list(cell.outputs), [{}], settings["run"]["options"])
    return [Job(cell.name, "leakage", folder, deck)]


def constant_entry(cell, corner, lines, settings, area):
    """Liberty entry of a constant cell, once each output sits at its rail."""
    what = label(cell.name, corner, "leakage")
    (current, levels), = spice.parse_levels(lines, 1, len(cell.outputs), what)
    settled = corner.vdd * settings["run"]["settled_pct"] / 100.0
    for (pin, level), found in zip(cell.outputs.items(), levels):
        expected = corner.vdd if level else 0.0
        if abs(found - expected) > settled:
            raise CharError("%s: %s is %.4g V, not %g V" % (what, pin, found, expected))

    # A state with no off device between the rails draws only the solver's
    # rounding, of either sign, so a current within the floor is written as 0.
    floor = settings["run"]["leakage_floor_a"]
    if current < -floor:
        raise CharError("%s: supply current %.4g A is negative beyond the floor of %g A" % (what, current, floor))
    power = current * corner.vdd if current > floor else 0.0
    return {"name": cell.name, "area": area, "constant": True, "leakage": power * 1e12,
            "outputs": [{"name": pin, "function": str(level)} for pin, level in cell.outputs.items()]}


def leakage_of(cell, corner, lines, settled_pct):
    what = label(cell.name, corner, "leakage")
    found = spice.parse_states(lines, len(cell.vectors), what)
    powers = []
    for vector, (current, level) in zip(cell.vectors, found):
        expected = corner.vdd if cell.function.value(vector) else 0.0
        if abs(level - expected) > corner.vdd * settled_pct / 100.0:
            raise CharError("%s: %s is %.4g V with %s, not %g V" % (what, cell.output, level, logic.when(vector),
                                                                     expected))
        if current <= 0:
            raise CharError("%s: supply current %.4g A with %s is not positive" % (what, current, logic.when(vector)))
        powers.append(current * corner.vdd)
    return powers


def arc_tables(cell, corner, pin, side, sense, results, powers, settings):
    """Per side state: rise and fall tables of delay, slew and energy, and the
    pin charge of each input edge, in Liberty units (ns, pJ, pF)."""
    grid, run = settings["grid"], settings["run"]
    rows, columns = len(grid["slews_ns"]), len(grid["loads_pf"])
    settled = corner.vdd * run["settled_pct"] / 100.0
    vdd = corner.vdd
    out_first = "rise" if sense == "positive" else "fall"
    tables = []
    for state in side:
        what = label(cell.name, corner, arc_what(pin, state))
        points = spice.parse_points(results[(cell.name, arc_what(pin, state))], rows, columns, what)
        high = dict(state, **{pin: 1})
        low = dict(state, **{pin: 0})
        power_high = powers[cell.vectors.index(high)]
        power_low = powers[cell.vectors.index(low)]
        level_low = vdd if cell.function.value(low) else 0.0
        level_high = vdd - level_low
        table = {name: [[None] * columns for _ in range(rows)]
                 for name in ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition",
                              "fall_power", "rise_capacitance", "fall_capacitance")}
        for (row, column), point in points.items():
            slew, load = grid["slews_ns"][row], grid["loads_pf"][column] * 1e-12
            half = spice.half_period(run, settings["thresholds"], slew, grid["loads_pf"][column]) * 1e-9
            for name, expected in (("z0", level_low), ("z1", level_high), ("z2", level_low)):
                if abs(point[name] - expected) > settled:
                    raise CharError("%s: %s is %.4g V at %s of grid point %d %d, not settled at %g V"
                                    % (what, cell.output, point[name], name, row, column, expected))
            for name in ("t1", "t2"):
                if point[name] <= 0:
                    raise CharError("%s: slew %s at grid point %d %d is not positive" % (what, name, row, column))
            first = -vdd * point["q1"] - power_high * half - (load * vdd * vdd if out_first == "rise" else 0.0)
            second = -vdd * point["q2"] - power_low * half - (load * vdd * vdd if out_first == "fall" else 0.0)
            edges = {out_first: (point["d1"], point["t1"], first),
                     ("fall" if out_first == "rise" else "rise"): (point["d2"], point["t2"], second)}
            for edge, (delay, transition, energy) in edges.items():
                table["cell_" + edge][row][column] = delay * 1e9
                table[edge + "_transition"][row][column] = transition * 1e9
                table[edge + "_power"][row][column] = energy * 1e12
            table["rise_capacitance"][row][column] = -point["c1"] / vdd * 1e12
            table["fall_capacitance"][row][column] = point["c2"] / vdd * 1e12
        tables.append(table)
    return tables


def timing_of(cell, pin, sense, tables, settings):
    capacitance = settings["capacitance"]
    timing = {"related_pin": pin, "sense": sense + "_unate"}
    picked = {}
    # The delay and the energy come from the side state with the slowest
    # delay, and the slew from the state with the slowest slew, which can be
    # another one, so that the next stage is never given too sharp an edge.
    for edge in ("rise", "fall"):
        chosen = logic.pick_slowest([table["cell_" + edge] for table in tables])
        slowest_slew = logic.pick_slowest([table[edge + "_transition"] for table in tables])
        picked[edge] = chosen
        for name, by in (("cell_" + edge, chosen), (edge + "_transition", slowest_slew), (edge + "_power", chosen)):
            timing[name] = [[tables[by[row][column]][name][row][column] for column in range(len(by[row]))]
                            for row in range(len(by))]
    row, column = capacitance["slew_index"], capacitance["load_index"]
    state = tables[picked["rise"][row][column]]
    pin_caps = {"rise_capacitance": state["rise_capacitance"][row][column],
                "fall_capacitance": state["fall_capacitance"][row][column]}
    return timing, pin_caps


def characterise(cell, corner, results, settings, area):
    powers = leakage_of(cell, corner, results[(cell.name, "leakage")], settings["run"]["settled_pct"])
    entry = {"name": cell.name, "area": area, "inputs": [], "timing": [],
             "output": {"name": cell.output, "function": cell.function.text,
                        "max_capacitance": max(settings["grid"]["loads_pf"])},
             "leakage": [(logic.when(vector), power * 1e12) for vector, power in zip(cell.vectors, powers)]}
    for pin, (side, sense) in cell.arcs.items():
        tables = arc_tables(cell, corner, pin, side, sense, results, powers, settings)
        timing, caps = timing_of(cell, pin, sense, tables, settings)
        entry["timing"].append(timing)
        caps["capacitance"] = (caps["rise_capacitance"] + caps["fall_capacitance"]) / 2
        caps["name"] = pin
        caps["max_transition"] = max(settings["grid"]["slews_ns"])
        entry["inputs"].append(caps)
    return entry


# ---- Registers ---------------------------------------------------------------

class RegisterCell:
    """A cell of latch rails, such as hvreg_null_x1."""

    def __init__(self, name, entry, netlist):
        self.name = name
        self.inputs = list(entry["inputs"])
        self.register = logic.Register(self.inputs, [
            logic.Rail(latch["output"], latch["enable"], latch["clear"], latch.get("preset"), self.inputs)
            for latch in entry["latches"]])
        self.outputs = self.register.outputs
        self.netlist = netlist
        self.ports = spice.subckt_ports(netlist, name)
        for port in self.inputs + self.outputs + ["VDD", "VSS"]:
            if port not in self.ports:
                raise CharError("%s's extracted netlist has no port %s" % (name, port))
        others = [port for port in self.ports if port not in self.inputs + self.outputs + ["VDD", "VSS"]]
        if others:
            raise CharError("%s's extracted netlist has ports %s, which char.toml does not give"
                            % (name, " ".join(others)))
        self.paths = self.register.states()
        self.states = list(self.paths)
        self.changes = self.register.changes()
        self.races = self.register.races()

    def levels(self, state):
        return dict(zip(self.outputs, state[1]))

    def held(self, state):
        """The levels of the outputs whose rails hold in state."""
        vector = self.vector(state)
        return {rail.output: level for rail, level in zip(self.register.rails, state[1])
                if rail.control(vector) == "hold"}

    def vector(self, state):
        return dict(zip(self.inputs, state[0]))


def change_what(cell, pin, start):
    edge = "rise" if start[0][cell.inputs.index(pin)] == 0 else "fall"
    return "arc %s %s, from %s" % (pin, edge, cell.register.when(start))


def change_folder(cell, pin, start):
    levels = list(zip(cell.inputs, start[0])) + list(zip(cell.outputs, start[1]))
    return pin + "_" + "_".join("%s%d" % item for item in levels)


def leakage_what(cell, state):
    return "leakage, " + cell.register.when(state)


def register_jobs(cell, corner, settings, run_folder):
    """(the leakage runs of every state, the runs of every change)."""
    base = os.path.join(run_folder, corner.name, cell.name)
    states, jobs = [], []
    for state in cell.states:
        deck = spice.state_deck("%s %s, %s" % (cell.name, leakage_what(cell, state), corner.name), cell.name,
                                cell.ports, corner, cell.netlist, cell.inputs, cell.outputs, cell.vector(state),
                                cell.held(state), settings["run"])
        folder = os.path.join(base, "leakage", change_folder(cell, "state", state))
        states.append(Job(cell.name, leakage_what(cell, state), folder, deck))
    for pin, start, end, switched in cell.changes:
        title = "%s %s, %s" % (cell.name, change_what(cell, pin, start), corner.name)
        point = settings["capacitance"]["slew_index"], settings["capacitance"]["load_index"]
        deck = spice.sequence_deck(title, cell.name, cell.ports, corner, cell.netlist, cell.inputs, cell.outputs,
                                   cell.vector(start), cell.held(start), pin, switched, settings["grid"],
                                   settings["run"], settings["thresholds"], point)
        jobs.append(Job(cell.name, change_what(cell, pin, start), os.path.join(base, change_folder(cell, pin, start)),
                        deck))
    return states, jobs


def register_leakage(cell, corner, results, settled_pct):
    """{state: supply power (W)}, once every output sits at its stored level."""
    powers = {}
    for state in cell.states:
        what = label(cell.name, corner, leakage_what(cell, state))
        (current, levels), = spice.parse_levels(results[(cell.name, leakage_what(cell, state))], 1,
                                                len(cell.outputs), what)
        for output, stored, level in zip(cell.outputs, state[1], levels):
            expected = corner.vdd if stored else 0.0
            if abs(level - expected) > corner.vdd * settled_pct / 100.0:
                raise CharError("%s: %s is %.4g V, not %g V" % (what, output, level, expected))
        if current <= 0:
            raise CharError("%s: supply current %.4g A is not positive" % (what, current))
        powers[state] = current * corner.vdd
    return powers


def change_tables(cell, corner, change, lines, powers, settings):
    """({output: {delay, transition, energy}} of one change as tables over
    the grid, {rise, fall: the pin's capacitance at the capacitance point}),
    in Liberty units."""
    pin, start, end, switched = change
    grid, run = settings["grid"], settings["run"]
    rows, columns = len(grid["slews_ns"]), len(grid["loads_pf"])
    what = label(cell.name, corner, change_what(cell, pin, start))
    point_lines = [line for line in lines if not line.startswith("return ")]
    points = spice.parse_records(point_lines, "point", [(row, column) for row in range(rows)
                                                        for column in range(columns)],
                                 spice.sequence_fields(cell.outputs, switched), what)
    capacitance = (settings["capacitance"]["slew_index"], settings["capacitance"]["load_index"])
    back = spice.parse_records([line for line in lines if line.startswith("return ")], "return", [capacitance],
                               spice.return_fields(cell.outputs), what)[capacitance]
    settled = corner.vdd * run["settled_pct"] / 100.0
    vdd = corner.vdd

    def check(value, level, name, row, column, output):
        if abs(value - (vdd if level else 0.0)) > settled:
            raise CharError("%s: %s is %.4g V at %s of grid point %d %d, not settled at %g V"
                            % (what, output, value, name, row, column, vdd if level else 0.0))

    returned = cell.register.move(end, pin)
    for output, level in zip(cell.outputs, returned[1]):
        check(back["%s_%s" % (spice.RETURN_LEVEL, output)], level, spice.RETURN_LEVEL, *capacitance, output)
    tables = {output: {name: [[None] * columns for _ in range(rows)] for name in ("delay", "transition", "energy")}
              for output in switched}
    for (row, column), point in points.items():
        slew, load = grid["slews_ns"][row], grid["loads_pf"][column] * 1e-12
        for output, stored in zip(cell.outputs, zip(start[1], end[1])):
            for name, level in zip(spice.LEVEL_FIELDS, stored):
                check(point["%s_%s" % (name, output)], level, name, row, column, output)
        half = spice.half_period(run, settings["thresholds"], slew, grid["loads_pf"][column]) * 1e-9
        rising = sum(1 for level in switched.values() if level)
        energy = -vdd * point["supply_first"] - powers[end] * half - rising * load * vdd * vdd
        for output in switched:
            if point["t_" + output] <= 0:
                raise CharError("%s: slew of %s at grid point %d %d is not positive" % (what, output, row, column))
            tables[output]["delay"][row][column] = point["d_" + output] * 1e9
            tables[output]["transition"][row][column] = point["t_" + output] * 1e9
            tables[output]["energy"][row][column] = energy * 1e12
    first_rises = start[0][cell.inputs.index(pin)] == 0
    first = points[capacitance]["pin_first"] / vdd * 1e12
    second = back["pin_second"] / vdd * 1e12
    charges = {"rise": -first, "fall": second} if first_rises else {"rise": -second, "fall": first}
    return tables, charges


def register_arcs(cell, tables):
    """Timing groups of a register: one per pin, output, Liberty type and
    sense, each with the tables of its output edge. The delay table takes the
    slowest start at each grid point and the slew table the largest slew. The
    energy is the mean over the starts where this output alone switches, so
    that two outputs switched at once are not counted twice. It depends on the
    start far more than the delay does: whether the inner node of the rail
    recharges after a clear doubled it on hvreg_data_x1."""
    keys = {}
    for number, (pin, start, end, switched) in enumerate(cell.changes):
        for output, level in switched.items():
            kind = cell.register.kind(pin, start, end, output)
            rising = end[0][cell.inputs.index(pin)] == 1
            sense = None if kind.endswith("_edge") else "positive" if rising == bool(level) else "negative"
            key = (pin, output, "rise" if level else "fall")
            if key in keys and keys[key][:2] != (kind, sense):
                raise CharError("%s: %s makes %s %s as %s and as %s" % (cell.name, pin, output, key[2],
                                                                        keys[key][0], kind))
            keys.setdefault(key, (kind, sense, []))[2].append(number)
    groups = {}
    for (pin, output, edge), (kind, sense, numbers) in keys.items():
        delays = [tables[number][0][output]["delay"] for number in numbers]
        slews = [tables[number][0][output]["transition"] for number in numbers]
        alone = [number for number in numbers if len(cell.changes[number][3]) == 1] or numbers
        energies = [tables[number][0][output]["energy"] for number in alone]
        chosen = logic.pick_slowest(delays)
        largest = logic.pick_slowest(slews)
        group = groups.setdefault((pin, output, kind, sense), {
            "related_pin": pin, "pin": output, "type": kind,
            "sense": sense + "_unate" if sense else None})
        group["cell_" + edge] = [[delays[chosen[row][column]][row][column] for column in range(len(chosen[row]))]
                                 for row in range(len(chosen))]
        group[edge + "_transition"] = [[slews[largest[row][column]][row][column]
                                        for column in range(len(largest[row]))] for row in range(len(largest))]
        group[edge + "_power"] = [[sum(energy[row][column] for energy in energies) / len(energies)
                                   for column in range(len(chosen[row]))] for row in range(len(chosen))]
    order = {pin: index for index, pin in enumerate(cell.inputs)}
    return sorted(groups.values(), key=lambda group: (cell.outputs.index(group["pin"]), order[group["related_pin"]],
                                                      group["type"]))


def register_capacitance(cell, tables, settings):
    """Each input's rise and fall capacitance, the mean over every change of
    that pin at the capacitance grid point."""
    pins = []
    for pin in cell.inputs:
        charges = [tables[number][1] for number, change in enumerate(cell.changes) if change[0] == pin]
        if not charges:
            raise CharError("%s: %s switches no output, so it has no arc" % (cell.name, pin))
        found = {"name": pin, "max_transition": max(settings["grid"]["slews_ns"])}
        for edge in ("rise", "fall"):
            values = [charge[edge] for charge in charges]
            found[edge + "_capacitance"] = sum(values) / len(values)
        found["capacitance"] = (found["rise_capacitance"] + found["fall_capacitance"]) / 2
        pins.append(found)
    return pins


# ---- Constraints ---------------------------------------------------------------

class Race:
    """Recovery and removal of one race from one start, found by bisection of
    the gap at every point of the constraint grid. The gap runs from pin's
    edge to related's, between their delay thresholds: recovery holds above
    its bound and removal below its own, and the two bounds nearly meet,
    since both orders settle the same latch."""

    def __init__(self, cell, race, corner, settings):
        self.cell, self.corner = cell, corner
        self.output, self.pin, self.related, self.start, self.orders = race
        self.settings = settings
        grid = settings["constraint"]
        self.points = [(row, column, depth) for row in range(len(grid["slews_ns"]))
                       for column in range(len(grid["slews_ns"])) for depth in range(len(grid["loads_pf"]))]
        self.bounds = {point: {"recovery": [None, None], "removal": [None, None]} for point in self.points}
        self.tried = {point: {} for point in self.points}
        self.rounds = 0

    def what(self):
        return "recovery and removal of %s against %s to %s, from %s" % (self.pin, self.related, self.output,
                                                                         self.cell.register.when(self.start))

    def folder(self):
        return "race_%s_%s_%s" % (self.pin, self.related, change_folder(self.cell, self.pin, self.start)[
            len(self.pin) + 1:])

    def slews(self, point):
        grid = self.settings["constraint"]
        return grid["slews_ns"][point[0]], grid["slews_ns"][point[1]], grid["loads_pf"][point[2]]

    def opening(self, point):
        """A first bracket about zero, a share of both ramps wide on each side
        and wider above with the load. An end that turns out to lie inside the
        bound is moved out a step further each round."""
        related, pin, load = self.slews(point)
        grid, thresholds = self.settings["constraint"], self.settings["thresholds"]
        ramps = spice.ramp_time(thresholds, related) + spice.ramp_time(thresholds, pin)
        width = grid["bracket_ns"] + grid["bracket_ramp_share"] * ramps
        return [-width, width + grid["bracket_ns_per_pf"] * load]

    def wanted(self, point):
        """Gaps (ns) still to try at point: each unknown end of a bracket, a
        step further out each round, or the middle of a bracket wider than the
        resolution."""
        resolution = self.settings["constraint"]["resolution_ps"] * 1e-3
        if not self.tried[point]:
            return self.opening(point)
        gaps = []
        low, high = self.opening(point)
        reach = (high - low) * 2 ** self.rounds
        for kind in ("recovery", "removal"):
            fails, works = self.bounds[point][kind] if kind == "recovery" else self.bounds[point][kind][::-1]
            if fails is None:
                gaps.append(works - reach if kind == "recovery" else works + reach)
            elif works is None:
                gaps.append(fails + reach if kind == "recovery" else fails - reach)
            elif abs(works - fails) > resolution:
                gaps.append((works + fails) / 2)
        unique = []
        for gap in gaps:
            if all(abs(gap - other) > 1e-9 for other in unique):
                unique.append(gap)
        return unique

    def works(self, order, result):
        """As signoff's arcs check judges a constraint: each output ends within
        30% of the swing of its level, and one that should stand moves by less
        than half of it."""
        vdd = self.corner.vdd
        for output, (before, between, after) in zip(self.cell.outputs, self.orders[order]):
            end, high, low = (result["%s_%s" % (name, output)] for name in spice.RACE_FIELDS)
            away = (vdd - end) / vdd if after else end / vdd
            if away >= 0.3:
                return False
            if before == between == after and ((vdd - low) / vdd if after else high / vdd) >= 0.5:
                return False
        return True

    def record(self, point, gap, result):
        what = label(self.cell.name, self.corner, self.what())
        self.tried[point][gap] = result
        for kind in ("recovery", "removal"):
            holds = self.works(kind, result)
            bounds = self.bounds[point][kind]
            # recovery: [largest gap that fails, least that works]; removal:
            # [largest gap that works, least that fails]
            index = (1 if holds else 0) if kind == "recovery" else (0 if holds else 1)
            if bounds[index] is None or (gap < bounds[index] if index else gap > bounds[index]):
                bounds[index] = gap
            if None not in bounds and bounds[0] >= bounds[1]:
                raise CharError("%s: the %s does not change once with the gap at grid point %d %d %d (%.4g ns)"
                                % (what, kind, point[0], point[1], point[2], gap))

    def open_points(self):
        return [point for point in self.points if self.wanted(point)]

    def limit(self, point):
        """(recovery, removal) in ns: the least gap found to work in each
        order, plus the margin."""
        margin = self.settings["constraint"]["margin_ps"] * 1e-3
        bounds = self.bounds[point]
        if None in bounds["recovery"] or None in bounds["removal"]:
            raise CharError("%s: no bracket at grid point %d %d %d" % (label(self.cell.name, self.corner, self.what()),
                                                                       *point))
        return bounds["recovery"][1] + margin, -bounds["removal"][0] + margin


def race_starts(cell):
    """One start of each race of pin against related to output: the one in
    which the fewest other rails' enables are high, as the other rail of a
    dual-rail bit is low while this one holds DATA. Each start costs a
    bisection of every grid point, and where both starts of a race were
    bisected on the CDL, the other rail's enable moved the bounds by at most
    0.55 ps, under the margin."""
    chosen = {}
    for race in cell.races:
        output, pin, related, start, orders = race
        vector = cell.vector(start)
        others = sum(1 for rail in cell.register.rails if rail.output != output and rail.enable.value(vector))
        key = (output, pin, related)
        if key not in chosen or others < chosen[key][0]:
            chosen[key] = (others, race)
    return [race for _, race in chosen.values()]


def race_jobs(races, round_number, corner, settings, run_folder, parts):
    """The decks of one round, each race's trials split into up to parts
    decks so that the workers stay busy, and {job: (race, its trials)}."""
    jobs, trials = [], {}
    run = dict(settings["run"], options=settings["constraint"]["options"])
    for race in races:
        wanted = [(point, gap) for point in race.open_points() for gap in race.wanted(point)]
        cell = race.cell
        size = -(-len(wanted) // parts) if wanted else 1
        for part, first in enumerate(range(0, len(wanted), size)):
            chosen = wanted[first:first + size]
            what = "%s, part %d" % (race.what(), part)
            deck = spice.race_deck("%s %s, %s" % (cell.name, what, corner.name), cell.name, cell.ports, corner,
                                   cell.netlist, cell.inputs, cell.outputs, cell.vector(race.start),
                                   cell.held(race.start), race.pin, race.related,
                                   [race.slews(point) + (gap,) for point, gap in chosen], run, settings["thresholds"])
            folder = os.path.join(run_folder, corner.name, cell.name, race.folder(),
                                  "round_%02d_part_%d" % (round_number, part))
            job = Job(cell.name, what, folder, deck)
            jobs.append(job)
            trials[job] = (race, chosen)
    return jobs, trials


def bisect(races, corner, settings, run_folder, workers):
    """Rounds of race decks, each round every open point of every race at
    once, until every bracket is within the resolution."""
    most = settings["constraint"]["most_rounds"]
    for round_number in range(most + 1):
        jobs, trials = race_jobs(races, round_number, corner, settings, run_folder, workers)
        if not jobs:
            return
        if round_number == most:
            race = trials[jobs[0]][0]
            raise CharError("%s: still open after %d rounds" % (label(race.cell.name, corner, race.what()), most))
        results = run_jobs(jobs, workers, corner)
        for job in jobs:
            race, chosen = trials[job]
            found = spice.parse_records(results[(job.cell, job.what)], "trial",
                                        [(number,) for number in range(len(chosen))],
                                        ["%s_%s" % (name, output) for output in race.cell.outputs
                                         for name in spice.RACE_FIELDS], label(job.cell, corner, job.what))
            for number, (point, gap) in enumerate(chosen):
                race.record(point, gap, found[(number,)])
        for race in {trials[job][0] for job in jobs}:
            race.rounds += 1


def register_constraints(cell, races, settings):
    """Recovery and removal tables of each race, the largest over the starts
    bisected."""
    grid = settings["constraint"]
    entries = {}
    for race in races:
        closing = "falling" if race.start[0][cell.inputs.index(race.related)] else "rising"
        edge = "fall" if race.start[0][cell.inputs.index(race.pin)] else "rise"
        for number, kind in enumerate(("recovery", "removal")):
            key = (race.pin, race.related, race.output, kind)
            entry = entries.setdefault(key, {
                "pin": race.pin, "related_pin": race.related, "related_output": race.output,
                "type": "%s_%s" % (kind, closing), "edge": edge,
                "values": [[[None] * len(grid["loads_pf"]) for _ in grid["slews_ns"]] for _ in grid["slews_ns"]]})
            for point in race.points:
                value = race.limit(point)[number]
                row, column, depth = point
                old = entry["values"][row][column][depth]
                entry["values"][row][column][depth] = value if old is None else max(old, value)
    order = {pin: index for index, pin in enumerate(cell.inputs)}
    return sorted(entries.values(), key=lambda entry: (order[entry["pin"]], order[entry["related_pin"]],
                                                       entry["type"]))


def register_entry(cell, corner, results, powers, settings, area):
    """A register's Liberty entry but for its constraints, which come later."""
    tables = [change_tables(cell, corner, change, results[(cell.name, change_what(cell, change[0], change[1]))],
                            powers, settings) for change in cell.changes]
    latches = [{"variable": "I" + rail.output, "inverse": "I" + rail.output + "N", "enable": rail.enable.text,
                "data": "1", "clear": rail.effective_clear(), "preset": rail.preset.text if rail.preset else None}
               for rail in cell.register.rails]
    return {"name": cell.name, "area": area, "inputs": register_capacitance(cell, tables, settings),
            "latches": latches,
            "outputs": [{"name": output, "function": "I" + output,
                         "max_capacitance": max(settings["grid"]["loads_pf"])} for output in cell.outputs],
            "timing": register_arcs(cell, tables),
            "leakage": [(cell.register.when(state), powers[state] * 1e12) for state in cell.states]}


# ---- Main --------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty of the ONSET cells from ngspice runs")
    parser.add_argument("--corner", required=True, help="corner name in the limits file")
    parser.add_argument("--limits", default="signoff/onset.limits.toml")
    parser.add_argument("--settings", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "char.toml"))
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--lef", default="build/lef", help="folder of the cells' LEF")
    parser.add_argument("--run", default="build/char", help="run folder; one subfolder per ngspice run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--liberty", required=True, help="Liberty file to write")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.settings, "rb") as stream:
            settings = tomllib.load(stream)
        corner = read_corner(arguments.limits, arguments.corner)
        cells, registers, constants, physical, jobs, states = [], [], [], [], [], []
        for name in arguments.cells:
            entry = settings["cell"].get(name)
            if entry is None:
                raise CharError("%s has no entry in %s" % (name, arguments.settings))
            kind = entry_kind(name, entry, arguments.settings)
            width, height = lef.size(os.path.join(arguments.lef, name + ".lef"), name)
            area = round(width * height, 4)
            netlist = os.path.join(arguments.extracted, name + ".spice")
            if kind == "physical":
                physical.append({"name": name, "area": area, "physical": True, "filler": entry.get("filler", False)})
            elif kind == "constant":
                cell = ConstantCell(name, entry, netlist)
                constants.append((cell, area))
                jobs += constant_jobs(cell, corner, settings, arguments.run)
            elif kind == "register":
                cell = RegisterCell(name, entry, netlist)
                registers.append((cell, area))
                found = register_jobs(cell, corner, settings, arguments.run)
                states += found[0]
                jobs += found[1]
            else:
                cell = Cell(name, entry, netlist)
                cells.append((cell, area))
                jobs += jobs_of(cell, corner, settings, arguments.run)
        print("%s: %d ngspice runs, %d at a time" % (corner.name, len(states) + len(jobs), arguments.jobs), flush=True)
        # A register's states come first, so that a rail that does not hold
        # stops the run before its transients.
        results = run_jobs(states, arguments.jobs, corner)
        powers = {cell.name: register_leakage(cell, corner, results, settings["run"]["settled_pct"])
                  for cell, _ in registers}
        results.update(run_jobs(jobs, arguments.jobs, corner))
        entries = [characterise(cell, corner, results, settings, area) for cell, area in cells]
        sequential = [(cell, register_entry(cell, corner, results, powers[cell.name], settings, area))
                      for cell, area in registers]
        races = {cell.name: [Race(cell, race, corner, settings) for race in race_starts(cell)]
                 for cell, _ in registers}
        if registers:
            print("%s: recovery and removal of %d races" % (corner.name, sum(map(len, races.values()))), flush=True)
            bisect([race for found in races.values() for race in found], corner, settings, arguments.run,
                   arguments.jobs)
        for cell, entry in sequential:
            entry["constraints"] = register_constraints(cell, races[cell.name], settings)
            entries.append(entry)
        entries += [constant_entry(cell, corner, results[(cell.name, "leakage")], settings, area)
                    for cell, area in constants]
        by_name = {entry["name"]: entry for entry in entries + physical}
        library = {"name": "onset_" + corner.name, "corner": corner, "grid": settings["grid"],
                   "thresholds": settings["thresholds"], "cells": [by_name[name] for name in arguments.cells]}
        if registers:
            library["constraint"] = settings["constraint"]
        liberty.write(library, arguments.liberty)
    except (CharError, lef.LefError, logic.LogicError, spice.SpiceError, liberty.LibertyError) as error:
        print("characterise: " + str(error), file=sys.stderr)
        return 1
    print("wrote " + arguments.liberty)
    return 0


if __name__ == "__main__":
    sys.exit(main())
