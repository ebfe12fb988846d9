# ------------------------------------------------------------------------------
# test_spice.py   Parsing of ngspice results and failed runs
# ------------------------------------------------------------------------------

import os
import shutil
import tempfile
import unittest

import spice


def point(row, column, values=None):
    values = values or ["1e-10"] * len(spice.ARC_FIELDS)
    return "point %d %d %s" % (row, column, " ".join(values))


class ParsePointsTest(unittest.TestCase):

    def test_whole_grid(self):
        lines = [point(row, column) for row in range(2) for column in range(2)]
        points = spice.parse_points(lines, 2, 2, "cell at corner, arc A")
        self.assertEqual(points[(1, 1)]["d1"], 1e-10)

    def test_missing_point(self):
        lines = [point(0, 0), point(0, 1), point(1, 0)]
        with self.assertRaisesRegex(spice.SpiceError, "cell at corner, arc A: 3 of 4 grid points"):
            spice.parse_points(lines, 2, 2, "cell at corner, arc A")

    def test_missing_value(self):
        # what echo prints where a measure failed and its variable is unknown
        lines = [point(0, 0, ["1e-10"] * (len(spice.ARC_FIELDS) - 1))]
        with self.assertRaisesRegex(spice.SpiceError, "cannot read result line"):
            spice.parse_points(lines, 1, 1, "arc A")

    def test_garbled_number(self):
        values = ["1e-10"] * len(spice.ARC_FIELDS)
        values[2] = "$&d2"
        with self.assertRaisesRegex(spice.SpiceError, "'\\$&d2' is not a number"):
            spice.parse_points([point(0, 0, values)], 1, 1, "arc A")

    def test_not_finite(self):
        values = ["1e-10"] * len(spice.ARC_FIELDS)
        values[0] = "nan"
        with self.assertRaisesRegex(spice.SpiceError, "not finite"):
            spice.parse_points([point(0, 0, values)], 1, 1, "arc A")

    def test_repeated_point(self):
        with self.assertRaisesRegex(spice.SpiceError, "repeated or outside"):
            spice.parse_points([point(0, 0), point(0, 0)], 1, 2, "arc A")

    def test_outside_grid(self):
        with self.assertRaisesRegex(spice.SpiceError, "repeated or outside"):
            spice.parse_points([point(0, 2)], 1, 2, "arc A")

    def test_stray_line(self):
        with self.assertRaisesRegex(spice.SpiceError, "cannot read result line 'Warning: x'"):
            spice.parse_points([point(0, 0), "Warning: x"], 1, 1, "arc A")


class RampTest(unittest.TestCase):

    def test_ramp_spans_thresholds(self):
        self.assertAlmostEqual(spice.ramp_time({"slew_lower_pct": 10, "slew_upper_pct": 90}, 0.8), 1.0)
        self.assertAlmostEqual(spice.ramp_time({"slew_lower_pct": 20, "slew_upper_pct": 80}, 0.6), 1.0)

    def test_ramp_in_deck(self):
        thresholds = {"delay_pct": 50, "slew_lower_pct": 20, "slew_upper_pct": 80}
        corner = type("Corner", (), {"process": "tt", "vdd": 3.3, "temp": 25.0, "params": {}})()
        run = {"start_ns": 0.2, "half_ns": 1.0, "half_slew_factor": 1.5, "half_ns_per_ff": 0.1, "step_ps": 100,
               "options": "reltol=1e-6"}
        deck = spice.arc_deck("t", "c", ["A", "Z", "VDD", "VSS"], corner, "c.spice", "A", {}, "Z", "fall",
                              {"slews_ns": [0.6], "loads_pf": [0.001]}, run, thresholds)
        self.assertIn("alterparam ramp=1e-09", deck)
        self.assertIn("val=0.66 ", deck)


class ParseStatesTest(unittest.TestCase):

    def test_states(self):
        self.assertEqual(spice.parse_states(["state 1 2e-13 0", "state 0 1e-13 3.3"], 2, "leakage"),
                         [(1e-13, 3.3), (2e-13, 0.0)])

    def test_missing_state(self):
        with self.assertRaisesRegex(spice.SpiceError, "1 of 2 states"):
            spice.parse_states(["state 0 1e-13 3.3"], 2, "leakage")

    def test_garbled_state(self):
        with self.assertRaisesRegex(spice.SpiceError, "cannot read result line"):
            spice.parse_states(["state zero 1e-13 3.3"], 1, "leakage")

    def test_two_outputs(self):
        self.assertEqual(spice.parse_levels(["state 0 2e-18 3.3 0"], 1, 2, "leakage"), [(2e-18, [3.3, 0.0])])
        with self.assertRaisesRegex(spice.SpiceError, "cannot read result line"):
            spice.parse_levels(["state 0 2e-18 3.3"], 1, 2, "leakage")

    def test_deck_without_inputs(self):
        corner = type("Corner", (), {"process": "tt", "vdd": 3.3, "temp": 25.0, "params": {}})()
        deck = spice.leakage_deck("t", "hvtie", ["H", "L", "VDD", "VSS"], corner, "hvtie.spice", [], ["H", "L"], [{}],
                                  "reltol=1e-6")
        self.assertNotIn("level_", deck)
        self.assertIn("echo \"state 0 $&supply $&out_H $&out_L\" >> results.txt", deck)


