# ------------------------------------------------------------------------------
# test_characterise.py   Entries, constant outputs and failed runs
# ------------------------------------------------------------------------------

import contextlib
import io
import os
import tempfile
import tomllib
import types
import unittest

import characterise
import logic
import spice

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


class FailedRunTest(unittest.TestCase):

    def edited_settings(self, *edits):
        """A copy of char.toml in a scratch folder, with each (old, new) text replaced."""
        with open(os.path.join(ROOT, "char", "char.toml")) as stream:
            text = stream.read()
        for old, new in edits:
            text = text.replace(old, new)
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        settings = os.path.join(folder.name, "char.toml")
        with open(settings, "w") as stream:
            stream.write(text)
        return settings

    def run_case(self, extracted, cells, corner="typ_3p30V_25C", lef=os.path.join(ROOT, "lef"), settings=None):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        liberty = os.path.join(folder.name, "out.lib")
        errors = io.StringIO()
        extra = ["--settings", settings] if settings else []
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = characterise.main(["--corner", corner, "--cells"] + cells + extra + [
                "--limits", os.path.join(ROOT, "signoff", "onset.limits.toml"),
                "--extracted", extracted, "--lef", lef,
                "--run", os.path.join(folder.name, "run"), "--jobs", "1", "--liberty", liberty])
        return status, errors.getvalue(), os.path.exists(liberty)

    def test_unsettled_output(self):
        # the 10 Mohm pull-up holds the DC states but cannot lift Z within
        # a half period, so a measure or the settling check fails
        status, errors, written = self.run_case(os.path.join(ROOT, "tests", "cases", "char_slow_pullup"), ["hvinv_x1"])
        self.assertEqual(status, 1)
        self.assertIn("hvinv_x1 at typ_3p30V_25C, arc A", errors)
        self.assertFalse(written)

    def test_slow_tail(self):
        # Z crosses 90% at once, but an RC tail holds it about 1.5% of the
        # swing off its rail at the end of the half period, past the 1% limit
        status, errors, written = self.run_case(os.path.join(ROOT, "tests", "cases", "char_slow_tail"), ["hvinv_x1"])
        self.assertEqual(status, 1)
        self.assertIn("hvinv_x1 at typ_3p30V_25C, arc A, no side input: Z is", errors)
        self.assertIn("not settled", errors)
        self.assertFalse(written)

    def test_off_rail(self):
        # a 100 kohm load holds the high level about 2% below VDD
        status, errors, written = self.run_case(os.path.join(ROOT, "tests", "cases", "char_off_rail"), ["hvinv_x1"])
        self.assertEqual(status, 1)
        self.assertIn("hvinv_x1 at typ_3p30V_25C, leakage: Z is", errors)
        self.assertIn("with !A, not 3.3 V", errors)
        self.assertFalse(written)

    def test_missing_netlist(self):
        status, errors, written = self.run_case(os.path.join(ROOT, "tests", "cases", "nofolder"), ["hvinv_x1"])
        self.assertEqual(status, 1)
        self.assertIn("no extracted netlist", errors)
        self.assertFalse(written)

    def test_unknown_corner(self):
        status, errors, written = self.run_case(os.path.join(ROOT, "tests", "cases", "char_slow_pullup"), ["hvinv_x1"],
                                                corner="nokit_corner")
        self.assertEqual(status, 1)
        self.assertIn("has no corner nokit_corner", errors)
        self.assertFalse(written)

    # the tie cases run on the LEF that make writes, as lef/ may lag a new cell
    def test_tie_high_output_low(self):
        status, errors, written = self.run_case(os.path.join(ROOT, "tests", "cases", "char_tie_h_low"), ["hvtie"],
                                                lef=os.path.join(ROOT, "build", "lef"))
        self.assertEqual(status, 1)
        self.assertIn("hvtie at typ_3p30V_25C, leakage: H is", errors)
        self.assertIn("not 3.3 V", errors)
        self.assertFalse(written)

    def test_tie_low_output_high(self):
        status, errors, written = self.run_case(os.path.join(ROOT, "tests", "cases", "char_tie_l_high"), ["hvtie"],
                                                lef=os.path.join(ROOT, "build", "lef"))
        self.assertEqual(status, 1)
        self.assertIn("hvtie at typ_3p30V_25C, leakage: L is", errors)
        self.assertIn("not 0 V", errors)
        self.assertFalse(written)

    def test_garbled_entry(self):
        # hvtie with an output that is no constant, in a copy of char.toml
        settings = self.edited_settings(('outputs  = {H = "1", L = "0"}', 'outputs  = {H = "1", L = "A"}'))
        status, errors, written = self.run_case(os.path.join(ROOT, "build", "extracted"), ["hvtie"],
                                                lef=os.path.join(ROOT, "build", "lef"), settings=settings)
        self.assertEqual(status, 1)
        self.assertIn("output L is 'A'", errors)
        self.assertFalse(written)

    def test_register_that_cannot_hold(self):
        # rail 0 of the case has no feedback, so the state that holds Q0 high
        # with D0 low settles at Q0 low; a one-point grid keeps the run short
        settings = self.edited_settings(("slews_ns = [0.02, 0.1, 0.3, 0.8, 2.0]", "slews_ns = [0.1]"),
                                        ("loads_pf = [0.001, 0.005, 0.015, 0.04, 0.1]", "loads_pf = [0.005]"),
                                        ("slew_index = 2", "slew_index = 0"), ("slew_index = 1", "slew_index = 0"),
                                        ("load_index = 1", "load_index = 0"))
        case = os.path.join(ROOT, "tests", "cases", "char_reg_no_hold")
        status, errors, written = self.run_case(case, ["hvreg_null_x1"], lef=case, settings=settings)
        self.assertEqual(status, 1)
        self.assertRegex(errors, r"hvreg_null_x1 at typ_3p30V_25C, leakage, [!\w &]*Q0[!\w &]*: Q0 is [-0-9.e]+ V, "
                                 r"not 3.3 V")
        self.assertFalse(written)

    def test_missing_entry(self):
        status, errors, written = self.run_case(os.path.join(ROOT, "build", "extracted"), ["hvtie", "nocell"],
                                                lef=os.path.join(ROOT, "build", "lef"))
        self.assertEqual(status, 1)
        self.assertIn("nocell has no entry", errors)
        self.assertFalse(written)


