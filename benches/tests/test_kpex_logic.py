# ------------------------------------------------------------------------------
# test_kpex_logic.py   klayout-pex logic bench, its netlists and bad inputs
# ------------------------------------------------------------------------------

import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "char"))

import characterise  # noqa: E402
import kpex_logic  # noqa: E402
import logic  # noqa: E402
import spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "kpex_logic")
REGISTERS = os.path.join(ROOT, "tests", "cases", "kpex_logic_reg")
HOLD_CUT = os.path.join(ROOT, "tests", "faults", "reg_null_hold_cut.patch")
KPEX = os.path.join(ROOT, "build", "kpex")
TYPICAL = "typ_3p30V_25C"


def read(path):
    with open(path) as stream:
        return stream.read()


def char_table():
    return kpex_logic.read_toml(os.path.join(ROOT, "char", "char.toml"))["cell"]


def kpex_netlist(test, cell):
    """A netlist of make kpex; CI builds them before the tests."""
    path = os.path.join(KPEX, cell + ".spice")
    test.assertTrue(os.path.exists(path), "no klayout-pex netlist %s: run make kpex" % path)
    return read(path)


def header(folder):
    corner = characterise.read_corner(os.path.join(ROOT, "signoff", "onset.limits.toml"), TYPICAL)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as stream:
        stream.write("* %s\n.lib '%s' mos_%s\n.temp %g\n.param vdd=%g\n"
                     % (corner.name, spice.pdk_file("models", "cornerMOShv.lib"), corner.process, corner.temp,
                        corner.vdd))
    return path, corner.vdd


def run(test, cell, text, inputs, output, model, prepared=True):
    """One netlist through the whole walk at the typical corner."""
    folder = tempfile.mkdtemp(prefix="kpex_logic_")
    test.addCleanup(shutil.rmtree, folder, True)
    if prepared:
        text, ports = kpex_logic.prepare(text, cell)
    else:
        ports = kpex_logic.subckt_ports(text, cell, "netlist")
    netlist = os.path.join(folder, cell + ".spice")
    with open(netlist, "w") as stream:
        stream.write(text)
    path, vdd = header(folder)
    return kpex_logic.compare(cell, cell, netlist, ports, inputs, output, path, vdd, model, folder)


def schematic(cell, patch=None):
    """A cell's CDL as an ngspice netlist, from a patched copy if patch is
    given. The kit's devices are subcircuits, so each M line becomes an X line."""
    path = os.path.join(ROOT, "cells", cell, cell + ".cdl")
    if patch:
        folder = tempfile.mkdtemp(prefix="kpex_logic_patch_")
        try:
            copy = os.path.join(folder, "cells", cell, cell + ".cdl")
            os.makedirs(os.path.dirname(copy))
            shutil.copy(path, copy)
            subprocess.run(["git", "apply", patch], cwd=folder, check=True, capture_output=True)
            text = read(copy)
        finally:
            shutil.rmtree(folder, True)
    else:
        text = read(path)
    return "".join(("X" + line if line[:1] in ("M", "m") else line) for line in text.splitlines(True))


def run_register(test, cell, text, model=None):
    """One register netlist along its walk at the typical corner."""
    folder = tempfile.mkdtemp(prefix="kpex_logic_")
    test.addCleanup(shutil.rmtree, folder, True)
    text, ports = kpex_logic.prepare(text, cell)
    netlist = os.path.join(folder, cell + ".spice")
    with open(netlist, "w") as stream:
        stream.write(text)
    path, vdd = header(folder)
    return kpex_logic.compare_latches(cell, cell, netlist, ports, register(cell), path, vdd,
                                      model or os.path.join(REGISTERS, cell + ".v"), folder)


def register(cell):
    return kpex_logic.Latches(cell, char_table()[cell])


def held_along(latches, sequence):
    """Levels that latches give at the end of every step of sequence, from
    unknown levels at its start, output by output."""
    state, found = (None,) * len(latches.outputs), []
    for step in sequence:
        vector = sum(level << position for position, level in enumerate(step.levels[pin] for pin in latches.inputs))
        state = latches.next(vector, state)
        found += ["X" if held is None else str(held) for held in state]
    return found


def voltages_of(levels, vdd=3.3):
    return [{"0": 0.0, "1": vdd}.get(level, vdd / 2) for level in levels]


def swap(text, first, second):
    """Nets first and second exchanged on every line of a netlist."""
    def turn(token):
        return {first: second, second: first}.get(token, token)
    return "\n".join(" ".join(turn(token) for token in line.split(" ")) for line in text.splitlines()) + "\n"


# ---- Netlist preparation -----------------------------------------------------

