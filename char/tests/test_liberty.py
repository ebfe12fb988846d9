# ------------------------------------------------------------------------------
# test_liberty.py   Liberty writer refusals and reader
# ------------------------------------------------------------------------------

import copy
import os
import tempfile
import types
import unittest

import liberty


def library():
    table = [[0.1, 0.2], [0.3, 0.4]]
    timing = {"related_pin": "A", "sense": "negative_unate"}
    for name in liberty.TIMING_TABLES + liberty.POWER_TABLES:
        timing[name] = copy.deepcopy(table)
    corner = types.SimpleNamespace(name="typ_3p30V_25C", process="tt", vdd=3.3, temp=25.0)
    return {
        "name": "onset_typ_3p30V_25C", "corner": corner,
        "grid": {"slews_ns": [0.02, 0.1], "loads_pf": [0.001, 0.005]},
        "thresholds": {"delay_pct": 50, "slew_lower_pct": 10, "slew_upper_pct": 90},
        "cells": [
            {"name": "hvinv_x1", "area": 7.2576,
             "inputs": [{"name": "A", "capacitance": 0.005, "rise_capacitance": 0.005, "fall_capacitance": 0.005,
                         "max_transition": 0.1}],
             "output": {"name": "Z", "function": "!A", "max_capacitance": 0.005},
             "timing": [timing],
             "leakage": [("!A", 0.39), ("A", 0.88)]},
            {"name": "hvtap", "area": 4.8384, "physical": True},
        ],
    }


class WriterTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "out.lib")

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, data, pattern):
        with self.assertRaisesRegex(liberty.LibertyError, pattern):
            liberty.write(data, self.path)
        self.assertFalse(os.path.exists(self.path), "a refused library must write no file")

    def test_round_trip(self):
        liberty.write(library(), self.path)
        group = liberty.read(self.path)
        cells = {cell["name"]: cell for cell in liberty.children(group, "cell")}
        self.assertEqual(sorted(cells), ["hvinv_x1", "hvtap"])
        pin = [pin for pin in liberty.children(cells["hvinv_x1"], "pin") if pin["name"] == "Z"][0]
        self.assertEqual(pin["attributes"]["function"], "!A")
        timing = liberty.children(pin, "timing")[0]
        table = liberty.children(timing, "cell_fall")[0]
        self.assertEqual(liberty.values(table), [[0.1, 0.2], [0.3, 0.4]])
        self.assertEqual(liberty.index_of(table, group, "index_2"), [0.001, 0.005])
        self.assertEqual(group["attributes"]["slew_lower_threshold_pct_rise"], "10")

    def test_missing_table(self):
        data = library()
        del data["cells"][0]["timing"][0]["rise_transition"]
        self.refused(data, "hvinv_x1 A to Z rise_transition table is missing")

    def test_empty_table(self):
        data = library()
        data["cells"][0]["timing"][0]["fall_power"] = None
        self.refused(data, "fall_power table is missing")

    def test_short_table(self):
        data = library()
        data["cells"][0]["timing"][0]["cell_rise"] = [[0.1, 0.2]]
        self.refused(data, "cell_rise table is not 2 by 2")

    def test_not_a_number(self):
        data = library()
        data["cells"][0]["timing"][0]["cell_fall"][1][0] = float("nan")
        self.refused(data, "cell_fall table is missing or not a number")

    def test_missing_arc(self):
        data = library()
        data["cells"][0]["timing"] = []
        self.refused(data, "not from every input")

    def test_missing_capacitance(self):
        data = library()
        del data["cells"][0]["inputs"][0]["rise_capacitance"]
        self.refused(data, "hvinv_x1/A rise_capacitance")

    def test_missing_leakage(self):
        data = library()
        data["cells"][0]["leakage"] = []
        self.refused(data, "no leakage state")


def tie():
    return {"name": "hvtie", "area": 7.2576, "constant": True, "leakage": 0.0,
            "outputs": [{"name": "H", "function": "1"}, {"name": "L", "function": "0"}]}


def fill():
    return {"name": "hvfill_1", "area": 2.4192, "physical": True, "filler": True}


class ConstantAndFillTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "out.lib")

    def tearDown(self):
        self.folder.cleanup()

    def written(self, *cells):
        data = library()
        data["cells"] += list(cells)
        liberty.write(data, self.path)
        return {cell["name"]: cell for cell in liberty.children(liberty.read(self.path), "cell")}

    def test_tie_group(self):
        cell = self.written(tie())["hvtie"]
        self.assertEqual(cell["attributes"], {"area": "7.2576", "cell_leakage_power": "0"})
        pins = {pin["name"]: pin for pin in liberty.children(cell, "pin")}
        self.assertEqual(sorted(pins), ["H", "L"])
        for name, function in (("H", "1"), ("L", "0")):
            self.assertEqual(pins[name]["attributes"], {"direction": "output", "function": function})
            self.assertEqual(pins[name]["groups"], [])
        self.assertEqual([group["type"] for group in cell["groups"]], ["pin", "pin"])

    def test_tie_leakage_written(self):
        data = tie()
        data["leakage"] = 0.0123
        self.assertEqual(self.written(data)["hvtie"]["attributes"]["cell_leakage_power"], "0.0123")

    def test_fill_group(self):
        cells = self.written(fill())
        self.assertEqual(cells["hvfill_1"]["attributes"],
                         {"area": "2.4192", "dont_touch": "true", "dont_use": "true", "is_filler_cell": "true",
                          "cell_leakage_power": "0"})
        self.assertEqual(cells["hvfill_1"]["groups"], [])
        self.assertNotIn("is_filler_cell", cells["hvtap"]["attributes"])

    def test_tie_refusals(self):
        for change, pattern in (({"outputs": []}, "hvtie has no output"),
                                ({"outputs": [{"name": "H", "function": "A"}]}, "hvtie/H has function A"),
                                ({"leakage": -0.001}, "hvtie leakage is negative"),
                                ({"leakage": float("nan")}, "hvtie leakage is missing or not a number"),
                                ({"leakage": None}, "hvtie leakage is missing")):
            with self.subTest(change=change):
                data = library()
                data["cells"].append(dict(tie(), **change))
                with self.assertRaisesRegex(liberty.LibertyError, pattern):
                    liberty.write(data, self.path)
                self.assertFalse(os.path.exists(self.path))

    def test_fill_without_area(self):
        data = library()
        data["cells"].append(dict(fill(), area=None))
        with self.assertRaisesRegex(liberty.LibertyError, "hvfill_1 area"):
            liberty.write(data, self.path)


class ReaderTest(unittest.TestCase):

    def read_text(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".lib", delete=False) as stream:
            stream.write(text)
        try:
            return liberty.read(stream.name)
        finally:
            os.remove(stream.name)

    def test_missing_file(self):
        with self.assertRaisesRegex(liberty.LibertyError, "no Liberty"):
            liberty.read("/nonexistent/onset.lib")

    def test_unclosed(self):
        with self.assertRaises(liberty.LibertyError):
            self.read_text("library (x) {\n  cell (a) {\n    area : 1;\n")

    def test_missing_semicolon(self):
        with self.assertRaises(liberty.LibertyError):
            self.read_text("library (x) {\n  time_unit : \"1ns\"\n}\n")

    def test_index_from_template_only(self):
        # a cell that shares the template's name must not stand in for it
        group = self.read_text("\n".join([
            "library (x) {",
            "  lu_table_template (t) {",
            "    index_1 (\"0.1, 0.3\");",
            "  }",
            "  cell (t) {",
            "    area : 1;",
            "  }",
            "  cell (c) {",
            "    cell_rise (t) {",
            "      values (\"1, 2\");",
            "    }",
            "  }",
            "}"]) + "\n")
        cell = [cell for cell in liberty.children(group, "cell") if cell["name"] == "c"][0]
        self.assertEqual(liberty.index_of(liberty.children(cell, "cell_rise")[0], group, "index_1"), [0.1, 0.3])

    def test_garbled_values(self):
        group = self.read_text("library (x) {\n  t () {\n    values (\"1, x\");\n  }\n}\n")
        with self.assertRaisesRegex(liberty.LibertyError, "not a number"):
            liberty.values(liberty.children(group, "t")[0])


