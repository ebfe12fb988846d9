# ------------------------------------------------------------------------------
# sleep.py   Figures of the null_phase and sleep_leakage benches
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kpex_logic  # noqa: E402
import logic  # noqa: E402


class BenchError(Exception):
    pass


ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CHAR_TOML = os.path.join(ROOT, "char", "char.toml")
CONFIG = os.path.join(ROOT, "signoff", "onset.toml")

# S is read at its 50% point, an output low below 10% and high above 90% of
# VDD. The residual is the output's distance from ground, so that an
# undershoot counts too.
SLEEP_SHARE = 0.5
LOW_SHARE = 0.1
HIGH_SHARE = 0.9
RESIDUAL_NS = 50.0

# A register's reset is high from the start and falls 4 ns before S rises.
RESET_PWL = "pwl(0 {vdd} 1n {vdd} 1.1n 0)"


# ---- Cells -------------------------------------------------------------------

class Cell:
    """A sleep-gated cell: its data inputs (every input but S and, in a
    register, the resets), its resets, its outputs, its cases and its awake
    states. A case is a vector of the data inputs and the outputs that it
    holds high before S rises. A gate's case drives Z high. A register is
    reset first, then its data inputs are applied, and a case is any vector
    after which an output is high. An awake state pairs the suffix of a
    copy in the leakage deck with the outputs that the copy holds high, S
    low and the inputs NULL: one for a gate, and one for each level that a
    register can hold."""

    def __init__(self, name, entry, path):
        self.name = name
        inputs = entry.get("inputs", [])
        try:
            if "function" in entry:
                self.function = logic.Function(entry["function"], inputs)
                self.latches, self.outputs, self.resets = None, [entry.get("output")], []
                if not self.outputs[0]:
                    raise BenchError("%s has a function but no output in %s" % (name, path))
            elif "latches" in entry:
                self.function, self.latches = None, kpex_logic.Latches(name, entry)
                self.outputs = self.latches.outputs
                self.resets = [pin for pin in inputs if pin != "S" and pin not in self.latches.enables]
            else:
                raise BenchError("%s has S but neither a function nor latches in %s" % (name, path))
        except kpex_logic.BenchError as error:
            raise BenchError(str(error))
        self.inputs = [pin for pin in inputs if pin != "S" and pin not in self.resets]
        self.cases = [(vector, high) for vector, high in map(self.before_sleep, self.vectors()) if high]
        if not self.cases:
            raise BenchError("no input vector of %s holds an output high" % name)
        self.awake = [("awake", [])] if self.latches is None else \
            [("awake_" + ("_".join(output.lower() for output in high) or "cleared"), high)
             for high in self.held_states()]

    def vectors(self):
        return [format(number, "0%db" % len(self.inputs)) for number in range(2 ** len(self.inputs))]

    def levels(self, vector, sleep, reset):
        state = {pin: int(bit) for pin, bit in zip(self.inputs, vector)}
        state.update({pin: reset for pin in self.resets}, S=sleep)
        return state

    def word(self, state):
        return sum(state[pin] << position for position, pin in enumerate(self.latches.inputs))

    def high(self, held):
        return [output for output, level in zip(self.outputs, held) if level]

    def before_sleep(self, vector):
        """The vector and the outputs high just before S rises."""
        if self.latches is None:
            return vector, [self.outputs[0]] if self.function.value(self.levels(vector, 0, 0)) else []
        latches = self.latches
        held = latches.next(self.word(self.levels(vector, 0, 1)), (None,) * len(self.outputs))
        if None in held:
            raise BenchError("the reset of %s leaves %s" % (self.name, kpex_logic.held_levels(self.outputs, held)))
        held = latches.next(self.word(self.levels(vector, 0, 0)), held)
        if any(latches.next(self.word(self.levels(vector, 1, 0)), held)):
            raise BenchError("S does not clear every output of %s at %s" % (self.name, vector))
        return vector, self.high(held)

    def held_states(self):
        """Outputs that a register holds high awake with NULL inputs, first as
        S leaves them, then after a pulse on any one data input or reset.
        Pulses are applied only to the first state because the handshake
        brings one DATA or reset between two sleeps. Both rails of a bit
        high is no dual-rail code word and is left out."""
        latches, null = self.latches, "0" * len(self.inputs)
        awake = self.word(self.levels(null, 0, 0))
        held = latches.next(awake, latches.next(self.word(self.levels(null, 1, 0)), (None,) * len(self.outputs)))
        if None in held:
            raise BenchError("S leaves %s of %s" % (kpex_logic.held_levels(self.outputs, held), self.name))
        states = [self.high(held)]
        for pin in self.inputs + self.resets:
            pulse = self.levels(null, 0, 0)
            pulse[pin] = 1
            high = self.high(latches.next(awake, latches.next(self.word(pulse), held)))
            if high not in states:
                states.append(high)
        return states

    def net(self, output, suffix):
        return "%s_%s_%s" % (output.lower(), self.name, suffix)