class RegisterDeckTest(unittest.TestCase):

    def setUp(self):
        self.corner = type("Corner", (), {"process": "tt", "vdd": 3.3, "temp": 25.0, "params": {}})()
        self.run = {"start_ns": 0.2, "half_ns": 1.0, "half_slew_factor": 1.5, "half_ns_per_ff": 0.1, "step_ps": 100,
                    "options": "reltol=1e-6", "register_dc_iterations": 300}
        self.thresholds = {"delay_pct": 50, "slew_lower_pct": 10, "slew_upper_pct": 90}
        self.ports = ["D0", "D1", "S", "R", "Q0", "Q1", "VDD", "VSS"]
        self.vector = {"D0": 1, "D1": 0, "S": 1, "R": 0}

    def test_race_order(self):
        """A positive gap moves the pin first, by the gap between the two
        edges' 50% points, and a negative one moves related first."""
        deck = spice.race_deck("t", "hvreg_null_x1", self.ports, self.corner, "c.spice", ["D0", "D1", "S", "R"],
                               ["Q0", "Q1"], self.vector, {}, "S", "D0", [(0.3, 0.02, 0.001, 0.05),
                                                                           (0.3, 0.02, 0.001, -0.05)],
                               self.run, self.thresholds)
        self.assertIn("itl1=300", deck)
        self.assertNotIn(".nodeset", deck)
        self.assertIn("vin_S S 0 pwl(0 3.3 {at_pin} 3.3 {at_pin+ramp_pin} 0)", deck)
        self.assertIn("vin_D1 D1 0 pwl(0 0)", deck)
        values = [dict(line.split()[1].split("=") for line in block.splitlines() if line.startswith("alterparam"))
                  for block in deck.split("reset")[:2]]
        for found, gap in zip(values, (0.05, -0.05)):
            centre = {name: float(found["at_" + name]) + float(found["ramp_" + name]) / 2
                      for name in ("pin", "related")}
            self.assertAlmostEqual((centre["related"] - centre["pin"]) * 1e9, gap)
            self.assertGreater(min(float(found["at_pin"]), float(found["at_related"])), 0)

    def test_return_edge_at_one_point(self):
        grid = {"slews_ns": [0.02, 0.3], "loads_pf": [0.001, 0.04]}
        deck = spice.sequence_deck("t", "hvreg_null_x1", self.ports, self.corner, "c.spice", ["D0", "D1", "S", "R"],
                                   ["Q0", "Q1"], dict(self.vector, S=0, D0=0), {"Q0": 1, "Q1": 0}, "S",
                                   {"Q0": 0}, grid, self.run, self.thresholds, (1, 0))
        self.assertIn(".nodeset v(Q0)=3.3 v(Q1)=0", deck)
        self.assertEqual(deck.count("echo \"point"), 4)
        self.assertEqual(deck.count("echo \"return 1 0 $&pin_second $&z2_Q0 $&z2_Q1\""), 1)
        self.assertIn("targ v(Q0) val=1.65 td=2e-10 fall=1", deck)

    def test_state_deck(self):
        deck = spice.state_deck("t", "hvreg_null_x1", self.ports, self.corner, "c.spice", ["D0", "D1", "S", "R"],
                                ["Q0", "Q1"], self.vector, {}, self.run)
        self.assertNotIn(".nodeset", deck)
        self.assertIn("vin_S S 0 3.3", deck)
        self.assertIn("echo \"state 0 $&supply $&out_Q0 $&out_Q1\" >> results.txt", deck)


class ParseRecordsTest(unittest.TestCase):

    def test_records(self):
        found = spice.parse_records(["trial 1 2 3", "trial 0 4 5"], "trial", [(0,), (1,)], ["a", "b"], "race")
        self.assertEqual(found[(1,)], {"a": 2.0, "b": 3.0})

    def test_refused(self):
        for lines, words in ((["trial 0 4 5"], "1 of 2 trials"),
                             (["trial 0 4 5", "trial 2 4 5"], "repeated or unknown"),
                             (["trial 0 4 5", "trial 0 4 5"], "repeated or unknown"), (["trial 0 4"], "cannot read"),
                             (["trial x 4 5"], "cannot read"), (["point 0 4 5"], "cannot read"),
                             (["trial 0 4 inf", "trial 1 4 5"], "not finite")):
            with self.subTest(lines=lines):
                with self.assertRaisesRegex(spice.SpiceError, "race: .*" + words):
                    spice.parse_records(lines, "trial", [(0,), (1,)], ["a", "b"], "race")


class RunTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def deck(self, control):
        return "\n".join(["* test deck", "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p", ".control",
                          "set noaskquit", "tran 10p 5n"] + control + ["quit", ".endc", ".end"]) + "\n"

    def test_result(self):
        lines = spice.run_deck(self.folder, self.deck(["meas tran t1 when v(b)=0.5",
                                                       "echo \"state 0 $&t1 1\" >> results.txt"]), "rc")
        self.assertEqual(len(lines), 1)

    def test_failed_measure(self):
        with self.assertRaisesRegex(spice.SpiceError, "rc: ngspice says"):
            spice.run_deck(self.folder, self.deck(["meas tran t1 when v(b)=5",
                                                   "echo \"state 0 $&t1 1\" >> results.txt"]), "rc")

    def test_no_results(self):
        with self.assertRaisesRegex(spice.SpiceError, "rc: ngspice wrote no results"):
            spice.run_deck(self.folder, self.deck([]), "rc")

    def test_bad_deck(self):
        with self.assertRaisesRegex(spice.SpiceError, "rc: ngspice"):
            spice.run_deck(self.folder, "* bad\nq1 a b\n.end\n", "rc")


if __name__ == "__main__":
    unittest.main()