# ---- Registers ---------------------------------------------------------------

def register_arc(pin, output, kind, sense, edge):
    timing = {"related_pin": pin, "pin": output, "type": kind, "sense": sense}
    for name in ("cell_", "_transition", "_power"):
        timing[name + edge if name == "cell_" else edge + name] = [[0.1, 0.2], [0.3, 0.4]]
    return timing


def register():
    """hvreg_data_x1's rail 0 alone, with R presetting over S."""
    cube = [[[0.02, 0.3], [0.03, 0.31]], [[0.01, 0.29], [0.02, 0.3]]]
    return {
        "name": "hvreg_data_x1", "area": 16.0,
        "inputs": [{"name": pin, "capacitance": 0.005, "rise_capacitance": 0.005, "fall_capacitance": 0.005,
                    "max_transition": 0.1} for pin in ("D0", "S", "R")],
        "latches": [{"variable": "IQ0", "inverse": "IQ0N", "enable": "D0", "data": "1", "clear": "S & !R",
                     "preset": "R"}],
        "outputs": [{"name": "Q0", "function": "IQ0", "max_capacitance": 0.005}],
        "timing": [register_arc("D0", "Q0", "rising_edge", None, "rise"),
                   register_arc("S", "Q0", "clear", "negative_unate", "fall"),
                   register_arc("S", "Q0", "combinational_rise", "negative_unate", "rise"),
                   register_arc("R", "Q0", "preset", "positive_unate", "rise"),
                   register_arc("R", "Q0", "clear", "positive_unate", "fall")],
        "constraints": [{"pin": "S", "related_pin": "D0", "related_output": "Q0", "type": kind, "edge": "fall",
                         "values": copy.deepcopy(cube) if kind.startswith("recovery") else
                         [[[-value for value in row] for row in plane] for plane in cube]}
                        for kind in ("recovery_falling", "removal_falling")],
        "leakage": [("!D0 & !S & !R & Q0", 2.1), ("D0 & S & !R", 1.7)],
    }


def active_low():
    """register() with S clearing while low."""
    cell = register()
    cell["latches"][0]["clear"] = "!S & !R"
    cell["timing"][1]["sense"] = "positive_unate"
    cell["timing"][2]["sense"] = "positive_unate"
    cell["timing"][4]["sense"] = "positive_unate"
    for entry in cell["constraints"]:
        entry["edge"] = "rise"
    return cell


class RegisterTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "out.lib")

    def tearDown(self):
        self.folder.cleanup()

    def data(self, cell=None):
        data = library()
        data["cells"].append(cell or register())
        data["constraint"] = {"slews_ns": [0.02, 0.3], "loads_pf": [0.001, 0.1]}
        return data

    def refused(self, cell, pattern, data=None):
        with self.assertRaisesRegex(liberty.LibertyError, pattern):
            liberty.write(data or self.data(cell), self.path)
        self.assertFalse(os.path.exists(self.path), "a refused library must write no file")

    def test_round_trip(self):
        liberty.write(self.data(), self.path)
        group = liberty.read(self.path)
        template = [child for child in group["groups"] if child["name"] == "constraint_2x2x2"][0]
        self.assertEqual(template["attributes"]["variable_3"], "related_out_total_output_net_capacitance")
        cell = [cell for cell in liberty.children(group, "cell") if cell["name"] == "hvreg_data_x1"][0]
        latch = liberty.children(cell, "latch")[0]
        self.assertEqual(latch["name"], "IQ0")
        self.assertEqual(latch["attributes"], {"enable": "D0", "data_in": "1", "clear": "S & !R", "preset": "R"})
        pins = {pin["name"]: pin for pin in liberty.children(cell, "pin")}
        self.assertEqual(pins["Q0"]["attributes"]["function"], "IQ0")
        kinds = [(timing["attributes"]["related_pin"], timing["attributes"]["timing_type"],
                  timing["attributes"].get("timing_sense")) for timing in liberty.children(pins["Q0"], "timing")]
        self.assertEqual(kinds, [("D0", "rising_edge", None), ("S", "clear", "negative_unate"),
                                 ("S", "combinational_rise", "negative_unate"), ("R", "preset", "positive_unate"),
                                 ("R", "clear", "positive_unate")])
        recovery = liberty.children(pins["S"], "timing")[0]
        self.assertEqual(recovery["attributes"], {"related_pin": "D0", "related_output_pin": "Q0",
                                                  "timing_type": "recovery_falling"})
        self.assertEqual(liberty.values(liberty.children(recovery, "fall_constraint")[0]),
                         [[0.02, 0.3], [0.03, 0.31], [0.01, 0.29], [0.02, 0.3]])
        powers = liberty.children(pins["Q0"], "internal_power")
        self.assertEqual([power["attributes"]["related_pin"] for power in powers], ["D0", "S", "R"])
        self.assertEqual([child["type"] for child in powers[1]["groups"]], ["rise_power", "fall_power"])
        self.assertEqual(cell["attributes"]["cell_leakage_power"], "1.9")

    def test_missing_clear(self):
        cell = register()
        cell["latches"][0]["clear"] = ""
        self.refused(cell, "the latch of hvreg_data_x1/Q0 has no clear, and S has a clear arc to it")

    def test_clear_of_wrong_sense(self):
        cell = register()
        cell["latches"][0]["clear"] = "!S & !R"
        self.refused(cell, "S to Q0 clear arc is negative_unate, and the latch's clear is negative in S")

    def test_clear_without_its_arc(self):
        cell = register()
        cell["latches"][0]["clear"] = "(S | D0) & !R"
        self.refused(cell, "no clear arc from D0 to Q0")

    def test_preset_of_wrong_sense(self):
        cell = register()
        cell["latches"][0]["preset"] = "!R"
        cell["latches"][0]["clear"] = "S & R"
        self.refused(cell, "R to Q0 preset arc is positive_unate, and the latch's preset is negative in R")

    def test_enable_arc_missing(self):
        cell = register()
        cell["timing"] = cell["timing"][1:]
        self.refused(cell, "no enable arc from D0 to Q0")

    def test_enable_of_wrong_sense(self):
        cell = register()
        cell["latches"][0]["enable"] = "!D0"
        self.refused(cell, "D0 to Q0 rising_edge arc is rising_edge, and the latch's enable is negative in D0")

    def test_missing_enable(self):
        cell = register()
        cell["latches"][0]["enable"] = " "
        self.refused(cell, "latch IQ0 of hvreg_data_x1 has no enable")

    def test_garbled_latch(self):
        cell = register()
        cell["latches"][0]["clear"] = "S & & R"
        self.refused(cell, "latch IQ0 of hvreg_data_x1 clear")

    def test_output_not_a_latch(self):
        cell = register()
        cell["outputs"][0]["function"] = "IQ1"
        self.refused(cell, "Q0 has function IQ1, which is no latch")

    def test_arc_with_both_edges(self):
        cell = register()
        cell["timing"][1]["cell_rise"] = [[0.1, 0.2], [0.3, 0.4]]
        self.refused(cell, "S to Q0 clear arc has rise and fall tables, not fall")

    def test_arc_table_short(self):
        cell = register()
        cell["timing"][0]["rise_power"] = [[0.1, 0.2]]
        self.refused(cell, "D0 to Q0 rising_edge arc rise_power table is not 2 by 2")

    def test_constraint_of_an_enable(self):
        cell = register()
        cell["constraints"][0]["pin"] = "D0"
        cell["constraints"][0]["related_pin"] = "S"
        self.refused(cell, "does not join a clear or preset of Q0's latch to its enable")

    def test_missing_or_garbled_data(self):
        for data, pattern in (("", "latch IQ0 of hvreg_data_x1 has no data"), (None, "has no data"),
                              ("1 &", "latch IQ0 of hvreg_data_x1 data")):
            with self.subTest(data=data):
                cell = register()
                cell["latches"][0]["data"] = data
                self.refused(cell, pattern)

    def test_garbled_constraint(self):
        for change in ({"type": "recovery_sideways"}, {"edge": "high"}, {"type": None}):
            with self.subTest(change=change):
                cell = register()
                cell["constraints"][0].update(change)
                self.refused(cell, "is no recovery or removal of a rising or falling pin")

    # ---- Edges and senses from the latch

    def test_constraint_on_the_enable_opening(self):
        cell = register()
        cell["constraints"][0]["type"] = "recovery_rising"
        self.refused(cell, "recovery_rising of S against D0 is timed on D0 rising, "
                           "and the latch's enable closes on D0 falling")

    def test_constraint_on_an_enable_active_low(self):
        cell = register()
        cell["latches"][0]["enable"] = "!D0"
        cell["timing"][0]["type"] = "falling_edge"
        for entry in cell["constraints"]:
            entry["type"] = entry["type"].replace("falling", "rising")
        liberty.write(self.data(cell), self.path)

    def test_constraint_on_the_clear_asserting(self):
        cell = register()
        cell["constraints"][0]["edge"] = "rise"
        self.refused(cell, "recovery_falling of S against D0 is a rise_constraint, "
                           "and the latch's clear and preset are released on S falling")

    def test_clear_active_low(self):
        liberty.write(self.data(active_low()), self.path)
        cell = liberty.children(liberty.read(self.path), "cell")[-1]
        pin = [pin for pin in liberty.children(cell, "pin") if pin["name"] == "S"][0]
        self.assertEqual([child["type"] for child in liberty.children(pin, "timing")[0]["groups"]],
                         ["rise_constraint"])

    def test_constraint_of_a_clear_active_low_on_its_fall(self):
        cell = active_low()
        cell["constraints"][1]["edge"] = "fall"
        self.refused(cell, "removal_falling of S against D0 is a fall_constraint, "
                           "and the latch's clear and preset are released on S rising")

    def test_release_of_wrong_sense(self):
        cell = register()
        cell["timing"][2]["sense"] = "positive_unate"
        self.refused(cell, "S to Q0 combinational_rise arc is positive_unate, "
                           "and the latch of Q0 makes it only negative_unate")

    def test_release_of_a_clear_active_low_of_wrong_sense(self):
        cell = active_low()
        cell["timing"][2]["sense"] = "negative_unate"
        self.refused(cell, "S to Q0 combinational_rise arc is negative_unate, "
                           "and the latch of Q0 makes it only positive_unate")

    def test_arc_the_latch_never_makes(self):
        cell = register()
        cell["timing"].append(register_arc("D0", "Q0", "combinational_fall", "positive_unate", "fall"))
        self.refused(cell, "D0 to Q0 combinational_fall arc is one that the latch of Q0 never makes")

    def test_combinational_fall_of_a_data_pin(self):
        # with data A the enable passes A, so A falling under it lowers Q0
        cell = register()
        cell["inputs"].append(dict(cell["inputs"][0], name="A"))
        cell["latches"][0]["data"] = "A"
        cell["timing"].append(register_arc("A", "Q0", "combinational_fall", "positive_unate", "fall"))
        liberty.write(self.data(cell), self.path)

    def test_constraint_cube(self):
        for change, pattern in (([[[0.1, 0.2], [0.3, 0.4]]], "is not 2 by 2 by 2"),
                                ([[[0.1, 0.2], [0.3]], [[0.1, 0.2], [0.3, 0.4]]], "is not 2 by 2"),
                                ([[[0.1, 0.2], [0.3, float("inf")]], [[0.1, 0.2], [0.3, 0.4]]],
                                 "missing or not a number")):
            with self.subTest(change=change):
                cell = register()
                cell["constraints"][1]["values"] = change
                self.refused(cell, pattern)

    def test_constraint_without_grid(self):
        data = self.data()
        del data["constraint"]
        self.refused(None, "has no constraint grid", data)

    def test_missing_leakage(self):
        cell = register()
        cell["leakage"] = []
        self.refused(cell, "hvreg_data_x1 has no leakage state")


if __name__ == "__main__":
    unittest.main()
