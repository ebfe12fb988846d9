# ------------------------------------------------------------------------------
# test_verilog.py   Verilog models and their specify delays
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import tempfile
import unittest

import liberty
import logic
import test_liberty
import verilog


class VerilogTest(unittest.TestCase):

    def cell(self, data):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = os.path.join(folder.name, "x.lib")
        liberty.write(data, path)
        return {cell["name"]: cell for cell in liberty.children(liberty.read(path), "cell")}

    def test_delays_from_table(self):
        data = test_liberty.library()
        data["cells"][0]["timing"][0]["cell_rise"] = [[0.1, 0.2], [0.3, 0.4]]
        data["cells"][0]["timing"][0]["cell_fall"] = [[0.5, 0.6], [0.7, 0.8]]
        text = verilog.module(self.cell(data)["hvinv_x1"], 1, 0, "onset_typ_3p30V_25C")
        self.assertIn("(A => Z) = (0.3000, 0.7000);", text)
        self.assertIn("assign Z = ~A;", text)
        self.assertNotIn("VDD", text)

    def test_point_outside_grid(self):
        with self.assertRaisesRegex(verilog.VerilogError, "no grid point 2 0"):
            verilog.module(self.cell(test_liberty.library())["hvinv_x1"], 2, 0, "x")

    def test_no_function(self):
        cell = self.cell(test_liberty.library())["hvinv_x1"]
        for pin in liberty.children(cell, "pin"):
            pin["attributes"].pop("function", None)
        with self.assertRaisesRegex(verilog.VerilogError, "has no function"):
            verilog.module(cell, 0, 0, "x")

    def test_missing_arc(self):
        cell = self.cell(test_liberty.library())["hvinv_x1"]
        for pin in liberty.children(cell, "pin"):
            pin["groups"] = [group for group in pin["groups"] if group["type"] != "timing"]
        with self.assertRaisesRegex(verilog.VerilogError, "arcs from 0 of 1 inputs"):
            verilog.module(cell, 0, 0, "x")

    def test_physical_cell(self):
        text = verilog.module(self.cell(test_liberty.library())["hvtap"], 0, 0, "x")
        self.assertIn("module hvtap ();", text)
        self.assertNotIn("specify", text)

    def test_tie(self):
        data = test_liberty.library()
        data["cells"].append(test_liberty.tie())
        text = verilog.module(self.cell(data)["hvtie"], 0, 0, "x")
        self.assertIn("module hvtie (H, L);\n    output H;\n    output L;\n\n    assign H = 1'b1;\n"
                      "    assign L = 1'b0;\nendmodule", text)
        self.assertNotIn("input", text)
        self.assertNotIn("specify", text)

    def test_tie_with_arc(self):
        data = test_liberty.library()
        data["cells"].append(test_liberty.tie())
        cell = self.cell(data)["hvtie"]
        inverter = self.cell(test_liberty.library())["hvinv_x1"]
        timing = liberty.children([pin for pin in liberty.children(inverter, "pin") if pin["name"] == "Z"][0],
                                  "timing")[0]
        liberty.children(cell, "pin")[0]["groups"].append(timing)
        with self.assertRaisesRegex(verilog.VerilogError, "hvtie/H has arcs from 1 of 0 inputs"):
            verilog.module(cell, 0, 0, "x")


# ---- Registers ---------------------------------------------------------------

INPUTS = ["D0", "D1", "S", "R"]


def data_register():
    """hvreg_data_x1 with both rails, as the writer takes it."""
    cell = test_liberty.register()
    cell["inputs"].insert(1, dict(cell["inputs"][0], name="D1"))
    cell["latches"].append({"variable": "IQ1", "inverse": "IQ1N", "enable": "D1", "data": "1", "clear": "S | R"})
    cell["outputs"].append({"name": "Q1", "function": "IQ1", "max_capacitance": 0.005})
    cell["timing"] += [test_liberty.register_arc("D1", "Q1", "rising_edge", None, "rise"),
                       test_liberty.register_arc("S", "Q1", "clear", "negative_unate", "fall"),
                       test_liberty.register_arc("S", "Q1", "combinational_rise", "negative_unate", "rise"),
                       test_liberty.register_arc("R", "Q1", "clear", "negative_unate", "fall"),
                       test_liberty.register_arc("R", "Q1", "combinational_rise", "negative_unate", "rise")]
    cell["timing"][1]["cell_fall"] = [[0.5, 0.6], [0.7, 0.8]]
    return cell


