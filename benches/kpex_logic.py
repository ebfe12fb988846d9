# ------------------------------------------------------------------------------
# kpex_logic.py   klayout-pex netlists against the Verilog models
# ------------------------------------------------------------------------------

import argparse
import collections
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))

import logic  # noqa: E402
import spice  # noqa: E402


class BenchError(Exception):
    pass


MODELS     = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
STEP_NS    = 5.0
RAMP_NS    = 0.1
LOAD_FF    = 10.0
HIGH_SHARE = 0.9
LOW_SHARE  = 0.1
TIME_STEP  = "100p"
POWER_UP_NS = 10.0
VALUES     = ("0", "1", "x", "z")


# ---- Cells -------------------------------------------------------------------

def read_toml(path):
    if not os.path.exists(path):
        raise BenchError("no file " + path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise BenchError("cannot read %s: %s" % (path, error))


def library_cells(config):
    """Cells of a signoff configuration: [library] cells, then [[cell]] names."""
    names = list(config.get("library", {}).get("cells", []))
    for entry in config.get("cell", []):
        if entry.get("name") and entry["name"] not in names:
            names.append(entry["name"])
    if not names:
        raise BenchError("the configuration lists no cell")
    return names


def layouts(config, root):
    """Layout path of each cell of a signoff configuration."""
    default = config.get("library", {}).get("layout")
    found = {name: default for name in library_cells(config)}
    for entry in config.get("cell", []):
        if entry.get("layout"):
            found[entry["name"]] = entry["layout"]
    for name, pattern in found.items():
        if not pattern:
            raise BenchError("the configuration gives %s no layout" % name)
        found[name] = os.path.join(root, pattern.replace("{cell}", name))
    return found


def logic_cells(names, table):
    return [name for name in names if "function" in table.get(name, {})]


def constant_cells(names, table):
    return [name for name in names if "outputs" in table.get(name, {})]


def latch_cells(names, table):
    return [name for name in names if "latches" in table.get(name, {})]


def unchecked(names, table, simulated):
    """Library cells with logic, or with no entry to say otherwise, that
    have no complete run."""
    found = []
    for name in names:
        entry = table.get(name)
        logical = entry is not None and any(key in entry for key in ("function", "outputs", "latches"))
        if entry is None or (not logical and not entry.get("physical")):
            found.append(name)
        elif logical and name not in simulated:
            found.append(name)
    return found


def constant_outputs(name, table):
    outputs = table[name]["outputs"]
    if not isinstance(outputs, dict) or not outputs or any(value not in ("0", "1") for value in outputs.values()):
        raise BenchError("char.toml gives %s outputs that are not constant 0 or 1" % name)
    return outputs


def cell_pins(name, table):
    entry = table[name]
    inputs, output = list(entry.get("inputs", [])), entry.get("output")
    if not inputs or not output:
        raise BenchError("char.toml gives %s a function but no inputs or output" % name)
    return inputs, output


# ---- Netlist preparation -----------------------------------------------------

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[fpnumkgt])?$", re.I)
INNER  = re.compile(r"^\\?\$(\d+)$")