def library_cells(config):
    """Cells of the signoff configuration at config, read as kpex_logic reads them."""
    try:
        table = kpex_logic.read_toml(config)
    except kpex_logic.BenchError as error:
        raise BenchError("signoff configuration: %s" % error)
    library, entries = table.get("library", {}), table.get("cell", [])
    listed = library.get("cells", []) if isinstance(library, dict) else None
    if not isinstance(listed, list) or not isinstance(entries, list) or \
            not all(isinstance(entry, dict) for entry in entries):
        raise BenchError("%s: [library] cells must be a list and [[cell]] a list of tables" % config)
    try:
        names = kpex_logic.library_cells(table)
    except kpex_logic.BenchError as error:
        raise BenchError("%s: %s" % (config, error))
    if not all(isinstance(name, str) for name in names):
        raise BenchError("%s: a cell name is not text" % config)
    return names


def sleep_cells(path=CHAR_TOML, config=None):
    """Sleep-gated cells of the characteriser's list by name, only those of
    the library of the signoff configuration config when it is given."""
    try:
        with open(path, "rb") as stream:
            cells = tomllib.load(stream)["cell"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BenchError("cannot read the cell list %s: %s" % (path, error))
    names = [name for name, entry in sorted(cells.items()) if "S" in entry.get("inputs", [])]
    if not names:
        raise BenchError("no sleep-gated cell in %s" % path)

    # The decks go to signoff, which extracts only the library's cells, so a
    # sleep-gated cell that is not drawn yet is left out.
    if config is not None:
        library = library_cells(config)
        if not set(names) & set(library):
            raise BenchError("the library of %s holds none of the sleep-gated cells of %s (%s)"
                             % (config, path, " ".join(names)))
        names = [name for name in names if name in library]
    return {name: Cell(name, cells[name], path) for name in names}


# ---- Decks -------------------------------------------------------------------

LOAD_FF = 20
RULE = "* " + "-" * 78


def cdl_ports(cell, root=ROOT):
    """Port order of cell in its CDL."""
    path = os.path.join(root, "cells", cell, cell + ".cdl")
    try:
        with open(path) as stream:
            for line in stream:
                fields = line.split()
                if len(fields) > 2 and fields[0].upper() == ".SUBCKT" and fields[1] == cell:
                    return fields[2:]
    except OSError as error:
        raise BenchError("cannot read %s: %s" % (path, error))
    raise BenchError("%s holds no subcircuit %s" % (path, cell))


def pin_nets(ports, cell, nets):
    """Instance nets in port order; nets maps each port to its net."""
    missing = [port for port in ports if port not in nets]
    if missing or len(nets) != len(ports):
        raise BenchError("%s: ports %s against the bench's %s" % (cell, " ".join(ports), " ".join(sorted(nets))))
    return " ".join(nets[port] for port in ports)


def banner(name, about, title):
    return ["* ONSET %s bench" % title, RULE, "* %s.sp   %s" % (name, about), RULE,
            "* Generated by benches/sleep.py from the sleep-gated cells of char/char.toml",
            "* that the signoff library holds, and from their CDL. Do not edit.", ""]


def section(title):
    return ["* ---- %s %s" % (title, "-" * (72 - len(title))), ""]


def null_phase_deck(cells, root=ROOT):
    lines = banner("null_phase", "NULL phase of the sleep-gated cells", "null_phase")
    lines += ["* Each sleep-gated cell sees every input vector that holds an output high,",
              "* with %d fF on every output. A register's R is high at the start and falls" % LOAD_FF,
              "* before its data inputs set it, so that every rail starts from a known",
              "* level. An output of each instance is named OUTPUT_CELL_VECTOR, the",
              "* vector's bits in the cell's order of data inputs.", ""]
    lines += section("Supply, sleep and reset")
    lines += ["Vdd vdd 0 {vdd}", "Vs  s   0 pwl(0 0 5n 0 5.1n {vdd})"]
    if any(cell.resets for cell in cells.values()):
        lines.append("Vr  r   0 " + RESET_PWL)
    lines.append("")
    probes = []
    for name, cell in sorted(cells.items()):
        ports = cdl_ports(name, root)
        lines += section(name)
        for vector, high in cell.cases:
            nets = {pin: "vdd" if bit == "1" else "0" for pin, bit in zip(cell.inputs, vector)}
            nets.update({pin: "r" for pin in cell.resets})
            nets.update({output: cell.net(output, vector) for output in cell.outputs})
            nets.update({"S": "s", "VDD": "vdd", "VSS": "0"})
            lines.append("X%s_%s %s %s" % (name, vector, pin_nets(ports, name, nets), name))
            for output in cell.outputs:
                suffix = "_" + output.lower() if len(cell.outputs) > 1 else ""
                lines.append("C%s_%s%s %s 0 %df" % (name, vector, suffix, cell.net(output, vector), LOAD_FF))
            probes += ["v(%s)" % cell.net(output, vector) for output in high]
        lines.append("")
    lines += section("Run")
    lines += ["* S reaches 50% at 5.05 ns, so an output is read at 55.05 ns and the run",
              "* stops after.",
              ".tran 20p 57n", "", ".control", "set wr_vecnames", "set wr_singlescale", "run",
              "wrdata null_phase.txt v(vdd) v(s)"]
    lines += ["+ " + " ".join(probes[index:index + 4]) for index in range(0, len(probes), 4)]
    return "\n".join(lines + [".endc", "", ".end"]) + "\n"


def sleep_leakage_deck(cells, root=ROOT):
    lines = banner("sleep_leakage", "Supply current of the sleep-gated cells", "sleep_leakage")
    lines += ["* Each sleep-gated cell is placed twice with NULL inputs, awake (S low) and",
              "* asleep (S high), each on a supply of its own named vdd_CELL_STATE. The",
              "* current is the DC operating point, which is the settled state. At these",
              "* currents a transient needs tens of milliseconds to settle.",
              "* The supply feeds the PMOS bulk too, so the NWell junctions count."]
    if any(cell.latches for cell in cells.values()):
        lines += ["* A register has one awake copy for each level that it holds with NULL",
                  "* inputs: cleared, and each rail that one DATA sets alone (STATE awake_q0",
                  "* for Q0). A nodeset starts every copy at its levels, the asleep one",
                  "* cleared, and the levels are printed with VDD (v(s)) to show that they",
                  "* stayed there."]
    lines += [""]
    lines += section("Sleep")
    lines += ["Vs s 0 {vdd}", ""]
    prints = ["v(s)"]
    for name, cell in sorted(cells.items()):
        ports = cdl_ports(name, root)
        lines += section(name)
        states = [(state, "0", high) for state, high in cell.awake] + [("sleep", "s", [])]
        for state, sleep_net, high in states:
            supply = "vdd_%s_%s" % (name, state)
            nets = {pin: "0" for pin in cell.inputs + cell.resets}
            nets.update({output: cell.net(output, state) for output in cell.outputs})
            nets.update({"S": sleep_net, "VDD": supply, "VSS": "0"})
            lines.append("V%s %s 0 {vdd}" % (supply[1:], supply))
            lines.append("X%s_%s %s %s" % (name, state, pin_nets(ports, name, nets), name))
            if cell.latches:
                lines.append(".nodeset " + " ".join("v(%s)=%s" % (cell.net(output, state),
                                                                  "{vdd}" if output in high else "0")
                                                    for output in cell.outputs))
        lines.append("")
        prints.append(" ".join("i(vdd_%s_%s)" % (name, state) for state, _, _ in states))
        if cell.latches:
            prints.append(" ".join("v(%s)" % cell.net(output, state) for state, _, _ in states
                                   for output in cell.outputs))
    lines += section("Run")
    lines += [".control", "set numdgt = 8", "op"]
    lines += ["print %s %s sleep_leakage.txt" % (text, ">" if index == 0 else ">>") for index, text in enumerate(prints)]
    return "\n".join(lines + [".endc", "", ".end"]) + "\n"


DECKS = {"null_phase": null_phase_deck, "sleep_leakage": sleep_leakage_deck}


# ---- Waveforms ---------------------------------------------------------------

def read_lines(path):
    """Lines of a file that the deck wrote, blank ones left out."""
    try:
        with open(path) as stream:
            return [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise BenchError("cannot read %s: %s" % (path, error))


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in read_lines(path)]
    if len(lines) < 2:
        raise BenchError("%s holds no samples" % path)
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise BenchError("%s does not start with a time column and unique names" % path)
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchError("%s line %d has %d values for %d names" % (path, number, len(fields), len(names)))
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise BenchError("%s line %d: '%s' is no number" % (path, number, field))
            if not math.isfinite(value):
                raise BenchError("%s line %d: %s is not finite" % (path, number, field))
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("%s: time does not rise" % path)
    return columns


def crossing(time, values, level, rising, after=None):
    """First time after 'after' at which values cross level in the given sense, or None."""
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            share = (level - low) / (high - low)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise BenchError("the run ends at %.3f ns, before %.3f ns" % (time[-1] * 1e9, moment * 1e9))
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# ---- NULL phase --------------------------------------------------------------

OUTPUT_COLUMN = re.compile(r"^v\(([a-z][a-z0-9]*)_(\w+?)_([01]+)\)$")


def null_phase(columns, cells):
    """Residual and fall of every case; each case is (cell, vector, output,
    residual_pct, fall_ns or None)."""
    for name in ("v(vdd)", "v(s)"):
        if name not in columns:
            raise BenchError("the waveforms hold no %s" % name)
    time = columns["time"]
    vdd = columns["v(vdd)"][0]
    if vdd <= 0:
        raise BenchError("VDD is %g V" % vdd)
    sleep = crossing(time, columns["v(s)"], SLEEP_SHARE * vdd, rising=True)
    if sleep is None:
        raise BenchError("S never rises through %d%% of VDD" % (SLEEP_SHARE * 100))
    start = [index for index, value in enumerate(columns["v(s)"]) if time[index] < sleep and value < LOW_SHARE * vdd]
    if not start:
        raise BenchError("S is never low before it rises")

    cases = []
    for name in columns:
        if name in ("time", "v(vdd)", "v(s)"):
            continue
        match = OUTPUT_COLUMN.match(name)
        if not match:
            raise BenchError("column %s is neither v(vdd), v(s) nor v(output_CELL_VECTOR)" % name)
        pin, cell, vector = match.groups()
        if cell not in cells:
            raise BenchError("column %s names %s, which is no sleep-gated cell" % (name, cell))
        high = dict(cells[cell].cases)
        if vector not in high:
            raise BenchError("column %s: %s is no vector of %s that holds an output high" % (name, vector, cell))
        output = next((output for output in high[vector] if output.lower() == pin), None)
        if output is None:
            raise BenchError("column %s: %s of %s is not high at %s" % (name, pin, cell, vector))
        values = columns[name]
        before = values[start[-1]]
        if before <= HIGH_SHARE * vdd:
            raise BenchError("%s %s: %s is %.1f%% of VDD before S rises, not high"
                             % (cell, vector, output, 100 * before / vdd))
        residual = 100.0 * abs(value_at(time, values, sleep + RESIDUAL_NS * 1e-9)) / vdd
        low = crossing(time, values, LOW_SHARE * vdd, rising=False, after=sleep)
        cases.append((cell, vector, output, residual, None if low is None else (low - sleep) * 1e9))

    run = {case[:3] for case in cases}
    for cell in sorted(cells.values(), key=lambda cell: cell.name):
        missing = ["%s at %s" % (output, vector) for vector, high in cell.cases for output in high
                   if (cell.name, vector, output) not in run]
        if missing:
            raise BenchError("%s: no waveform for %s (%s)" % (cell.name, ", ".join(missing), "".join(cell.inputs)))
    return cases


def report_null_phase(cases, out):
    for cell in sorted({case[0] for case in cases}):
        own = [case for case in cases if case[0] == cell]
        residual = max(case[3] for case in own)
        print("%s_residual = %.4f" % (cell, residual), file=out)
        falls = [case[4] for case in own]
        if None in falls:
            print("# %s: stays above %d%% of VDD for %s" % (cell, LOW_SHARE * 100,
                  ", ".join("%s at %s" % (case[2], case[1]) for case in own if case[4] is None)), file=out)
        else:
            print("%s_fall = %.4f" % (cell, max(falls)), file=out)
    print("residual_pct = %.4f" % max(case[3] for case in cases), file=out)
    falls = [case[4] for case in cases]
    if None in falls:
        print("# fall_ns has no value: some output never fell below %d%% of VDD" % (LOW_SHARE * 100), file=out)
    else:
        print("fall_ns = %.4f" % max(falls), file=out)


# ---- Leakage -----------------------------------------------------------------

READING = re.compile(r"^(i\(vdd_(\w+?)_(awake(?:_\w+)?|sleep)\)|v\(s\)"
                     r"|v\(([a-z][a-z0-9]*)_(\w+?)_(awake(?:_\w+)?|sleep)\))\s*=\s*(\S+)$")


def read_currents(path):
    """Currents into VDD of each cell and state in A, keyed (cell, state),
    and levels in V, keyed (cell, state, output) with VDD under "v(s)"."""
    currents, levels = {}, {}
    for line in read_lines(path):
        match = READING.match(line)
        if not match:
            raise BenchError("%s: cannot read '%s'" % (path, line))
        field = match.group(7)
        try:
            value = float(field)
        except ValueError:
            raise BenchError("%s: '%s' is no number" % (path, field))
        if not math.isfinite(value):
            raise BenchError("%s: %s is not finite" % (path, field))
        if match.group(2):
            found, key, value = currents, (match.group(2), match.group(3)), -value
        elif match.group(4):
            found, key = levels, (match.group(5), match.group(6), match.group(4))
        else:
            found, key = levels, "v(s)"
        if key in found:
            raise BenchError("%s: %s is given twice" % (path, match.group(1)))
        found[key] = value
    return currents, levels


def check_levels(levels, cells):
    """Every register output must stay where its nodeset started it: high
    above 90% of VDD, cleared below 10%."""
    expected = {}
    for cell in cells.values():
        if cell.latches:
            for state, high in cell.awake + [("sleep", [])]:
                expected.update({(cell.name, state, output.lower()): output in high for output in cell.outputs})
    stray = sorted(set(key for key in levels if key != "v(s)") - set(expected))
    if stray:
        raise BenchError("levels of %s, which no register has"
                         % " ".join("v(%s_%s_%s)" % (output, cell, state) for cell, state, output in stray))
    if not expected:
        return
    vdd = levels.get("v(s)")
    if vdd is None or vdd <= 0:
        raise BenchError("no VDD (v(s)) to judge the registers' outputs by")
    for key, high in sorted(expected.items()):
        if key not in levels:
            raise BenchError("%s %s: no level of %s" % key)
        share = 100 * levels[key] / vdd
        if high and levels[key] <= HIGH_SHARE * vdd:
            raise BenchError("%s %s: %s is %.1f%% of VDD, not held high" % (key + (share,)))
        if not high and levels[key] >= LOW_SHARE * vdd:
            raise BenchError("%s %s: %s is %.1f%% of VDD, not cleared" % (key + (share,)))


def leakage(readings, cells):
    """Rows (cell, awake A, asleep A, ratio, state, states) of every
    sleep-gated cell, where states lists (state, awake A, ratio) of each
    awake copy and the row takes the one of the largest ratio."""
    currents, levels = readings
    unknown = sorted(({cell for cell, _ in currents} | {key[0] for key in levels if key != "v(s)"}) - set(cells))
    if unknown:
        raise BenchError("readings of %s, which is no sleep-gated cell" % " ".join(unknown))
    check_levels(levels, cells)
    stray = sorted("%s_%s" % key for key in currents
                   if key[1] != "sleep" and key[1] not in dict(cells[key[0]].awake))
    if stray:
        raise BenchError("currents of %s, which no cell is placed as" % " ".join(stray))
    rows = []
    for name, cell in sorted(cells.items()):
        missing = [state for state, _ in cell.awake + [("sleep", [])] if (name, state) not in currents]
        if missing:
            raise BenchError("%s lacks its current %s" % (name, " ".join(missing)))
        asleep = currents[(name, "sleep")]
        states = []
        for state, _ in cell.awake:
            awake = currents[(name, state)]
            if awake <= 0 or asleep <= 0:
                raise BenchError("%s draws %g A %s and %g A asleep; both must flow into VDD"
                                 % (name, awake, state, asleep))
            states.append((state, awake, asleep / awake))
        state, awake, ratio = max(states, key=lambda entry: entry[2])
        rows.append((name, awake, asleep, ratio, state, states))
    return rows


def report_leakage(rows, out):
    for cell, awake, asleep, ratio, state, states in rows:
        if len(states) > 1:
            for other, other_awake, other_ratio in states:
                print("%s_%s_pa = %.4f" % (cell, other, other_awake * 1e12), file=out)
                print("%s_%s_ratio = %.4f" % (cell, other, other_ratio), file=out)
            print("# %s: worst %s" % (cell, state), file=out)
        print("%s_awake_pa = %.4f" % (cell, awake * 1e12), file=out)
        print("%s_sleep_pa = %.4f" % (cell, asleep * 1e12), file=out)
        print("%s_ratio = %.4f" % (cell, ratio), file=out)
    worst = max(rows, key=lambda row: row[3])
    print("# worst_ratio: %s %s" % (worst[0], worst[4]), file=out)
    print("worst_ratio = %.4f" % worst[3], file=out)
    print("worst_na = %.6f" % (max(row[2] for row in rows) * 1e9), file=out)


# ---- Command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the null_phase and sleep_leakage benches")
    parser.add_argument("bench", choices=["null_phase", "sleep_leakage"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cells", default=CHAR_TOML, help="cell list (default char/char.toml)")
    parser.add_argument("--config", default=CONFIG,
                        help="signoff configuration whose library holds the cells (default signoff/onset.toml)")
    parser.add_argument("--deck", help="write the bench's deck to this file, and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.deck:
            text = DECKS[arguments.bench](sleep_cells(arguments.cells, arguments.config))
            with open(arguments.deck, "w") as stream:
                stream.write(text)
            return 0
        if not arguments.dir:
            raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")
        cells = sleep_cells(arguments.cells, arguments.config)
        if arguments.bench == "null_phase":
            cases = null_phase(read_table(os.path.join(arguments.dir, "null_phase.txt")), cells)
            report_null_phase(cases, sys.stdout)
        else:
            rows = leakage(read_currents(os.path.join(arguments.dir, "sleep_leakage.txt")), cells)
            report_leakage(rows, sys.stdout)
    except (BenchError, logic.LogicError) as error:
        print("%s: %s" % (arguments.bench, error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