# ---- Entries of char.toml ----------------------------------------------------

class EntryTest(unittest.TestCase):

    def settings(self):
        with open(os.path.join(ROOT, "char", "char.toml"), "rb") as stream:
            return tomllib.load(stream)

    def kind(self, entry):
        return characterise.entry_kind("cell", entry, "char.toml")

    def test_library(self):
        cells = self.settings()["cell"]
        kinds = {name: characterise.entry_kind(name, entry, "char.toml") for name, entry in cells.items()}
        self.assertEqual(kinds["hvinv_x1"], "logic")
        self.assertEqual(kinds["hvtap"], "physical")
        self.assertEqual(kinds["hvtie"], "constant")
        self.assertEqual(cells["hvtie"]["outputs"], {"H": "1", "L": "0"})
        for name in ("hvfill_1", "hvfill_2"):
            self.assertEqual(kinds[name], "physical")
            self.assertIs(cells[name]["filler"], True)
        self.assertNotIn("filler", cells["hvtap"])
        for name in ("hvreg_null_x1", "hvreg_data_x1"):
            self.assertEqual(kinds[name], "register")
        self.assertEqual(cells["hvreg_data_x1"]["latches"][0]["preset"], "R")

    def test_garbled(self):
        about = "a cell"
        cases = [
            ("not a table", "not a table"),
            ({"outputs": {"H": "1"}}, "no about text"),
            ({"about": " ", "physical": True}, "no about text"),
            ({"about": about, "outputs": {"H": "2"}}, "output H is '2'"),
            ({"about": about, "outputs": {"H": 1}}, "output H is 1"),
            ({"about": about, "outputs": {}}, "outputs must be a table"),
            ({"about": about, "outputs": ["H"]}, "outputs must be a table"),
            ({"about": about, "outputs": {"H": "1"}, "inputs": ["A"]}, "gives inputs"),
            ({"about": about, "outputs": {"H": "1"}, "physical": True}, "gives outputs"),
            ({"about": about, "physical": True, "filler": "yes"}, "filler true or false"),
            ({"about": about, "physical": 1}, "physical must be true"),
            ({"about": about, "inputs": ["A"], "output": "Z", "function": "!A", "filler": True}, "gives filler"),
            ({"about": about, "inputs": ["A"], "output": "Z"}, "needs inputs, output and function"),
            ({"about": about, "inputs": [], "output": "Z", "function": "1"}, "needs inputs, output and function"),
            ({"about": about}, "needs inputs, output and function"),
            ({"about": about, "latches": [{"output": "Q", "enable": "D", "clear": "S"}]}, "needs its inputs"),
            ({"about": about, "inputs": ["D", "S"], "latches": []}, "latches must be a list"),
            ({"about": about, "inputs": ["D", "S"], "latches": ["Q"]}, "latches must be a list"),
            ({"about": about, "inputs": ["D", "S"], "latches": [{"output": "Q", "enable": "D"}]},
             "latch Q has no clear"),
            ({"about": about, "inputs": ["D", "S"], "latches": [{"output": "Q", "enable": "D", "clear": "S",
                                                                  "data": "1"}]}, "gives data"),
            ({"about": about, "inputs": ["D", "S"], "latches": [{"output": "Q", "enable": "D", "clear": "S",
                                                                  "preset": " "}]}, "empty preset"),
            ({"about": about, "inputs": ["D", "S"], "output": "Q",
              "latches": [{"output": "Q", "enable": "D", "clear": "S"}]}, "gives output"),
        ]
        for entry, words in cases:
            with self.subTest(entry=entry):
                with self.assertRaisesRegex(characterise.CharError, words):
                    self.kind(entry)