class RegisterTest(unittest.TestCase):

    def cell(self, data=None):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = os.path.join(folder.name, "x.lib")
        library = test_liberty.library()
        library["cells"].append(data or data_register())
        library["constraint"] = {"slews_ns": [0.02, 0.3], "loads_pf": [0.001, 0.1]}
        liberty.write(library, path)
        return [cell for cell in liberty.children(liberty.read(path), "cell") if cell["name"] == "hvreg_data_x1"][0]

    def test_model(self):
        text = verilog.module(self.cell(), 1, 0, "onset_typ_3p30V_25C")
        self.assertIn("module hvreg_data_x1 (D0, D1, S, R, Q0, Q1);", text)
        self.assertIn("    reg IQ0, IQ1;\n", text)
        self.assertIn("    always @* IQ0 = (R) ? 1'b1 : (S & ~R) ? 1'b0 : (D0) ? 1'b1 : IQ0;", text)
        self.assertIn("    always @* IQ1 = (S | R) ? 1'b0 : (D1) ? 1'b1 : IQ1;", text)
        self.assertIn("    assign Q0 = IQ0;", text)
        # one edge from the enable, both from S, each from the table that holds it
        self.assertIn("        (D0 => Q0) = 0.3000;", text)
        self.assertIn("        (S => Q0) = (0.3000, 0.7000);", text)
        self.assertNotIn("VDD", text)

    def test_missing_arc(self):
        cell = self.cell()
        for pin in liberty.children(cell, "pin"):
            if pin["name"] == "Q1":
                pin["groups"] = [group for group in pin["groups"] if group["attributes"].get("related_pin") != "R"]
        with self.assertRaisesRegex(verilog.VerilogError, "Q1 has arcs from D1 S, not from its latch's pins D1 S R"):
            verilog.module(cell, 0, 0, "x")

    def test_latch_without_clear(self):
        cell = self.cell()
        liberty.children(cell, "latch")[1]["attributes"].pop("clear")
        with self.assertRaisesRegex(verilog.VerilogError, "latch IQ1 has no clear"):
            verilog.module(cell, 0, 0, "x")

    def test_against_latches(self):
        """Icarus walks the model to every state of the latch description and
        moves each pin from there, from power-up at x."""
        rails = [logic.Rail("Q0", "D0", "S", "R", INPUTS), logic.Rail("Q1", "D1", "S | R", None, INPUTS)]
        model = logic.Register(INPUTS, rails)
        vectors = []
        for state, path in model.states().items():
            for pin in INPUTS:
                vectors += list(path) + [model.flip(state[0], pin)]
        expected, stored = [], (None, None)
        for levels in vectors:
            stored = model.step(levels, stored)
            expected.append("".join("x" if level is None else str(level) for level in stored))
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, "cell.v"), "w") as stream:
            stream.write(verilog.module(self.cell(), 0, 0, "x"))
        steps = ["#1 vector = 4'b%s; #1 $display(\"LEVELS %%b%%b\", Q0, Q1);" % "".join(map(str, levels))
                 for levels in vectors]
        with open(os.path.join(folder, "bench.v"), "w") as stream:
            stream.write("`timescale 1ns/1ps\nmodule bench; reg [3:0] vector; wire Q0, Q1;\n"
                         "hvreg_data_x1 dut(vector[3], vector[2], vector[1], vector[0], Q0, Q1);\n"
                         "initial begin #1 $display(\"LEVELS %%b%%b\", Q0, Q1);\n%s\n$finish; end\nendmodule\n"
                         % "\n".join(steps))
        subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "cell.v"], cwd=folder, check=True)
        output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True,
                                text=True).stdout
        found = [line.split()[1] for line in output.splitlines() if line.startswith("LEVELS")]
        self.assertEqual(found[0], "xx")
        self.assertEqual(found[1:], expected)
        self.assertGreater(len(expected), 80)


if __name__ == "__main__":
    unittest.main()