def logical_lines(text, path):
    """Lines with their continuations joined, comments and blanks dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("%s:%d: continuation with no line to continue" % (path, number))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def net_name(token, where):
    if token == "sub!":
        return "VSS"
    match = INNER.match(token)
    if match:
        return "n" + match.group(1)
    if "$" in token or "\\" in token:
        raise BenchError("%s: cannot read net name %s" % (where, token))
    return token


def prepare(text, cell, path="netlist"):
    """A klayout-pex subcircuit made fit for ngspice and a row: inner nets
    renamed, sub! on VSS, every floating PMOS well on VDD and pre_layout=0
    on every device. Returns the text and the ports."""
    ports, devices, capacitors, names = None, [], [], set()
    ended, inner, plain = False, set(), set()

    def net(token, where):
        name = net_name(token, where)
        (inner if INNER.match(token) else plain).add(name)
        return name

    for number, line in logical_lines(text, path):
        where = "%s:%d" % (path, number)
        tokens = line.split()
        head = tokens[0].lower()
        if ended:
            raise BenchError("%s: text after .ends" % where)
        if head == ".subckt":
            if ports is not None:
                raise BenchError("%s: a second .subckt" % where)
            if len(tokens) < 2 or tokens[1] != cell:
                raise BenchError("%s: subcircuit %s where %s is expected" % (where, " ".join(tokens[1:2]), cell))
            ports = [net(token, where) for token in tokens[2:] if token != "sub!"]
            continue
        if head == ".ends":
            ended = True
            continue
        if ports is None:
            raise BenchError("%s: '%s' before .subckt" % (where, line))
        name = tokens[0].replace("$", "")
        if name.lower() in names:
            raise BenchError("%s: element %s is named twice" % (where, name))
        names.add(name.lower())
        if head.startswith("x"):
            split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
            if split != 6:
                raise BenchError("%s: a transistor needs four nets and a model: '%s'" % (where, line))
            model = tokens[5]
            if model not in MODELS:
                raise BenchError("%s: unknown device model %s" % (where, model))
            parameters = []
            for token in tokens[6:]:
                key, _, value = token.partition("=")
                if not key or not NUMBER.match(value):
                    raise BenchError("%s: cannot read parameter '%s'" % (where, token))
                if key.lower() == "pre_layout":
                    raise BenchError("%s: pre_layout is already given" % where)
                parameters.append(token)
            nets = [net(token, where) for token in tokens[1:5]]
            devices.append([name, nets, model, parameters + ["pre_layout=0"]])
        elif head.startswith("c"):
            if len(tokens) != 4 or not NUMBER.match(tokens[3]):
                raise BenchError("%s: cannot read capacitor '%s'" % (where, line))
            capacitors.append([name, [net(tokens[1], where), net(tokens[2], where)], tokens[3]])
        else:
            raise BenchError("%s: cannot read '%s'" % (where, line))
    if ports is None or not ended:
        raise BenchError("%s holds no complete subcircuit %s" % (path, cell))
    if not devices:
        raise BenchError("%s: %s has no transistor" % (path, cell))
    if inner & plain:
        raise BenchError("%s: inner net names %s are taken already" % (path, " ".join(sorted(inner & plain))))
    for rail in ("VDD", "VSS"):
        if rail not in ports:
            raise BenchError("%s: %s has no %s port" % (path, cell, rail))

    # The wells are tied only in hvtap, so each PMOS bulk that is no port
    # is a floating NWell and goes to VDD as in a placed row.
    wells = {nets[3] for _, nets, model, _ in devices if MODELS[model] == "pmos" and nets[3] not in ports}
    for name, nets, model, _ in devices:
        if set(nets[:3]) & wells:
            raise BenchError("%s: well net %s also reaches a terminal of %s"
                             % (path, " ".join(sorted(set(nets[:3]) & wells)), name))
        if MODELS[model] == "nmos" and nets[3] != "VSS":
            raise BenchError("%s: NMOS %s has its bulk on %s, not on the substrate" % (path, name, nets[3]))

    def tied(nets):
        return " ".join("VDD" if node in wells else node for node in nets)

    lines = [".subckt %s %s" % (cell, " ".join(ports))]
    for name, nets, model, parameters in devices:
        lines.append("%s %s %s %s" % (name, tied(nets), model, " ".join(parameters)))
    for name, nets, value in capacitors:
        lines.append("%s %s %s" % (name, tied(nets), value))
    lines.append(".ends %s" % cell)
    return "\n".join(lines) + "\n", ports


def subckt_ports(text, cell, path):
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            return tokens[2:]
    raise BenchError("%s holds no subcircuit %s" % (path, cell))


def subckt_names(text):
    return [line.split()[1] for line in text.splitlines()
            if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"]


# ---- Vectors -----------------------------------------------------------------

def walk(count):
    """States of an Euler circuit through every single-input edge of count
    inputs, from and back to all inputs low. Bit i is input i."""
    remaining = {state: list(range(count)) for state in range(1 << count)}
    stack, circuit = [0], []
    while stack:
        state = stack[-1]
        if remaining[state]:
            stack.append(state ^ (1 << remaining[state].pop(0)))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    if len(circuit) != count * (1 << count) + 1:
        raise BenchError("the walk over %d inputs has %d steps" % (count, len(circuit) - 1))
    return circuit


class Step:
    def __init__(self, index, inputs, before, after):
        changed = [name for position, name in enumerate(inputs) if (before ^ after) >> position & 1]
        if len(changed) != 1:
            raise BenchError("step %d changes %d inputs" % (index, len(changed)))
        self.index = index
        self.pin = changed[0]
        self.rises = bool(after >> inputs.index(self.pin) & 1)
        self.levels = {name: after >> position & 1 for position, name in enumerate(inputs)}
        self.edge_ns = (index + 1) * STEP_NS
        self.sample_ns = (index + 2) * STEP_NS

    def describe(self):
        return "%s %s, inputs %s" % (self.pin, "rises" if self.rises else "falls",
                                     " ".join("%s %d" % item for item in self.levels.items()))


def steps(inputs):
    states = walk(len(inputs))
    return [Step(index, inputs, before, after) for index, (before, after) in enumerate(zip(states, states[1:]))]


# ---- Registers ---------------------------------------------------------------

class Latches:
    """The latch description of a register in char.toml. Each output is set
    while its enable is high, taken to 0 by its clear and to 1 by its preset,
    and held otherwise. A preset wins over a clear, and both over the enable."""

    KEYS = ("output", "enable", "clear", "preset")

    def __init__(self, name, entry):
        self.name = name
        inputs, latches = entry.get("inputs"), entry.get("latches")
        if (not isinstance(inputs, list) or not inputs or not all(isinstance(pin, str) for pin in inputs)
                or len(set(inputs)) != len(inputs)):
            raise BenchError("char.toml gives %s no list of distinct inputs" % name)
        if not isinstance(latches, list) or not latches:
            raise BenchError("char.toml gives %s no list of latches" % name)
        if "function" in entry or "output" in entry:
            raise BenchError("char.toml gives %s latches and a function" % name)
        self.inputs, self.outputs, self.rules, self.enables = list(inputs), [], [], set()
        for latch in latches:
            if not isinstance(latch, dict):
                raise BenchError("char.toml gives %s a latch that is no table" % name)
            unknown = sorted(set(latch) - set(self.KEYS))
            if unknown:
                raise BenchError("char.toml gives a latch of %s the unknown keys %s" % (name, " ".join(unknown)))
            output = latch.get("output")
            if not isinstance(output, str) or not output or output in self.inputs or output in self.outputs:
                raise BenchError("char.toml gives a latch of %s the output %r" % (name, output))
            if "enable" not in latch:
                raise BenchError("char.toml gives %s/%s no enable" % (name, output))
            self.outputs.append(output)
            self.rules.append({key: self.function(latch[key], output, key) for key in self.KEYS[1:] if key in latch})
            self.enables.update(token for token in self.rules[-1]["enable"].tokens if token in self.inputs)

    def function(self, text, output, key):
        if not isinstance(text, str):
            raise BenchError("char.toml gives %s/%s the %s %r" % (self.name, output, key, text))
        try:
            return logic.Function(text, self.inputs)
        except logic.LogicError as error:
            raise BenchError("char.toml, %s/%s %s: %s" % (self.name, output, key, error))

    def levels(self, vector):
        return {name: vector >> position & 1 for position, name in enumerate(self.inputs)}

    def next(self, vector, state):
        """Held levels after the inputs settle at vector; None is unknown."""
        levels, found = self.levels(vector), []
        for rule, held in zip(self.rules, state):
            if "preset" in rule and rule["preset"].value(levels):
                found.append(1)
            elif "clear" in rule and rule["clear"].value(levels):
                found.append(0)
            elif rule["enable"].value(levels):
                found.append(1)
            else:
                found.append(held)
        return tuple(found)

    def edge(self, node, position):
        vector = node[0] ^ (1 << position)
        return vector, self.next(vector, node[1])

    def path(self, start, goal):
        """Shortest list of input positions from start to the first node for
        which goal holds, every input tried in order at each node."""
        before, queue = {start: None}, collections.deque([start])
        while queue:
            node = queue.popleft()
            if goal(node):
                positions = []
                while before[node] is not None:
                    node, position = before[node]
                    positions.append(position)
                return positions[::-1]
            for position in range(len(self.inputs)):
                following = self.edge(node, position)
                if following not in before:
                    before[following] = (node, position)
                    queue.append(following)
        return None

    def reachable(self, start):
        found, queue = {start}, collections.deque([start])
        while queue:
            node = queue.popleft()
            for position in range(len(self.inputs)):
                following = self.edge(node, position)
                if following not in found:
                    found.add(following)
                    queue.append(following)
        return found


class LatchStep(Step):
    """One input edge of a register, with the held levels before and after."""

    def __init__(self, index, latches, before, after):
        Step.__init__(self, index, latches.inputs, before[0], after[0])
        self.outputs, self.node, self.held = latches.outputs, before, after[1]

    def describe(self):
        return "%s, held %s" % (Step.describe(self), held_levels(self.outputs, self.node[1]))


class Sample:
    """One output of a register at the end of one step."""

    def __init__(self, step, output):
        self.step, self.output, self.index = step, output, step.index

    def describe(self):
        return self.step.describe()


def held_levels(outputs, state):
    return " ".join("%s %s" % (output, "X" if held is None else held) for output, held in zip(outputs, state))


def latch_steps(latches):
    """Steps of a register: from all inputs low and every output unknown, the
    shortest way to known levels, then every single-input edge from every
    node (inputs and held levels) that the description reaches. Returns the
    steps and the edges, each a node and an input position."""
    start = (0, (None,) * len(latches.outputs))
    positions = latches.path(start, lambda node: None not in node[1])
    if positions is None:
        raise BenchError("no input sequence takes every output of %s from X to a level" % latches.name)
    node = start
    for position in positions:
        node = latches.edge(node, position)
    edges = {(reached, position) for reached in latches.reachable(node) for position in range(len(latches.inputs))}

    # An edge not yet taken from the node at hand comes first; otherwise the
    # walk goes the shortest way to the nearest node that still has one.
    remaining, nodes = set(edges), [start]
    for position in positions:
        nodes.append(latches.edge(nodes[-1], position))
    while remaining:
        node = nodes[-1]
        free = [position for position in range(len(latches.inputs)) if (node, position) in remaining]
        if free:
            route = free[:1]
        else:
            route = latches.path(node, lambda other: any((other, position) in remaining
                                                         for position in range(len(latches.inputs))))
            if route is None:
                raise BenchError("the walk of %s cannot return to %d of its edges" % (latches.name, len(remaining)))
        for position in route:
            remaining.discard((nodes[-1], position))
            nodes.append(latches.edge(nodes[-1], position))
    sequence = [LatchStep(index, latches, before, after) for index, (before, after) in enumerate(zip(nodes, nodes[1:]))]
    return sequence, edges


def describe_edge(latches, edge):
    (vector, state), position = edge
    levels = latches.levels(vector)
    return "%s %s from inputs %s, held %s" % (latches.inputs[position], "falls" if levels[latches.inputs[position]]
                                              else "rises", " ".join("%s %d" % item for item in levels.items()),
                                              held_levels(latches.outputs, state))


# ---- ngspice -----------------------------------------------------------------

def source(pin, sequence, ramp_ns):
    points, level = ["0 0"], 0
    for step in sequence:
        if step.pin == pin:
            new = 1 if step.rises else 0
            points.append("%.4fn %s" % (step.edge_ns, "{vdd}" if level else "0"))
            points.append("%.4fn %s" % (step.edge_ns + ramp_ns, "{vdd}" if new else "0"))
            level = new
    lines, row = [], "vin_%s %s 0 pwl(" % (pin, pin)
    for point in points:
        if len(row) > 100:
            lines.append(row)
            row = "+"
        row += " " + point
    return lines + [row + ")"]


def spice_deck(cell, header, netlist, ports, inputs, outputs, sequence):
    """Deck of the whole walk. Sample k of step i is numbered i times the
    number of outputs plus k."""
    stop = sequence[-1].sample_ns + STEP_NS / 10
    lines = [
        "* kpex_logic %s" % cell,
        ".include '%s'" % os.path.abspath(header),
        ".include '%s'" % os.path.abspath(netlist),
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
    ]
    for pin in inputs:
        lines += source(pin, sequence, RAMP_NS)
    lines += [
        "xdut %s %s" % (" ".join(ports), cell),
    ]
    lines += ["cload_%s %s 0 %gf" % (output, output, LOAD_FF) for output in outputs]
    lines += [".control", "set noaskquit", "tran %s %.4fn" % (TIME_STEP, stop)]
    for step in sequence:
        for offset, output in enumerate(outputs):
            number = step.index * len(outputs) + offset
            lines += ["meas tran z%d find v(%s) at=%.4fn" % (number, output, step.sample_ns),
                      "echo \"sample %d $&z%d\" >> results.txt" % (number, number)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_samples(lines, count, label):
    """results.txt -> list of count output voltages."""
    found = {}
    for line in lines:
        parts = line.split()
        if len(parts) != 3 or parts[0] != "sample" or not parts[1].isdigit():
            raise BenchError("%s: cannot read result line '%s'" % (label, line))
        index = int(parts[1])
        if index in found or index >= count:
            raise BenchError("%s: sample %d is repeated or unknown" % (label, index))
        try:
            found[index] = spice.number(parts[2], label)
        except spice.SpiceError as error:
            raise BenchError(str(error))
    if len(found) != count:
        raise BenchError("%s: %d of %d samples were written" % (label, len(found), count))
    return [found[index] for index in range(count)]


def level(voltage, vdd):
    if voltage > HIGH_SHARE * vdd:
        return "1"
    if voltage < LOW_SHARE * vdd:
        return "0"
    return "X"


# ---- Icarus ------------------------------------------------------------------

def testbench(cell, inputs, outputs, sequence):
    """Icarus testbench of the walk, its samples numbered as in the deck."""
    events = []
    for step in sequence:
        events.append((round((step.edge_ns + RAMP_NS / 2) * 1000), "%s = 1'b%d;" % (step.pin, step.rises)))
        for offset, output in enumerate(outputs):
            events.append((round(step.sample_ns * 1000), "$display(\"sample %d %%b\", %s);"
                           % (step.index * len(outputs) + offset, output)))
    events.sort(key=lambda event: event[0])
    lines = [
        "`timescale 1ns / 1ps",
        "module kpex_logic_bench;",
        "    reg %s;" % ", ".join("%s = 1'b0" % pin for pin in inputs),
        "    wire %s;" % ", ".join(outputs),
        "    %s dut (%s);" % (cell, ", ".join(".%s(%s)" % (pin, pin) for pin in inputs + outputs)),
        "    initial begin",
    ]
    now = 0
    for time_ps, action in events:
        lines.append("        #%.3f %s" % ((time_ps - now) / 1000.0, action))
        now = time_ps
    lines += ["    end", "endmodule"]
    return "\n".join(lines) + "\n"


def parse_display(lines, count, label):
    """vvp output -> list of count values, each 0, 1, x or z."""
    found = {}
    for line in lines:
        parts = line.split()
        if len(parts) != 3 or parts[0] != "sample" or not parts[1].isdigit() or parts[2] not in VALUES:
            raise BenchError("%s: cannot read Icarus line '%s'" % (label, line))
        index = int(parts[1])
        if index in found or index >= count:
            raise BenchError("%s: sample %d is repeated or unknown" % (label, index))
        found[index] = parts[2]
    if len(found) != count:
        raise BenchError("%s: %d of %d samples were printed" % (label, len(found), count))
    return [found[index] for index in range(count)]


def run_icarus(folder, cell, model, bench, label):
    os.makedirs(folder, exist_ok=True)
    if not os.path.exists(model):
        raise BenchError("%s: no Verilog model %s" % (label, model))
    path = os.path.join(folder, "bench.v")
    with open(path, "w") as stream:
        stream.write(bench)
    with open(os.path.join(folder, "icarus.log"), "w") as log:
        for command in (["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", os.path.abspath(model)],
                        ["vvp", "-n", "bench.vvp"]):
            try:
                result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            except FileNotFoundError:
                raise BenchError("%s: %s is not on PATH" % (label, command[0]))
            log.write(result.stdout + result.stderr)
            if result.returncode != 0 or result.stderr.strip():
                raise BenchError("%s: %s failed (%s)" % (label, command[0], os.path.join(folder, "icarus.log")))
    return result.stdout.splitlines()


# ---- Comparison --------------------------------------------------------------

class Result:
    def __init__(self, label, sequence, voltages, values, vdd):
        self.label, self.sequence, self.voltages, self.values = label, sequence, voltages, values
        self.levels = [level(voltage, vdd) for voltage in voltages]
        self.mismatches = [index for index, (found, model) in enumerate(zip(self.levels, values))
                           if found == "X" or found != model]

    def report(self, output):
        lines = ["%s_steps = %d" % (self.label, len({item.index for item in self.sequence})),
                 "%s_mismatches = %d" % (self.label, len(self.mismatches))]
        for index in self.mismatches:
            item = self.sequence[index]
            name = getattr(item, "output", output)
            lines.append("%s step %d, %s: ngspice %s %.3f V (%s), Verilog %s %s"
                         % (self.label, item.index, item.describe(), name, self.voltages[index],
                            self.levels[index], name, self.values[index]))
        return lines


def compare(label, cell, netlist, ports, inputs, output, header, vdd, model, folder):
    """One cell through the whole walk in ngspice and in Icarus."""
    for pin in inputs + [output]:
        if pin not in ports:
            raise BenchError("%s: the netlist has no port %s" % (label, pin))
    extra = [port for port in ports if port not in inputs + [output, "VDD", "VSS"]]
    if extra:
        raise BenchError("%s: the netlist has ports outside char.toml: %s" % (label, " ".join(extra)))
    sequence = steps(inputs)
    deck = spice_deck(cell, header, netlist, ports, inputs, [output], sequence)
    try:
        found = spice.run_deck(os.path.join(folder, "ngspice"), deck, label)
    except spice.SpiceError as error:
        raise BenchError(str(error))
    voltages = parse_samples(found, len(sequence), label)
    printed = run_icarus(os.path.join(folder, "icarus"), cell, model, testbench(cell, inputs, [output], sequence),
                         label)
    values = parse_display(printed, len(sequence), label)
    return Result(label, sequence, voltages, values, vdd)


class LatchResult(Result):
    """A register's run, with the edges of its description that the run did
    not apply from their held levels and the samples at which the Verilog
    model leaves the description."""

    def __init__(self, label, latches, sequence, edges, voltages, values, vdd):
        samples = [Sample(step, output) for step in sequence for output in latches.outputs]
        Result.__init__(self, label, samples, voltages, values, vdd)
        self.latches, self.edges = latches, edges
        expected = ["x" if held is None else str(held) for step in sequence for held in step.held]
        self.departures = [index for index, (value, wanted) in enumerate(zip(values, expected)) if value != wanted]

        # An edge counts as applied only when ngspice and the model both held
        # the node's levels at the end of the step before it.
        count, applied = len(latches.outputs), set()
        for step in sequence[1:]:
            if None in step.node[1]:
                continue
            before = range((step.index - 1) * count, step.index * count)
            wanted = [str(held) for held in step.node[1]]
            if [self.levels[index] for index in before] == wanted and [values[index] for index in before] == wanted:
                applied.add((step.node, latches.inputs.index(step.pin)))
        self.unapplied = sorted(edges - applied)
        self.unreached = sorted({node for node, _ in edges} - {node for node, _ in applied})

    def report(self, output=""):
        lines = Result.report(self, output)
        lines.insert(2, "%s_unapplied = %d" % (self.label, len(self.unapplied)))
        for node in self.unreached:
            lines.append("%s never held %s at inputs %s" % (self.label, held_levels(self.latches.outputs, node[1]),
                         " ".join("%s %d" % item for item in self.latches.levels(node[0]).items())))
        for edge in self.unapplied:
            lines.append("%s did not apply %s" % (self.label, describe_edge(self.latches, edge)))
        return lines

    def check_model(self):
        """The Verilog model must follow char.toml's latch description."""
        if self.departures:
            index = self.departures[0]
            sample = self.sequence[index]
            raise BenchError("%s: after step %d, %s, the Verilog model gives %s = %s, char.toml's latches %s"
                             % (self.label, sample.index, sample.describe(), sample.output, self.values[index],
                                sample.step.held[sample.step.outputs.index(sample.output)]))