# ---- Constant outputs --------------------------------------------------------

class ConstantTest(unittest.TestCase):
    """The tie's one state against results.txt lines written here."""

    def setUp(self):
        self.corner = characterise.read_corner(os.path.join(ROOT, "signoff", "onset.limits.toml"), "typ_3p30V_25C")
        self.cell = types.SimpleNamespace(name="hvtie", outputs={"H": 1, "L": 0})
        self.settings = {"run": {"settled_pct": 1, "leakage_floor_a": 1e-15}}

    def entry(self, line):
        return characterise.constant_entry(self.cell, self.corner, [line], self.settings, 7.2576)

    def test_settled(self):
        entry = self.entry("state 0 2.5e-18 3.3 0")
        self.assertEqual(entry["leakage"], 0.0)
        self.assertEqual(entry["outputs"], [{"name": "H", "function": "1"}, {"name": "L", "function": "0"}])
        # 1% of 3.3 V is 33 mV
        self.entry("state 0 0 3.268 0.032")

    def test_output_off_rail(self):
        for line, words in (("state 0 1e-18 3.266 0", "H is 3.266 V, not 3.3 V"),
                            ("state 0 1e-18 3.3 0.034", "L is 0.034 V, not 0 V"),
                            ("state 0 1e-18 0 3.3", "H is 0 V, not 3.3 V")):
            with self.subTest(line=line):
                with self.assertRaisesRegex(characterise.CharError, "hvtie at typ_3p30V_25C, leakage: " + words):
                    self.entry(line)

    def test_floor(self):
        self.assertEqual(self.entry("state 0 -9e-16 3.3 0")["leakage"], 0.0)
        self.assertEqual(self.entry("state 0 9e-16 3.3 0")["leakage"], 0.0)
        self.assertAlmostEqual(self.entry("state 0 1.1e-15 3.3 0")["leakage"], 1.1e-15 * 3.3 * 1e12)
        with self.assertRaisesRegex(characterise.CharError, "negative beyond the floor"):
            self.entry("state 0 -1.1e-15 3.3 0")

    def test_garbled_result(self):
        for line, words in (("state 0 1e-18 3.3", "cannot read result line"),
                            ("state 0 1e-18 3.3 0 0", "cannot read result line"),
                            ("state 0 1e-18 3.3 low", "'low' is not a number"),
                            ("state 1 1e-18 3.3 0", "repeated or unknown")):
            with self.subTest(line=line):
                with self.assertRaisesRegex(spice.SpiceError, words):
                    self.entry(line)
        with self.assertRaisesRegex(spice.SpiceError, "0 of 1 states"):
            characterise.constant_entry(self.cell, self.corner, [], self.settings, 7.2576)

    def test_ports(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        entry = {"about": "tie", "outputs": {"H": "1", "L": "0"}}
        for ports, words in (("H VDD VSS", "has no port L"), ("A H L VDD VSS", "has ports A, which")):
            netlist = os.path.join(folder.name, "hvtie.spice")
            with open(netlist, "w") as stream:
                stream.write(".subckt hvtie %s\nR0 H VDD 1\n.ends hvtie\n" % ports)
            with self.subTest(ports=ports):
                with self.assertRaisesRegex(characterise.CharError, words):
                    characterise.ConstantCell("hvtie", entry, netlist)


# ---- Registers ---------------------------------------------------------------

INPUTS = ["D0", "D1", "S", "R"]


def null_register():
    rails = [logic.Rail(output, enable, "S | R", None, INPUTS) for output, enable in (("Q0", "D0"), ("Q1", "D1"))]
    model = logic.Register(INPUTS, rails)
    cell = types.SimpleNamespace(name="hvreg_null_x1", inputs=INPUTS, outputs=model.outputs, register=model,
                                 paths=model.states(), races=model.races(), changes=model.changes(),
                                 ports=INPUTS + model.outputs + ["VDD", "VSS"], netlist="hvreg_null_x1.spice")
    cell.vector = lambda state: dict(zip(INPUTS, state[0]))
    cell.held = lambda state: characterise.RegisterCell.held(cell, state)
    return cell


def settings():
    with open(os.path.join(ROOT, "char", "char.toml"), "rb") as stream:
        found = tomllib.load(stream)
    found["constraint"] = dict(found["constraint"], slews_ns=[0.02, 0.3], loads_pf=[0.001, 0.1])
    return found


class RaceTest(unittest.TestCase):
    """The bisection against a made-up circuit whose rail keeps D0's level
    from a known gap on, at each grid point its own."""

    def setUp(self):
        self.corner = characterise.read_corner(os.path.join(ROOT, "signoff", "onset.limits.toml"), "typ_3p30V_25C")
        self.cell = null_register()
        self.race = [race for race in self.cell.races if race[:3] == ("Q0", "S", "D0")][0]
        self.settings = settings()

    def circuit(self, threshold, band=0.0, race=None):
        """Result of a trial at gap (ns): Q0 set at or above threshold(point),
        a lost glitch below, and a glitch past half within band below it. Q1
        ends where both orders leave it."""
        vdd = self.corner.vdd
        q1 = (race or self.race)[4]["recovery"][1][2]

        def result(point, gap):
            found = {"end_Q1": vdd * q1, "high_Q1": vdd * q1 + 0.01, "low_Q1": 0.0}
            if gap >= threshold(point):
                found.update(end_Q0=vdd, high_Q0=vdd, low_Q0=0.0)
            else:
                found.update(end_Q0=0.0, high_Q0=(0.6 if gap >= threshold(point) - band else 0.4) * vdd,
                             low_Q0=0.0)
            return found
        return result

    def bisect(self, race, result):
        for _ in range(60):
            points = race.open_points()
            if not points:
                return
            for point in points:
                for gap in race.wanted(point):
                    race.record(point, gap, result(point, gap))
            race.rounds += 1
        self.fail("the bisection did not close")

    def test_limits(self):
        # one threshold far out of the first bracket, one negative
        thresholds = {(0, 0, 0): 0.0193, (0, 0, 1): 0.283, (1, 1, 1): 12.5, (1, 0, 0): -0.4}
        race = characterise.Race(self.cell, self.race, self.corner, self.settings)
        self.bisect(race, self.circuit(lambda point: thresholds.get(point, 0.05), band=0.0002))
        resolution = self.settings["constraint"]["resolution_ps"] * 1e-3
        margin = self.settings["constraint"]["margin_ps"] * 1e-3
        for point in race.points:
            threshold = thresholds.get(point, 0.05)
            recovery, removal = race.limit(point)
            self.assertGreaterEqual(recovery, threshold + margin)
            self.assertLessEqual(recovery, threshold + margin + resolution)
            # removal works below the band, so it lies just past minus the band's bottom
            self.assertGreaterEqual(removal, -(threshold - 0.0002) + margin)
            self.assertLessEqual(removal, -(threshold - 0.0002) + margin + resolution)

    def test_rounds(self):
        """bisect against the made-up circuit, with the decks' gaps read back
        from their alterparam lines, in up to two decks per race a round."""
        thresholds = {(0, 0, 0): 0.0193, (1, 1, 1): 0.9}
        races = [characterise.Race(self.cell, race, self.corner, self.settings)
                 for race in characterise.race_starts(self.cell) if race[0] == "Q0"]
        parts = []

        def run_jobs(jobs, workers, corner):
            parts.append(len(jobs))
            self.assertEqual(workers, 2)
            found = {}
            for job in jobs:
                race = [race for race in races if race.what() in job.what][0]
                result = self.circuit(lambda point: thresholds.get(point, 0.05),
                                      race=(race.output, race.pin, race.related, race.start, race.orders))
                lines = []
                for number, block in enumerate(job.deck.split("reset")[:-1]):
                    values = {line.split()[1].split("=")[0]: float(line.split()[1].split("=")[1])
                              for line in block.splitlines() if line.startswith("alterparam")}
                    gap = ((values["at_related"] + values["ramp_related"] / 2)
                           - (values["at_pin"] + values["ramp_pin"] / 2)) * 1e9
                    ramps = [round(values["ramp_" + name] * 0.8e9, 6) for name in ("related", "pin")]
                    grid = self.settings["constraint"]
                    point = (grid["slews_ns"].index(ramps[0]), grid["slews_ns"].index(ramps[1]),
                             grid["loads_pf"].index(round(values["load"] * 1e12, 6)))
                    trial = result(point, gap)
                    lines.append("trial %d %s" % (number, " ".join("%g" % trial["%s_%s" % (name, output)]
                                                                   for output in ("Q0", "Q1")
                                                                   for name in spice.RACE_FIELDS)))
                found[(job.cell, job.what)] = lines
            return found

        original = characterise.run_jobs
        characterise.run_jobs = run_jobs
        try:
            with tempfile.TemporaryDirectory() as folder:
                characterise.bisect(races, self.corner, self.settings, folder, 2)
        finally:
            characterise.run_jobs = original
        self.assertLessEqual(max(parts), 2 * len(races))
        margin = self.settings["constraint"]["margin_ps"] * 1e-3
        above = margin + self.settings["constraint"]["resolution_ps"] * 1e-3
        for race in races:
            for point in race.points:
                recovery, _ = race.limit(point)
                self.assertGreaterEqual(recovery, thresholds.get(point, 0.05) + margin)
                self.assertLessEqual(recovery, thresholds.get(point, 0.05) + above)

    def test_too_many_rounds(self):
        race = characterise.Race(self.cell, self.race, self.corner, dict(self.settings, constraint=dict(
            self.settings["constraint"], most_rounds=0)))
        with self.assertRaisesRegex(characterise.CharError, "still open after 0 rounds"):
            characterise.bisect([race], self.corner, race.settings, "/nonexistent", 2)

    def test_works_at_the_limits(self):
        race = characterise.Race(self.cell, self.race, self.corner, self.settings)
        vdd = self.corner.vdd
        standing = {"end_Q1": 0.0, "high_Q1": 0.0, "low_Q1": 0.0}
        # recovery wants Q0 within 30% of VDD, Q1 standing at 0 under half
        self.assertTrue(race.works("recovery", dict(standing, end_Q0=0.701 * vdd, high_Q0=vdd, low_Q0=0)))
        self.assertFalse(race.works("recovery", dict(standing, end_Q0=0.7 * vdd, high_Q0=vdd, low_Q0=0)))
        self.assertFalse(race.works("recovery", dict(standing, end_Q0=vdd, high_Q0=vdd, low_Q0=0,
                                                     high_Q1=0.5 * vdd)))
        self.assertTrue(race.works("recovery", dict(standing, end_Q0=vdd, high_Q0=vdd, low_Q0=0,
                                                    high_Q1=0.499 * vdd)))
        # removal wants Q0 to stand at 0 with a glitch under half
        self.assertTrue(race.works("removal", dict(standing, end_Q0=0.0, high_Q0=0.499 * vdd, low_Q0=0)))
        self.assertFalse(race.works("removal", dict(standing, end_Q0=0.0, high_Q0=0.5 * vdd, low_Q0=0)))
        self.assertFalse(race.works("removal", dict(standing, end_Q0=0.3 * vdd, high_Q0=0.3 * vdd, low_Q0=0)))

    def test_not_monotonic(self):
        race = characterise.Race(self.cell, self.race, self.corner, self.settings)
        result = self.circuit(lambda point: 0.05)
        race.record((0, 0, 0), 0.1, result((0, 0, 0), 0.1))
        with self.assertRaisesRegex(characterise.CharError, "does not change once with the gap"):
            race.record((0, 0, 0), 0.2, result((0, 0, 0), 0.0))

    def test_no_bracket(self):
        race = characterise.Race(self.cell, self.race, self.corner, self.settings)
        with self.assertRaisesRegex(characterise.CharError, "no bracket at grid point 0 0 0"):
            race.limit((0, 0, 0))

    def test_one_start_per_race(self):
        """The start with the other rail's enable low, whichever comes first."""
        for races in (self.cell.races, self.cell.races[::-1]):
            self.cell.races = races
            starts = characterise.race_starts(self.cell)
            self.assertEqual(len(starts), 4)
            for output, pin, related, start, orders in starts:
                other = "D1" if related == "D0" else "D0"
                self.assertEqual(self.cell.vector(start)[other], 0)

    def test_largest_over_starts(self):
        """Each table takes the larger of the two starts (D1 low and high),
        whichever comes first."""
        races = [race for race in self.cell.races if race[:3] == ("Q0", "S", "D0")]
        self.assertEqual(len(races), 2)
        for first, second in ((0.02, 0.03), (0.03, 0.02)):
            found = []
            for race, threshold in zip(races, (first, second)):
                bisected = characterise.Race(self.cell, race, self.corner, self.settings)
                self.bisect(bisected, self.circuit(lambda point, threshold=threshold: threshold, race=race))
                found.append(bisected)
            entries = characterise.register_constraints(self.cell, found, self.settings)
            recovery = [entry for entry in entries if entry["type"] == "recovery_falling"][0]
            removal = [entry for entry in entries if entry["type"] == "removal_falling"][0]
            self.assertEqual(recovery["edge"], "fall")
            self.assertEqual((recovery["pin"], recovery["related_pin"], recovery["related_output"]), ("S", "D0", "Q0"))
            margin = self.settings["constraint"]["margin_ps"] * 1e-3
            above = margin + self.settings["constraint"]["resolution_ps"] * 1e-3
            self.assertGreaterEqual(recovery["values"][0][0][0], 0.03 + margin)
            self.assertLessEqual(recovery["values"][0][0][0], 0.03 + above)
            self.assertGreaterEqual(removal["values"][0][0][0], -0.02 + margin)
            self.assertLessEqual(removal["values"][0][0][0], -0.02 + above)


class RegisterTablesTest(unittest.TestCase):
    """A register's change decks against results.txt lines written here."""

    def setUp(self):
        self.corner = characterise.read_corner(os.path.join(ROOT, "signoff", "onset.limits.toml"), "typ_3p30V_25C")
        self.cell = null_register()
        self.settings = settings()
        self.settings["grid"] = {"slews_ns": [0.1], "loads_pf": [0.005]}
        self.settings["capacitance"] = {"slew_index": 0, "load_index": 0}
        self.powers = {state: 1e-12 for state in self.cell.paths}

    def change(self, pin, output, level, alone=True):
        for change in self.cell.changes:
            if change[0] == pin and change[3].get(output) == level and (len(change[3]) == 1) == alone:
                return change
        raise AssertionError("no such change")

    def line(self, change, delays=None, levels=None, supply=-1e-14):
        """The point line and the return line of a change that settles where
        the model says, with levels overriding any value."""
        pin, start, end, switched = change
        back = self.cell.register.move(end, pin)
        values = {}
        for output in switched:
            values["d_" + output], values["t_" + output] = (delays or {}).get(output, 1e-10), 5e-11
        values.update(supply_first=supply, pin_first=-1.5e-14, pin_second=1.4e-14)
        for output, stored in zip(self.cell.outputs, zip(start[1], end[1], back[1])):
            for name, level in zip(spice.LEVEL_FIELDS + [spice.RETURN_LEVEL], stored):
                values["%s_%s" % (name, output)] = 3.3 * level
        values.update(levels or {})
        point = "point 0 0 " + " ".join("%g" % values[name] for name in spice.sequence_fields(self.cell.outputs,
                                                                                                switched))
        back = "return 0 0 " + " ".join("%g" % values[name] for name in spice.return_fields(self.cell.outputs))
        return [point, back]

    def tables(self, change, lines):
        return characterise.change_tables(self.cell, self.corner, change, lines, self.powers, self.settings)

    def test_settled(self):
        change = self.change("S", "Q0", 0)
        tables, charges = self.tables(change, self.line(change))
        self.assertAlmostEqual(tables["Q0"]["delay"][0][0], 0.1)
        # S rises first, so its first charge is the rising one
        self.assertAlmostEqual(charges["rise"], 1.5e-14 / 3.3 * 1e12)
        self.assertAlmostEqual(charges["fall"], 1.4e-14 / 3.3 * 1e12)

    def test_output_off_rail(self):
        change = self.change("S", "Q0", 0)
        for name, value, words in (("z1_Q0", 0.034, "Q0 is 0.034 V at z1"), ("z0_Q0", 3.266, "Q0 is 3.266 V at z0"),
                                   ("z2_Q1", 3.3, "Q1 is 3.3 V at z2")):
            with self.subTest(name=name):
                with self.assertRaisesRegex(characterise.CharError, words):
                    self.tables(change, self.line(change, levels={name: value}))
        # 1% of 3.3 V is 33 mV
        self.tables(change, self.line(change, levels={"z1_Q0": 0.032}))

    def test_garbled(self):
        change = self.change("S", "Q0", 0)
        point, back = self.line(change)
        for lines, words in (([point.rsplit(" ", 1)[0], back], "cannot read result line"),
                             ([point.replace("point 0 0", "point 0 1"), back], "repeated or unknown"),
                             ([point, back.replace("return 0 0", "return 0 1")], "repeated or unknown"),
                             ([point, back, back], "repeated or unknown"),
                             ([point, back.replace(" 1.4e-14", " nan")], "not finite"),
                             ([point], "0 of 1 returns"),
                             ([back], "0 of 1 points")):
            with self.subTest(lines=lines):
                with self.assertRaisesRegex(spice.SpiceError, words):
                    self.tables(change, lines)

    def arcs(self, first, second):
        """register_arcs with two starts of S rising to Q0 falling, the
        first switching Q0 alone and the second Q1 too."""
        lonely, shared = self.change("S", "Q0", 0), self.change("S", "Q0", 0, alone=False)
        tables = []
        for change in self.cell.changes:
            delay = first if change is lonely else second if change is shared else 1e-10
            tables.append(self.tables(change, self.line(change, {output: delay for output in change[3]})))
        return [group for group in characterise.register_arcs(self.cell, tables)
                if (group["related_pin"], group["pin"], group["type"]) == ("S", "Q0", "clear")][0]

    def test_slowest_start(self):
        for first, second in ((1e-10, 2e-10), (2e-10, 1e-10)):
            with self.subTest(first=first):
                group = self.arcs(first, second)
                self.assertAlmostEqual(group["cell_fall"][0][0], 0.2)
                self.assertEqual(group["sense"], "negative_unate")

    def test_energy_of_lone_starts(self):
        """The mean over the starts where Q0 alone falls; the start where Q1
        falls with it is left out."""
        shared = self.change("S", "Q0", 0, alone=False)
        lonely = [change for change in self.cell.changes if change[0] == "S" and change[3] == {"Q0": 0}]
        self.assertEqual(len(lonely), 2)
        tables = []
        for change in self.cell.changes:
            supply = -1e-12 if change is shared else -1e-14 * (1 + lonely.index(change)) if change in lonely else -1e-14
            tables.append(self.tables(change, self.line(change, supply=supply)))
        group = [group for group in characterise.register_arcs(self.cell, tables)
                 if (group["related_pin"], group["pin"], group["type"]) == ("S", "Q0", "clear")][0]
        # 3.3 V times the mean of 1e-14 C and 2e-14 C, less the end state's
        # leakage over the half period; nothing rises
        half = spice.half_period(self.settings["run"], self.settings["thresholds"], 0.1, 0.005) * 1e-9
        expected = (3.3 * 1.5e-14 - 1e-12 * half) * 1e12
        self.assertAlmostEqual(group["fall_power"][0][0], expected)

    def test_kinds(self):
        tables = [self.tables(change, self.line(change)) for change in self.cell.changes]
        groups = characterise.register_arcs(self.cell, tables)
        kinds = [(group["related_pin"], group["pin"], group["type"], group["sense"]) for group in groups]
        self.assertEqual(kinds[:5], [("D0", "Q0", "rising_edge", None), ("S", "Q0", "clear", "negative_unate"),
                                     ("S", "Q0", "combinational_rise", "negative_unate"),
                                     ("R", "Q0", "clear", "negative_unate"),
                                     ("R", "Q0", "combinational_rise", "negative_unate")])
        self.assertNotIn("cell_fall", groups[0])
        caps = characterise.register_capacitance(self.cell, tables, self.settings)
        self.assertEqual([pin["name"] for pin in caps], INPUTS)


if __name__ == "__main__":
    unittest.main()