class PrepareTest(unittest.TestCase):

    def setUp(self):
        self.text, self.ports = kpex_logic.prepare(read(os.path.join(CASES, "nand2_kpex.spice")), "nand2")
        self.lines = {line.split()[0]: line.split() for line in self.text.splitlines() if line.strip()}

    def test_ports(self):
        self.assertEqual(self.ports, ["VSS", "Z", "B", "A", "VDD"])
        self.assertEqual(self.lines[".subckt"], [".subckt", "nand2", "VSS", "Z", "B", "A", "VDD"])

    def test_names(self):
        self.assertNotIn("$", self.text)
        self.assertNotIn("\\", self.text)
        self.assertEqual(self.lines["X1"][1:5], ["Z", "A", "n3", "VSS"])
        self.assertEqual(self.lines["X2"][1:5], ["n3", "B", "VSS", "VSS"])

    def test_rails(self):
        self.assertNotIn("sub!", self.text)
        self.assertNotIn("n7", self.text)
        self.assertEqual(self.lines["X3"][1:5], ["VDD", "A", "Z", "VDD"])
        self.assertEqual(self.lines["X4"][1:5], ["Z", "B", "VDD", "VDD"])
        self.assertEqual(self.lines["Cext_1"][1:], ["VDD", "VDD", "0.182f"])
        self.assertEqual(self.lines["Cext_2"][1:], ["VDD", "Z", "0.0417f"])
        self.assertEqual(self.lines["Cext_3"][1:], ["n3", "VSS", "0.519f"])

    def test_parameters(self):
        for name in ("X1", "X2", "X3", "X4"):
            self.assertEqual(self.lines[name][-1], "pre_layout=0")
            self.assertEqual(sum(token.startswith("pre_layout") for token in self.lines[name]), 1)
        # X4 continues over two lines
        self.assertIn("ps=2.08e-06", self.lines["X4"])
        self.assertIn("pd=4.08e-06", self.lines["X4"])

    def test_simulates(self):
        result = run(self, "nand2", read(os.path.join(CASES, "nand2_kpex.spice")), ["A", "B"], "Z",
                     os.path.join(CASES, "nand2.v"))
        self.assertEqual(len(result.sequence), 8)
        self.assertEqual(result.mismatches, [])

    def test_bad_netlists(self):
        for name, message in (("garbled", "four nets"), ("unknown_model", "unknown device model sg13_lv_nmos"),
                              ("no_vdd", "no VDD port"), ("well_on_drain", "well net n7"),
                              ("unknown_line", "cannot read 'Rext_4"), ("truncated", "no complete subcircuit")):
            with self.subTest(name=name):
                with self.assertRaisesRegex(kpex_logic.BenchError, re.escape(message)):
                    kpex_logic.prepare(read(os.path.join(CASES, name + ".spice")), "nand2", name)

    def test_bad_lines(self):
        good = read(os.path.join(CASES, "nand2_kpex.spice"))
        for name, text, message in (
                ("leading continuation", "+ ps=1e-06\n" + good, "no line to continue"),
                ("other cell", good.replace(".SUBCKT nand2", ".SUBCKT nor2"), "nor2 where nand2"),
                ("bad capacitor", good.replace("0.182f", "0.182q"), "cannot read capacitor"),
                ("bad parameter", good.replace("w=1e-06 l=4.5e-07 as=3.4e-13", "w=1e-06 l=wide as=3.4e-13"),
                 "cannot read parameter 'l=wide'"),
                ("other dollar name", good.replace("\\$3 sub! 0.519f", "\\$x sub! 0.519f"), "net name \\$x"),
                ("pre_layout given", good.replace("pd=4.08e-06", "pd=4.08e-06 pre_layout=1"), "already given"),
                ("nmos bulk inside", good.replace("X$1 Z A \\$3 sub!", "X$1 Z A \\$3 \\$9"), "bulk on n9"),
                ("text after end", good + "Cext_9 A Z 1f\n", "after .ends"),
                ("name taken", good.replace("Cext_4 A B", "Cext_4 n3 B"), "names n3 are taken"),
                ("element twice", good.replace("Cext_5 Z sub!", "Cext_4 Z sub!"), "element Cext_4 is named twice")):
            with self.subTest(name=name):
                with self.assertRaisesRegex(kpex_logic.BenchError, re.escape(message)):
                    kpex_logic.prepare(text, "nand2", name)

    def test_hvth12_x1(self):
        text, ports = kpex_logic.prepare(kpex_netlist(self, "hvth12_x1"), "hvth12_x1")
        self.assertEqual(sorted(ports), ["A", "B", "S", "VDD", "VSS", "Z"])
        devices = [line.split() for line in text.splitlines() if line.startswith("X")]
        self.assertEqual(len(devices), 12)
        for device in devices:
            self.assertEqual(device[4], "VDD" if device[5] == "sg13_hv_pmos" else "VSS")
            self.assertEqual(device[-1], "pre_layout=0")


# ---- Vectors -----------------------------------------------------------------

class WalkTest(unittest.TestCase):

    def test_every_edge_once(self):
        for inputs in (["A"], ["A", "B", "S"], ["A", "B", "C", "D", "S"]):
            with self.subTest(inputs=inputs):
                sequence = kpex_logic.steps(inputs)
                self.assertEqual(len(sequence), len(inputs) * 2 ** len(inputs))
                edges = set()
                before = {name: 0 for name in inputs}
                for step in sequence:
                    edges.add((tuple(sorted(before.items())), step.pin))
                    self.assertEqual(step.levels[step.pin], 1 - before[step.pin])
                    self.assertEqual({name: step.levels[name] for name in inputs if name != step.pin},
                                     {name: before[name] for name in inputs if name != step.pin})
                    before = step.levels
                self.assertEqual(len(edges), len(sequence))
                self.assertEqual(before, {name: 0 for name in inputs})

    def test_sleep_edges(self):
        sequence = kpex_logic.steps(["A", "B", "S"])
        for data in ((0, 0), (0, 1), (1, 0), (1, 1)):
            found = [(step.pin, step.rises) for step in sequence if (step.levels["A"], step.levels["B"]) == data]
            self.assertIn(("S", True), found)
            self.assertIn(("S", False), found)
            self.assertTrue(any(step.levels["S"] == 0 for step in sequence
                                if (step.levels["A"], step.levels["B"]) == data))

    def test_times(self):
        sequence = kpex_logic.steps(["A", "B"])
        self.assertEqual([step.edge_ns for step in sequence[:3]], [5.0, 10.0, 15.0])
        self.assertEqual([step.sample_ns for step in sequence[:3]], [10.0, 15.0, 20.0])


# ---- Results -----------------------------------------------------------------