def compare_latches(label, cell, netlist, ports, latches, header, vdd, model, folder):
    """One register along its walk in ngspice and in Icarus."""
    inputs, outputs = latches.inputs, latches.outputs
    for pin in inputs + outputs:
        if pin not in ports:
            raise BenchError("%s: the netlist has no port %s" % (label, pin))
    extra = [port for port in ports if port not in inputs + outputs + ["VDD", "VSS"]]
    if extra:
        raise BenchError("%s: the netlist has ports outside char.toml: %s" % (label, " ".join(extra)))
    sequence, edges = latch_steps(latches)
    count = len(sequence) * len(outputs)
    try:
        found = spice.run_deck(os.path.join(folder, "ngspice"),
                               spice_deck(cell, header, netlist, ports, inputs, outputs, sequence), label)
    except spice.SpiceError as error:
        raise BenchError(str(error))
    voltages = parse_samples(found, count, label)
    printed = run_icarus(os.path.join(folder, "icarus"), cell, model, testbench(cell, inputs, outputs, sequence),
                         label)
    values = parse_display(printed, count, label)
    return LatchResult(label, latches, sequence, edges, voltages, values, vdd)


# ---- Constant cells ----------------------------------------------------------

class PowerUp:
    """The one step of a constant cell for each output: VDD ramps up from 0 V
    with every node at 0 V, as at power-on."""

    def __init__(self, index, output):
        self.index, self.output = index, output

    def describe(self):
        return "%s after VDD ramps up" % self.output


def constant_deck(cell, header, netlist, ports, outputs):
    sample = 2 * POWER_UP_NS
    lines = [
        "* kpex_logic %s" % cell,
        ".include '%s'" % os.path.abspath(header),
        ".include '%s'" % os.path.abspath(netlist),
        "vvdd VDD 0 pwl(0 0 %gn {vdd})" % POWER_UP_NS,
        "vvss VSS 0 0",
        "xdut %s %s" % (" ".join(ports), cell),
    ]
    lines += ["cload_%s %s 0 %gf" % (output, output, LOAD_FF) for output in outputs]
    lines += [".control", "set noaskquit", "tran %s %.4fn" % (TIME_STEP, sample + STEP_NS / 10)]
    for index, output in enumerate(outputs):
        lines += ["meas tran z%d find v(%s) at=%.4fn" % (index, output, sample),
                  "echo \"sample %d $&z%d\" >> results.txt" % (index, index)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def constant_testbench(cell, outputs):
    lines = [
        "`timescale 1ns / 1ps",
        "module kpex_logic_bench;",
        "    wire %s;" % ", ".join(outputs),
        "    %s dut (%s);" % (cell, ", ".join(".%s(%s)" % (output, output) for output in outputs)),
        "    initial begin",
        "        #%.3f;" % (2 * POWER_UP_NS),
    ]
    lines += ["        $display(\"sample %d %%b\", %s);" % (index, output) for index, output in enumerate(outputs)]
    lines += ["    end", "endmodule"]
    return "\n".join(lines) + "\n"


def compare_constant(label, cell, netlist, ports, outputs, header, vdd, model, folder):
    """A constant cell after power-up in ngspice and in Icarus."""
    names = list(outputs)
    for pin in names:
        if pin not in ports:
            raise BenchError("%s: the netlist has no port %s" % (label, pin))
    extra = [port for port in ports if port not in names + ["VDD", "VSS"]]
    if extra:
        raise BenchError("%s: the netlist has ports outside char.toml: %s" % (label, " ".join(extra)))
    sequence = [PowerUp(index, output) for index, output in enumerate(names)]
    try:
        found = spice.run_deck(os.path.join(folder, "ngspice"), constant_deck(cell, header, netlist, ports, names),
                               label)
    except spice.SpiceError as error:
        raise BenchError(str(error))
    voltages = parse_samples(found, len(sequence), label)
    printed = run_icarus(os.path.join(folder, "icarus"), cell, model, constant_testbench(cell, names), label)
    values = parse_display(printed, len(sequence), label)
    for index, output in enumerate(names):
        if values[index] != outputs[output]:
            raise BenchError("%s: the Verilog model gives %s = %s, char.toml %s"
                             % (label, output, values[index], outputs[output]))
    return Result(label, sequence, voltages, values, vdd)


def prepared_netlist(cell, netlists, run):
    """The cell's klayout-pex netlist, prepared, in its own run folder."""
    path = os.path.join(netlists, cell + ".spice")
    folder = os.path.join(run, cell)
    os.makedirs(folder, exist_ok=True)
    with open(path) as stream:
        text, ports = prepare(stream.read(), cell, path)
    prepared = os.path.join(folder, cell + ".spice")
    with open(prepared, "w") as stream:
        stream.write("* %s from %s, prepared for ngspice\n" % (cell, path) + text)
    return prepared, ports, folder


def header_vdd(path):
    if not path or not os.path.exists(path):
        raise BenchError("no corner header %s" % path)
    with open(path) as stream:
        for line in stream:
            match = re.match(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", line.strip(), re.I)
            if match:
                try:
                    return spice.number(match.group(1), path)
                except spice.SpiceError as error:
                    raise BenchError(str(error))
    raise BenchError("%s sets no vdd" % path)


# ---- Bench -------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="klayout-pex netlists against the Verilog models")
    parser.add_argument("--config", default="signoff/onset.toml")
    parser.add_argument("--char", default="char/char.toml")
    parser.add_argument("--netlists", default="build/kpex", help="klayout-pex netlists, CELL.spice")
    parser.add_argument("--verilog", default="verilog")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--reference", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="Magic's netlist that signoff hands over, run as a reference")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--root", default=".", help="the folder that the configuration's paths start from")
    parser.add_argument("--logic-cells", nargs="+", metavar="CELL",
                        help="print those of these cells that have a function, constant outputs or latches, and stop")
    arguments = parser.parse_args(argv)
    try:
        table = read_toml(arguments.char).get("cell", {})
        if arguments.logic_cells:
            print(" ".join(logic_cells(arguments.logic_cells, table) + constant_cells(arguments.logic_cells, table)
                           + latch_cells(arguments.logic_cells, table)))
            return 0
        for name in ("header", "reference", "run"):
            if not getattr(arguments, name):
                raise BenchError("no --%s and no signoff setting for it" % name)
        config = read_toml(arguments.config)
        names, layout = library_cells(config), layouts(config, arguments.root)
        cells = logic_cells(names, table)
        constants = constant_cells(names, table)
        registers = {cell: Latches(cell, table[cell]) for cell in latch_cells(names, table)}
        vdd = header_vdd(arguments.header)

        # A netlist older than its layout is refused, because signoff never
        # rebuilds build/kpex and a stale one would pass the old layout.
        for cell in cells + constants + list(registers):
            path = os.path.join(arguments.netlists, cell + ".spice")
            if not os.path.exists(path):
                raise BenchError("no klayout-pex netlist %s" % path)
            if not os.path.exists(layout[cell]):
                raise BenchError("no layout %s" % layout[cell])
            if os.path.getmtime(path) < os.path.getmtime(layout[cell]):
                raise BenchError("%s is older than %s: run make kpex" % (path, layout[cell]))
        if not os.path.exists(arguments.reference):
            raise BenchError("no reference netlist %s" % arguments.reference)
        with open(arguments.reference) as stream:
            reference = stream.read()
        references = [cell for cell in subckt_names(reference) if cell in cells or cell in registers]
        if not references:
            raise BenchError("%s holds no library cell with logic" % arguments.reference)

        # klayout-pex netlists
        simulated, total = [], 0
        for cell in cells:
            inputs, output = cell_pins(cell, table)
            prepared, ports, folder = prepared_netlist(cell, arguments.netlists, arguments.run)
            result = compare(cell, cell, prepared, ports, inputs, output, arguments.header, vdd,
                             os.path.join(arguments.verilog, cell + ".v"), folder)
            print("\n".join(result.report(output)))
            total += len(result.mismatches)
            simulated.append(cell)

        for cell in constants:
            outputs = constant_outputs(cell, table)
            prepared, ports, folder = prepared_netlist(cell, arguments.netlists, arguments.run)
            result = compare_constant(cell, cell, prepared, ports, outputs, arguments.header, vdd,
                                      os.path.join(arguments.verilog, cell + ".v"), folder)
            print("\n".join(result.report("")))
            total += len(result.mismatches)
            simulated.append(cell)

        # A register counts as simulated only when every edge of its
        # description was applied from the levels that it holds.
        for cell, latches in registers.items():
            prepared, ports, folder = prepared_netlist(cell, arguments.netlists, arguments.run)
            result = compare_latches(cell, cell, prepared, ports, latches, arguments.header, vdd,
                                     os.path.join(arguments.verilog, cell + ".v"), folder)
            print("\n".join(result.report()))
            result.check_model()
            total += len(result.mismatches)
            if not result.unapplied:
                simulated.append(cell)

        # Magic's netlist from signoff, through the same walk
        partial = []
        for cell in references:
            label = cell + "_magic"
            ports = subckt_ports(reference, cell, arguments.reference)
            model = os.path.join(arguments.verilog, cell + ".v")
            if cell in registers:
                result = compare_latches(label, cell, arguments.reference, ports, registers[cell], arguments.header,
                                         vdd, model, os.path.join(arguments.run, label))
                print("\n".join(result.report()))
                result.check_model()
                if result.unapplied:
                    partial.append(label)
            else:
                inputs, output = cell_pins(cell, table)
                result = compare(label, cell, arguments.reference, ports, inputs, output, arguments.header, vdd,
                                 model, os.path.join(arguments.run, label))
                print("\n".join(result.report(output)))
            total += len(result.mismatches)

        missed = unchecked(names, table, simulated) + partial
        if missed:
            print("not simulated: " + " ".join(missed))
        print("mismatches = %d" % total)
        print("unchecked = %d" % len(missed))
    except (BenchError, OSError) as error:
        print("kpex_logic: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