class ResultTest(unittest.TestCase):

    def test_thresholds(self):
        self.assertEqual(kpex_logic.level(2.971, 3.3), "1")
        self.assertEqual(kpex_logic.level(2.969, 3.3), "X")
        self.assertEqual(kpex_logic.level(0.329, 3.3), "0")
        self.assertEqual(kpex_logic.level(0.331, 3.3), "X")

    def test_samples(self):
        good = ["sample 1 3.2999", "sample 0 1.2e-05"]
        self.assertEqual(kpex_logic.parse_samples(good, 2, "t"), [1.2e-05, 3.2999])
        for name, lines in (("truncated", good[:1]), ("failed measure", ["sample 0 $&z0", good[0]]),
                            ("garbled", ["sample 0 1.2e-05 3.3", good[0]]), ("repeated", good + good[:1]),
                            ("unknown", good + ["sample 2 0"]), ("not finite", ["sample 0 nan", good[0]]),
                            ("empty", [])):
            with self.subTest(name=name):
                with self.assertRaises(kpex_logic.BenchError):
                    kpex_logic.parse_samples(lines, 2, "t")

    def test_display(self):
        self.assertEqual(kpex_logic.parse_display(["sample 0 x", "sample 1 1"], 2, "t"), ["x", "1"])
        for name, lines in (("truncated", ["sample 0 1"]), ("two bits", ["sample 0 01", "sample 1 1"]),
                            ("warning", ["sample 0 1", "sample 1 1", "VCD warning"])):
            with self.subTest(name=name):
                with self.assertRaises(kpex_logic.BenchError):
                    kpex_logic.parse_display(lines, 2, "t")

    def test_compare(self):
        sequence = kpex_logic.steps(["A"])
        for voltages, values, expected in (([0.0, 3.3], ["0", "1"], []), ([3.3, 0.0], ["0", "1"], [0, 1]),
                                           ([0.0, 3.3], ["x", "z"], [0, 1]), ([1.6, 3.3], ["0", "1"], [0])):
            with self.subTest(voltages=voltages, values=values):
                result = kpex_logic.Result("t", sequence, voltages, values, 3.3)
                self.assertEqual(result.mismatches, expected)
                report = result.report("Z")
                self.assertEqual(report[:2], ["t_steps = 2", "t_mismatches = %d" % len(expected)])
                self.assertEqual(len(report), 2 + len(expected))
                for line in report[2:]:
                    self.assertNotIn("=", line)


# ---- Unchecked cells ---------------------------------------------------------

class UncheckedTest(unittest.TestCase):

    def test_counting(self):
        table = {"inv": {"function": "!A"}, "nand": {"function": "!(A & B)"}, "tap": {"physical": True},
                 "bare": {"about": "no function and not physical"}, "tie": {"outputs": {"H": "1"}},
                 "reg": {"latches": [{"output": "Q", "enable": "D", "clear": "S"}]}}
        names = ["inv", "nand", "tap", "bare", "nowhere", "tie", "reg"]
        self.assertEqual(kpex_logic.logic_cells(names, table), ["inv", "nand"])
        self.assertEqual(kpex_logic.constant_cells(names, table), ["tie"])
        self.assertEqual(kpex_logic.latch_cells(names, table), ["reg"])
        self.assertEqual(kpex_logic.unchecked(names, table, ["inv"]), ["nand", "bare", "nowhere", "tie", "reg"])
        self.assertEqual(kpex_logic.unchecked(names, table, ["nand", "inv", "tie", "reg"]), ["bare", "nowhere"])
        self.assertEqual(kpex_logic.unchecked(["inv", "tap"], table, ["inv"]), [])

    def test_library(self):
        cells = kpex_logic.library_cells(kpex_logic.read_toml(os.path.join(ROOT, "signoff", "onset.toml")))
        table = char_table()
        simulated = (kpex_logic.logic_cells(cells, table) + kpex_logic.constant_cells(cells, table)
                     + kpex_logic.latch_cells(cells, table))
        self.assertEqual(kpex_logic.unchecked(cells, table, simulated), [])
        self.assertNotIn("hvtap", simulated)
        self.assertEqual(kpex_logic.constant_cells(cells, table), ["hvtie"])

    def test_constant_outputs(self):
        self.assertEqual(kpex_logic.constant_outputs("t", {"t": {"outputs": {"H": "1", "L": "0"}}}),
                         {"H": "1", "L": "0"})
        for outputs in ({"H": "2"}, {}, ["H"], {"H": 1}):
            with self.subTest(outputs=outputs):
                with self.assertRaises(kpex_logic.BenchError):
                    kpex_logic.constant_outputs("t", {"t": {"outputs": outputs}})


# ---- Simulations -------------------------------------------------------------

class SimulationTest(unittest.TestCase):

    def test_verilog_against_functions(self):
        """The Icarus side alone, against char.toml at every step."""
        table = char_table()
        for cell in ("hvinv_x1", "hvth12_x1", "hvthxor_x1"):
            with self.subTest(cell=cell):
                inputs, output = kpex_logic.cell_pins(cell, table)
                function = logic.Function(table[cell]["function"], inputs)
                sequence = kpex_logic.steps(inputs)
                with tempfile.TemporaryDirectory() as folder:
                    printed = kpex_logic.run_icarus(folder, cell, os.path.join(ROOT, "verilog", cell + ".v"),
                                                    kpex_logic.testbench(cell, inputs, [output], sequence), cell)
                values = kpex_logic.parse_display(printed, len(sequence), cell)
                self.assertEqual(values, [str(int(function.value(step.levels))) for step in sequence])

    def test_swapped_inputs(self):
        """B and C of hvthxor_x1 exchanged. Z = !S & (A & B | C & D) becomes
        !S & (A & C | B & D), which differs only with S low at ABCD 0011,
        0101, 1010 and 1100. The walk enters each of the 32 states once
        through each of its 5 inputs, so exactly 4 x 5 = 20 steps mismatch."""
        table = char_table()
        inputs, output = kpex_logic.cell_pins("hvthxor_x1", table)
        text = swap(kpex_netlist(self, "hvthxor_x1"), "B", "C")
        result = run(self, "hvthxor_x1", text, inputs, output, os.path.join(ROOT, "verilog", "hvthxor_x1.v"))
        self.assertEqual(len(result.sequence), 160)
        self.assertEqual(len(result.mismatches), 20)
        states = {tuple(result.sequence[index].levels[name] for name in "ABCDS") for index in result.mismatches}
        self.assertEqual(states, {(0, 0, 1, 1, 0), (0, 1, 0, 1, 0), (1, 0, 1, 0, 0), (1, 1, 0, 0, 0)})
        for index in result.mismatches:
            self.assertIn(result.levels[index], ("0", "1"))

    def test_mid_rail(self):
        result = run(self, "hvinv_x1", read(os.path.join(CASES, "divider.spice")), ["A"], "Z",
                     os.path.join(ROOT, "verilog", "hvinv_x1.v"), prepared=False)
        self.assertEqual(result.mismatches, [0, 1])
        self.assertEqual(result.levels, ["X", "X"])
        for voltage in result.voltages:
            self.assertAlmostEqual(voltage, 1.65, places=2)

    def test_failed_runs(self):
        broken = ".subckt hvinv_x1 A Z VDD VSS\nX0 Z A VDD VDD nokit_pmos w=2u l=0.4u\n.ends hvinv_x1\n"
        with self.assertRaisesRegex(kpex_logic.BenchError, "ngspice"):
            run(self, "hvinv_x1", broken, ["A"], "Z", os.path.join(ROOT, "verilog", "hvinv_x1.v"), prepared=False)
        with self.assertRaisesRegex(kpex_logic.BenchError, "no Verilog model"):
            run(self, "hvinv_x1", read(os.path.join(CASES, "divider.spice")), ["A"], "Z",
                os.path.join(CASES, "no_such_model.v"), prepared=False)
        with self.assertRaisesRegex(kpex_logic.BenchError, "iverilog failed"):
            run(self, "hvinv_x1", read(os.path.join(CASES, "divider.spice")), ["A"], "Z",
                os.path.join(CASES, "nand2.v"), prepared=False)

    def test_extra_port(self):
        text = read(os.path.join(CASES, "divider.spice")).replace(".subckt hvinv_x1 A Z VDD VSS",
                                                                   ".subckt hvinv_x1 A E Z VDD VSS")
        with self.assertRaisesRegex(kpex_logic.BenchError, "ports outside char.toml: E"):
            run(self, "hvinv_x1", text, ["A"], "Z", os.path.join(ROOT, "verilog", "hvinv_x1.v"), prepared=False)

    def test_icarus_stderr(self):
        with self.assertRaisesRegex(kpex_logic.BenchError, "vvp failed"):
            run(self, "hvinv_x1", kpex_netlist(self, "hvinv_x1"), ["A"], "Z",
                os.path.join(CASES, "inverter_stderr.v"))

    def test_header(self):
        folder = tempfile.mkdtemp(prefix="kpex_logic_")
        self.addCleanup(shutil.rmtree, folder, True)
        path, vdd = header(folder)
        self.assertEqual(kpex_logic.header_vdd(path), vdd)
        for name, message in (("header_no_vdd.spice", "sets no vdd"), ("header_garbled_vdd.spice", "not a number"),
                              ("no_such_header.spice", "no corner header")):
            with self.subTest(name=name), self.assertRaisesRegex(kpex_logic.BenchError, message):
                kpex_logic.header_vdd(os.path.join(CASES, name))

    def test_magic_netlist(self):
        """The same walk on Magic's netlist of hvth12_x1 (signoff extract)
        gives no mismatch and the same level within 50 mV at every step."""
        table = char_table()
        inputs, output = kpex_logic.cell_pins("hvth12_x1", table)
        model = os.path.join(ROOT, "verilog", "hvth12_x1.v")
        path = os.path.join(ROOT, "build", "extracted", "hvth12_x1.spice")
        self.assertTrue(os.path.exists(path), "no %s: run signoff extract signoff/onset.toml hvth12_x1" % path)
        magic = run(self, "hvth12_x1", read(path), inputs, output, model, prepared=False)
        kpex = run(self, "hvth12_x1", kpex_netlist(self, "hvth12_x1"), inputs, output, model)
        self.assertEqual(magic.mismatches, [])
        self.assertEqual(kpex.mismatches, [])
        self.assertEqual(len(magic.voltages), 24)
        for first, second in zip(magic.voltages, kpex.voltages):
            self.assertLess(abs(first - second), 0.05)


# ---- Constant cells ----------------------------------------------------------

class ConstantTest(unittest.TestCase):
    """hvtie's klayout-pex netlist after power-up, against its Verilog model."""

    def run_tie(self, text, model=None, outputs=None):
        folder = tempfile.mkdtemp(prefix="kpex_logic_")
        self.addCleanup(shutil.rmtree, folder, True)
        text, ports = kpex_logic.prepare(text, "hvtie")
        netlist = os.path.join(folder, "hvtie.spice")
        with open(netlist, "w") as stream:
            stream.write(text)
        path, vdd = header(folder)
        return kpex_logic.compare_constant("hvtie", "hvtie", netlist, ports, outputs or {"H": "1", "L": "0"},
                                           path, vdd, model or os.path.join(ROOT, "verilog", "hvtie.v"), folder)

    def test_hvtie(self):
        result = self.run_tie(kpex_netlist(self, "hvtie"))
        self.assertEqual(result.report(""), ["hvtie_steps = 2", "hvtie_mismatches = 0"])
        self.assertGreater(result.voltages[0], 0.99 * 3.3)
        self.assertLess(result.voltages[1], 0.01 * 3.3)

    def test_swapped_outputs(self):
        """H and L exchanged at the ports: both samples differ, each named."""
        result = self.run_tie(swap(kpex_netlist(self, "hvtie"), "H", "L"))
        report = result.report("")
        self.assertEqual(report[:2], ["hvtie_steps = 2", "hvtie_mismatches = 2"])
        self.assertIn("H after VDD ramps up: ngspice H", report[2])
        self.assertIn("L after VDD ramps up: ngspice L", report[3])

    def test_model_against_char(self):
        """A model that disagrees with char.toml is refused before counting."""
        with self.assertRaisesRegex(kpex_logic.BenchError, "the Verilog model gives H = 1, char.toml 0"):
            self.run_tie(kpex_netlist(self, "hvtie"), outputs={"H": "0", "L": "0"})

    def test_missing_output(self):
        with self.assertRaisesRegex(kpex_logic.BenchError, "the netlist has no port Q"):
            self.run_tie(kpex_netlist(self, "hvtie"), outputs={"H": "1", "Q": "0"})


# ---- Registers ---------------------------------------------------------------

class LatchesTest(unittest.TestCase):

    def test_description(self):
        data = register("hvreg_data_x1")
        self.assertEqual(data.inputs, ["D0", "D1", "S", "R"])
        self.assertEqual(data.outputs, ["Q0", "Q1"])
        # vectors: bit 0 D0, bit 1 D1, bit 2 S, bit 3 R
        self.assertEqual(data.next(0b1100, (None, None)), (1, 0))
        self.assertEqual(data.next(0b0100, (1, 1)), (0, 0))
        self.assertEqual(data.next(0b0000, (1, 0)), (1, 0))
        self.assertEqual(data.next(0b0000, (None, None)), (None, None))
        self.assertEqual(data.next(0b0011, (None, None)), (1, 1))
        null = register("hvreg_null_x1")
        self.assertEqual(null.next(0b1100, (1, 1)), (0, 0))
        self.assertEqual(null.next(0b1011, (1, 1)), (0, 0))
        self.assertEqual(null.next(0b0000, (0, 1)), (0, 1))

    def test_bad_descriptions(self):
        table = kpex_logic.read_toml(os.path.join(REGISTERS, "latches_bad.toml"))["cell"]
        for name, message in (("no_enable", "no enable"), ("unknown_key", "unknown keys reset"),
                              ("unknown_pin", "names R, which is not an input"), ("garbled_clear", "ends early"),
                              ("output_is_input", "the output 'D'"), ("output_twice", "the output 'Q'"),
                              ("no_output", "the output None"), ("empty", "no list of latches"),
                              ("not_a_list", "no list of latches"), ("no_inputs", "no list of distinct inputs"),
                              ("with_function", "latches and a function"), ("clear_not_text", "the clear 1")):
            with self.subTest(name=name), self.assertRaisesRegex(kpex_logic.BenchError, re.escape(message)):
                kpex_logic.Latches(name, table[name])
        latches = kpex_logic.Latches("never_known", table["never_known"])
        with self.assertRaisesRegex(kpex_logic.BenchError, "no input sequence takes every output"):
            kpex_logic.latch_steps(latches)

    def test_walk(self):
        for cell, count in (("hvreg_null_x1", 119), ("hvreg_data_x1", 117)):
            with self.subTest(cell=cell):
                latches = register(cell)
                sequence, edges = kpex_logic.latch_steps(latches)
                self.assertEqual(len(sequence), count)
                self.assertEqual(len({node for node, _ in edges}), 21)
                self.assertEqual(len(edges), 84)
                taken = set()
                for before, step in zip(sequence, sequence[1:]):
                    self.assertEqual(step.node[1], before.held)
                    self.assertEqual(step.node[0], before.node[0] ^ (1 << latches.inputs.index(before.pin)))
                    taken.add((step.node, latches.inputs.index(step.pin)))
                self.assertEqual(sequence[0].node, (0, (None, None)))
                self.assertEqual(edges - taken, set())
                self.assertEqual(held_along(latches, sequence),
                                 [str(held) for step in sequence for held in step.held])

    def test_stored_states(self):
        """Every held pair at NULL inputs, and D falling with S and R low
        leaves the level it set."""
        for cell in ("hvreg_null_x1", "hvreg_data_x1"):
            with self.subTest(cell=cell):
                _, edges = kpex_logic.latch_steps(register(cell))
                self.assertEqual({state for (vector, state), _ in edges if vector == 0},
                                 {(0, 0), (0, 1), (1, 0), (1, 1)})
                for output, data in ((0, 0b01), (1, 0b10)):
                    holds = [(node, position) for node, position in edges
                             if node[0] == data and node[1][output] == 1 and position == output]
                    self.assertEqual(len(holds), 2)
                    for node, position in holds:
                        self.assertEqual(register(cell).edge(node, position)[1][output], 1)
        _, edges = kpex_logic.latch_steps(register("hvreg_data_x1"))
        self.assertEqual({state for (vector, state), _ in edges if vector & 0b1000}, {(1, 0)})

    def result(self, latches, sequence, edges, levels, values=None):
        return kpex_logic.LatchResult("t", latches, sequence, edges, voltages_of(levels), values or levels, 3.3)

    def test_clean(self):
        latches = register("hvreg_null_x1")
        sequence, edges = kpex_logic.latch_steps(latches)
        levels = held_along(latches, sequence)
        result = self.result(latches, sequence, edges, levels)
        self.assertEqual((result.mismatches, result.unapplied, result.departures), ([], [], []))
        result.check_model()
        self.assertEqual(result.report()[:3], ["t_steps = 119", "t_mismatches = 0", "t_unapplied = 0"])

    def once(self, sequence, wanted):
        """Index of the first step after which wanted holds and whose next
        edge the walk takes only once."""
        edges = [(step.node, step.pin) for step in sequence]
        return next(step.index for step in sequence[:-1]
                    if wanted(step) and edges.count(edges[step.index + 1]) == 1)

    def test_lost_hold(self):
        """Q0 reads 0 at one sample where it holds 1: one mismatch, and the
        next edge, which the walk takes once, is not applied."""
        latches = register("hvreg_null_x1")
        sequence, edges = kpex_logic.latch_steps(latches)
        levels = held_along(latches, sequence)
        step = self.once(sequence, lambda step: step.held[0] == 1 and not step.levels["D0"])
        found = list(levels)
        found[2 * step] = "0"
        result = self.result(latches, sequence, edges, found, levels)
        self.assertEqual(result.mismatches, [2 * step])
        following = sequence[step + 1]
        edge = (following.node, latches.inputs.index(following.pin))
        self.assertEqual(result.unapplied, [edge])
        self.assertIn("t did not apply %s" % kpex_logic.describe_edge(latches, edge), result.report())

    def test_unknown_before_edge(self):
        """A sample that reads X leaves the next edge unapplied."""
        latches = register("hvreg_data_x1")
        sequence, edges = kpex_logic.latch_steps(latches)
        levels = held_along(latches, sequence)
        step = self.once(sequence, lambda step: step.index >= 40)
        found = list(levels)
        found[2 * step + 1] = "X"
        result = self.result(latches, sequence, edges, found, levels)
        self.assertEqual(result.mismatches, [2 * step + 1])
        self.assertEqual(result.unapplied, [(sequence[step + 1].node, latches.inputs.index(sequence[step + 1].pin))])

    def test_missing_step(self):
        """The walk without its last step leaves exactly that edge and no
        other unapplied."""
        latches = register("hvreg_data_x1")
        sequence, edges = kpex_logic.latch_steps(latches)
        levels = held_along(latches, sequence[:-1])
        result = self.result(latches, sequence[:-1], edges, levels)
        self.assertEqual(result.unapplied, [(sequence[-1].node, latches.inputs.index(sequence[-1].pin))])
        self.assertEqual(result.mismatches, [])

    def test_wrong_description(self):
        """char.toml's description of hvreg_data_x1 with R clearing Q0 instead
        of setting it, against a netlist and a model that both follow the
        real one: no mismatch, but the model leaves the description and some
        of the description's states with R high are never held."""
        table = char_table()
        wrong = dict(table["hvreg_data_x1"], latches=[{"output": "Q0", "enable": "D0", "clear": "S | R"},
                                                      {"output": "Q1", "enable": "D1", "clear": "S | R"}])
        latches = kpex_logic.Latches("hvreg_data_x1", wrong)
        sequence, edges = kpex_logic.latch_steps(latches)
        levels = held_along(register("hvreg_data_x1"), sequence)
        result = self.result(latches, sequence, edges, levels)
        self.assertEqual(result.mismatches, [])
        self.assertTrue(result.departures)
        self.assertTrue(result.unapplied)
        self.assertTrue(any(node[0] & 0b1000 for node in result.unreached))
        with self.assertRaisesRegex(kpex_logic.BenchError, "the Verilog model gives Q0 = 1, char.toml's latches 0"):
            result.check_model()

    def test_models_against_description(self):
        """The Icarus side alone: each stand-in model holds the description's
        levels at every step, and the one with S over R departs only with
        S and R both high."""
        for cell, folder in (("hvreg_null_x1", REGISTERS), ("hvreg_data_x1", REGISTERS),
                             ("hvreg_data_x1", os.path.join(REGISTERS, "s_wins"))):
            with self.subTest(cell=cell, folder=folder):
                latches = register(cell)
                sequence, edges = kpex_logic.latch_steps(latches)
                with tempfile.TemporaryDirectory() as run:
                    printed = kpex_logic.run_icarus(run, cell, os.path.join(folder, cell + ".v"),
                                                    kpex_logic.testbench(cell, latches.inputs, latches.outputs,
                                                                         sequence), cell)
                values = kpex_logic.parse_display(printed, 2 * len(sequence), cell)
                expected = held_along(latches, sequence)
                wrong = [index for index, (value, level) in enumerate(zip(values, expected)) if value != level]
                if folder == REGISTERS:
                    self.assertEqual(wrong, [])
                else:
                    self.assertTrue(wrong)
                    for index in wrong:
                        step = sequence[index // 2]
                        self.assertEqual((index % 2, step.levels["S"], step.levels["R"]), (0, 1, 1))

    def test_settle(self):
        """A model delay of 4.94 ns settles before the sample 4.95 ns after
        the middle of the edge, and one of 4.96 ns does not."""
        latches = register("hvreg_null_x1")
        sequence, _ = kpex_logic.latch_steps(latches)
        expected = held_along(latches, sequence)
        source = read(os.path.join(REGISTERS, "hvreg_null_x1.v"))
        for delay, settled in (("4.9400", True), ("4.9600", False)):
            with self.subTest(delay=delay), tempfile.TemporaryDirectory() as run:
                model = os.path.join(run, "model.v")
                with open(model, "w") as stream:
                    stream.write(source.replace("(D0 => Q0) = (0.3000, 0.3000)",
                                                "(D0 => Q0) = (%s, %s)" % (delay, delay)))
                printed = kpex_logic.run_icarus(run, "hvreg_null_x1", model,
                                                kpex_logic.testbench("hvreg_null_x1", latches.inputs,
                                                                     latches.outputs, sequence), "t")
                values = kpex_logic.parse_display(printed, 2 * len(sequence), "t")
                wrong = [index for index, (value, level) in enumerate(zip(values, expected)) if value != level]
                self.assertEqual(wrong == [], settled)
                for index in wrong:
                    self.assertEqual(sequence[index // 2].pin, "D0")


class RegisterSimulationTest(unittest.TestCase):
    """The registers' CDL stands in for their klayout-pex netlists."""

    def test_schematics(self):
        for cell, count in (("hvreg_null_x1", 119), ("hvreg_data_x1", 117)):
            with self.subTest(cell=cell):
                result = run_register(self, cell, schematic(cell))
                self.assertEqual(len(result.voltages), 2 * count)
                self.assertEqual((result.mismatches, result.unapplied), ([], []))
                result.check_model()

    def test_hold_cut(self):
        """With the patch of tests/faults, X0 is an inverter of D0 and Q0 is
        D0 & !S & !R, so Q0 mismatches exactly where the description holds
        it high with D0 low, Q1 never, and the edges from those held levels
        are not applied."""
        latches = register("hvreg_null_x1")
        result = run_register(self, "hvreg_null_x1", schematic("hvreg_null_x1", HOLD_CUT))
        sequence, _ = kpex_logic.latch_steps(latches)
        expected = [2 * step.index for step in sequence if step.held[0] == 1 and not step.levels["D0"]]
        self.assertGreater(len(expected), 0)
        self.assertEqual(result.mismatches, expected)
        self.assertTrue(result.unapplied)
        for node, _ in result.unapplied:
            self.assertEqual((node[1][0], node[0] & 1), (1, 0))
        result.check_model()

    def test_reset_not_winning(self):
        """A model of hvreg_data_x1 with S over R differs from the netlist at
        Q0 wherever S and R are both high, and leaves the description."""
        result = run_register(self, "hvreg_data_x1", schematic("hvreg_data_x1"),
                              model=os.path.join(REGISTERS, "s_wins", "hvreg_data_x1.v"))
        self.assertTrue(result.mismatches)
        for index in result.mismatches:
            sample = result.sequence[index]
            self.assertEqual((sample.output, sample.step.levels["S"], sample.step.levels["R"]), ("Q0", 1, 1))
        with self.assertRaisesRegex(kpex_logic.BenchError, "the Verilog model gives Q0 = 0, char.toml's latches 1"):
            result.check_model()

    def test_bad_netlists(self):
        text = schematic("hvreg_null_x1")
        for name, changed, message in (
                ("garbled", text.replace("XMN7 Q1 X1 VSS VSS", "XMN7 Q1 X1 VSS"), "four nets"),
                ("truncated", text[:text.index("XMN5")], "no complete subcircuit"),
                ("no Q1 port", text.replace("R Q0 Q1 VDD", "R Q0 VDD"), "the netlist has no port Q1"),
                ("extra port", text.replace("R Q0 Q1 VDD", "R Q0 Q1 E VDD"), "ports outside char.toml: E")):
            with self.subTest(name=name), self.assertRaisesRegex(kpex_logic.BenchError, re.escape(message)):
                run_register(self, "hvreg_null_x1", changed)
        with self.assertRaisesRegex(kpex_logic.BenchError, "no Verilog model"):
            run_register(self, "hvreg_null_x1", text, model=os.path.join(REGISTERS, "no_such_model.v"))


# ---- Whole bench -------------------------------------------------------------

class MainTest(unittest.TestCase):

    def main(self, netlists, reference, root=ROOT, config="library.toml", verilog=None):
        folder = tempfile.mkdtemp(prefix="kpex_logic_")
        self.addCleanup(shutil.rmtree, folder, True)
        path, _ = header(folder)
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = kpex_logic.main(["--config", os.path.join(CASES, config), "--netlists", netlists,
                                      "--header", path, "--reference", reference, "--run", folder, "--root", root,
                                      "--verilog", verilog or os.path.join(ROOT, "verilog")])
        return status, output.getvalue().splitlines(), errors.getvalue()

    def registers(self, patch=None, reference_cell="hvreg_null_x1"):
        """A netlists folder with both registers from their CDL, hvreg_null_x1
        patched if patch is given, and the unpatched CDL of reference_cell as
        the reference."""
        folder = tempfile.mkdtemp(prefix="kpex_netlists_")
        self.addCleanup(shutil.rmtree, folder, True)
        for cell in ("hvreg_null_x1", "hvreg_data_x1"):
            with open(os.path.join(folder, cell + ".spice"), "w") as stream:
                stream.write(schematic(cell, patch if cell == "hvreg_null_x1" else None))
        reference = os.path.join(folder, "reference.spice")
        with open(reference, "w") as stream:
            stream.write(schematic(reference_cell))
        return folder, reference

    def test_registers(self):
        netlists, reference = self.registers()
        status, lines, errors = self.main(netlists, reference, config=os.path.join(REGISTERS, "library.toml"),
                                          verilog=REGISTERS)
        self.assertEqual(status, 0, errors)
        for line in ("hvreg_null_x1_steps = 119", "hvreg_null_x1_mismatches = 0", "hvreg_null_x1_unapplied = 0",
                     "hvreg_data_x1_steps = 117", "hvreg_data_x1_mismatches = 0", "hvreg_data_x1_unapplied = 0",
                     "hvreg_null_x1_magic_steps = 119", "hvreg_null_x1_magic_mismatches = 0"):
            self.assertIn(line, lines)
        self.assertEqual(lines[-2:], ["mismatches = 0", "unchecked = 0"])

    def test_register_hold_cut(self):
        """The hold cut in the klayout-pex stand-in of hvreg_null_x1 gives
        mismatches and leaves the register unchecked."""
        netlists, reference = self.registers(HOLD_CUT)
        status, lines, errors = self.main(netlists, reference, config=os.path.join(REGISTERS, "library_null.toml"),
                                          verilog=REGISTERS)
        self.assertEqual(status, 0, errors)
        count = [int(line.split("=")[1]) for line in lines if line.startswith("hvreg_null_x1_mismatches =")]
        self.assertEqual(len(count), 1)
        self.assertGreater(count[0], 0)
        self.assertIn("hvreg_null_x1_magic_mismatches = 0", lines)
        self.assertIn("not simulated: hvreg_null_x1", lines)
        self.assertEqual(lines[-2:], ["mismatches = %d" % count[0], "unchecked = 1"])

    def test_register_model_departs(self):
        netlists, reference = self.registers(reference_cell="hvreg_data_x1")
        status, lines, errors = self.main(netlists, reference, config=os.path.join(REGISTERS, "library_data.toml"),
                                          verilog=os.path.join(REGISTERS, "s_wins"))
        self.assertEqual(status, 1)
        self.assertIn("the Verilog model gives Q0 = 0, char.toml's latches 1", errors)
        self.assertFalse([line for line in lines if line.startswith(("mismatches", "unchecked"))])

    def test_missing_from_char(self):
        kpex_netlist(self, "hvinv_x1")
        status, lines, errors = self.main(KPEX, os.path.join(ROOT, "build", "extracted", "hvinv_x1.spice"))
        self.assertEqual(status, 0, errors)
        self.assertIn("hvinv_x1_steps = 2", lines)
        self.assertIn("hvinv_x1_magic_mismatches = 0", lines)
        self.assertIn("not simulated: hvth23_x1", lines)
        self.assertEqual(lines[-2:], ["mismatches = 0", "unchecked = 1"])

    def swapped_folder(self, text):
        """A netlists folder whose hvthxor_x1 is text, newer than its GDS."""
        folder = tempfile.mkdtemp(prefix="kpex_netlists_")
        self.addCleanup(shutil.rmtree, folder, True)
        with open(os.path.join(folder, "hvthxor_x1.spice"), "w") as stream:
            stream.write(text)
        return folder

    def check_total(self, kpex, magic, kpex_count, magic_count):
        """The whole bench on hvthxor_x1 with the given netlist texts."""
        netlists = self.swapped_folder(kpex)
        reference = os.path.join(netlists, "reference.spice")
        with open(reference, "w") as stream:
            stream.write(magic)
        status, lines, errors = self.main(netlists, reference, config="library_thxor.toml")
        self.assertEqual(status, 0, errors)
        self.assertIn("hvthxor_x1_mismatches = %d" % kpex_count, lines)
        self.assertIn("hvthxor_x1_magic_mismatches = %d" % magic_count, lines)
        self.assertEqual(lines[-2:], ["mismatches = %d" % (kpex_count + magic_count), "unchecked = 0"])

    def test_total_from_kpex(self):
        """B and C swapped in the klayout-pex netlist give the 20 mismatches
        of SimulationTest.test_swapped_inputs, and the Magic reference none."""
        magic = read(os.path.join(ROOT, "build", "extracted", "hvthxor_x1.spice"))
        self.check_total(swap(kpex_netlist(self, "hvthxor_x1"), "B", "C"), magic, 20, 0)

    def test_total_from_reference(self):
        """The same swap in the Magic reference alone counts in the total too."""
        magic = read(os.path.join(ROOT, "build", "extracted", "hvthxor_x1.spice"))
        self.check_total(kpex_netlist(self, "hvthxor_x1"), swap(magic, "B", "C"), 0, 20)

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as empty:
            status, lines, errors = self.main(empty, os.path.join(ROOT, "build", "extracted", "hvinv_x1.spice"))
        self.assertEqual(status, 1)
        self.assertIn("no klayout-pex netlist", errors)
        self.assertFalse([line for line in lines if line.startswith(("mismatches", "unchecked"))])

    def test_stale_netlist(self):
        source = kpex_netlist(self, "hvinv_x1")
        with tempfile.TemporaryDirectory() as netlists:
            path = os.path.join(netlists, "hvinv_x1.spice")
            with open(path, "w") as stream:
                stream.write(source)
            layout = os.path.getmtime(os.path.join(ROOT, "build", "gds", "hvinv_x1.gds"))
            os.utime(path, (layout - 1, layout - 1))
            status, lines, errors = self.main(netlists, os.path.join(ROOT, "build", "extracted", "hvinv_x1.spice"))
        self.assertEqual(status, 1)
        self.assertIn("is older than", errors)

    def test_missing_layout(self):
        kpex_netlist(self, "hvinv_x1")
        with tempfile.TemporaryDirectory() as root:
            status, lines, errors = self.main(KPEX, os.path.join(ROOT, "build", "extracted", "hvinv_x1.spice"), root)
        self.assertEqual(status, 1)
        self.assertIn("no layout", errors)

    def test_missing_reference(self):
        kpex_netlist(self, "hvinv_x1")
        status, lines, errors = self.main(KPEX, os.path.join(CASES, "no_such_netlist.spice"))
        self.assertEqual(status, 1)
        self.assertIn("no reference netlist", errors)


if __name__ == "__main__":
    unittest.main()
