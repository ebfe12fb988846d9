# ------------------------------------------------------------------------------
# test_check_rows.py   Taps and row ends of small placements
# ------------------------------------------------------------------------------

import glob
import os
import re
import subprocess
import tempfile
import tomllib
import unittest

ROOT   = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES  = os.path.join(ROOT, "tests", "cases", "block")
PYTHON = os.environ.get("PYTHON_EXE", "python3")
LEF    = sorted(glob.glob(os.path.join(ROOT, "build", "lef", "*.lef")))


def case(name):
    return os.path.join(CASES, name)


def check(def_path, row=None, lef=()):
    command = [PYTHON, "-B", os.path.join(ROOT, "block", "check_rows.py"), "--def", def_path,
               "--lef"] + LEF + list(lef)
    if row:
        command += ["--row", row]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def figure(output, label):
    match = re.search(r"^%s +([\d.]+) um  (.*)$" % re.escape(label), output, re.MULTILINE)
    if not match:
        raise AssertionError("no %r line in:\n%s" % (label, output))
    return float(match.group(1)), match.group(2)


class Edited:
    """A copy of a case with its component and row statements reversed, or
    with text replaced, in a folder that the test removes."""

    def __init__(self, test):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.folder = folder.name

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def reversed(self, name):
        with open(case(name)) as stream:
            lines = stream.read().splitlines()
        for pattern in (r"^\s*- ", r"^ROW "):
            places = [index for index, line in enumerate(lines) if re.match(pattern, line)]
            for index, line in zip(places, reversed([lines[index] for index in places])):
                lines[index] = line
        return self.write(name, "\n".join(lines) + "\n")

    def replaced(self, name, old, new):
        with open(case(name)) as stream:
            text = stream.read()
        if old not in text:
            raise AssertionError("%r is not in %s" % (old, name))
        return self.write(name, text.replace(old, new))


# ---- Taps --------------------------------------------------------------------

class TapSpacingTest(unittest.TestCase):

    def test_inner_row_at_limit(self):
        code, output = check(case("taps_36.def"))
        value, where = figure(output, "tap spacing")
        self.assertEqual(value, 36.0)
        self.assertIn("row ROW_1", where)
        self.assertNotIn("FAIL: taps of row", output)

    def test_inner_row_past_in_both_orders(self):
        edited = Edited(self)
        for path in (case("taps_order.def"), edited.reversed("taps_order.def")):
            code, output = check(path)
            self.assertEqual(code, 1)
            self.assertEqual(figure(output, "tap spacing")[0], 36.48)
            self.assertIn("FAIL: taps of row ROW_2 lie 36.480 um apart from x 0.000 um, over 36.000 um", output)
            self.assertNotIn("FAIL: taps of row ROW_1", output)

    # an edge row holds taps at half the spacing; 17.76 and 18.24 um are the
    # two figures of the site grid nearest to 18 um
    def test_edge_row(self):
        code, output = check(case("edge_taps.def"))
        self.assertEqual(figure(output, "edge tap spacing")[0], 17.76)
        self.assertNotIn("FAIL: taps of row", output)
        path = Edited(self).replaced("edge_taps.def", "( 17760 0 )", "( 18240 0 )")
        code, output = check(path)
        self.assertEqual(code, 1)
        self.assertIn("FAIL: taps of row ROW_0 lie 18.240 um apart from x 0.000 um, over 18.000 um", output)

    def test_missing_end_tap(self):
        code, output = check(case("ends_048.def"))
        self.assertIn("FAIL: row ROW_0 has no hvtap at its left end", output)


class OffsetTest(unittest.TestCase):

    def offset(self, x, row=None):
        path = case("offset.def")
        if x != 27360:
            path = Edited(self).replaced("offset.def", "( 27360 10080 )", "( %d 10080 )" % x)
        return check(path, row=row)

    def test_template_offset(self):
        for x, distance, passes in ((27360, 17.76, True), (27840, 18.24, True), (26880, 17.28, False),
                                    (28320, 18.72, False)):
            code, output = self.offset(x)
            self.assertEqual(figure(output, "tap offset")[0], distance)
            self.assertEqual("FAIL: row_" in output, not passes, output)

    # with an offset of 17.76 um the site grid reaches the offset itself, one
    # site off (the limit) and two sites off
    def test_limit(self):
        with open(os.path.join(ROOT, "tech", "row.toml"), "rb") as stream:
            template = tomllib.load(stream)
        with open(case("row_offset.toml"), "rb") as stream:
            copy = tomllib.load(stream)
        self.assertEqual(copy["site"]["width_um"], template["site"]["width_um"])
        for x, passes in ((27360, True), (27840, True), (28320, False)):
            code, output = self.offset(x, row=case("row_offset.toml"))
            self.assertIn("limit 17.760 um +- 0.480 um", output)
            self.assertEqual("FAIL: row_" in output, not passes, output)

    def test_worst_in_both_orders(self):
        edited = Edited(self)
        for path in (case("offset_order.def"), edited.reversed("offset_order.def")):
            code, output = check(path)
            self.assertEqual(code, 1)
            self.assertEqual(figure(output, "tap offset")[0], 17.28)
            self.assertRegex(output, r"FAIL: row_(1|2)_second of row ROW_(1|2) lies 17.280 um from the nearest "
                                     r"inner tap of row ROW_(1|2), not 18.000 um")

    def test_no_offset_in_template(self):
        code, output = check(case("offset.def"), row=case("row_no_offset.toml"))
        self.assertEqual(code, 1)
        self.assertIn("FAIL: the row template's [taps] has no row_offset_um", output)


# ---- Row ends and sites ------------------------------------------------------

class RowEndTest(unittest.TestCase):

    def test_at_limit(self):
        code, output = check(case("ends_096.def"))
        self.assertEqual(code, 0, output)
        self.assertEqual(figure(output, "least end gap")[0], 0.96)
        self.assertTrue(output.rstrip().endswith("PASS: taps and row ends of " + case("ends_096.def")))

    def test_past(self):
        code, output = check(case("ends_048.def"))
        self.assertEqual(code, 1)
        self.assertIn("FAIL: a device of row ROW_0 lies 0.480 um from the row's end, under 0.960 um", output)

    def test_least_in_both_orders(self):
        edited = Edited(self)
        for path in (case("ends_order.def"), edited.reversed("ends_order.def")):
            code, output = check(path)
            value, where = figure(output, "least end gap")
            self.assertEqual(value, 0.48)
            self.assertIn("row ROW_1", where)
            self.assertIn("row ROW_0              least end gap 0.960 um (left 1.440 um, right 0.960 um)", output)

    def test_empty_site(self):
        code, output = check(case("empty_site.def"))
        self.assertEqual(code, 1)
        self.assertIn("FAIL: row ROW_0: 1 site from x 2.400 um empty", output)

    def test_overlap(self):
        code, output = check(case("overlap.def"))
        self.assertEqual(code, 1)
        self.assertIn("FAIL: row ROW_0: 2 sites from x 1.440 um under 2 instances", output)

    def test_row_without_instances(self):
        code, output = check(case("empty_row.def"))
        self.assertEqual(code, 1)
        self.assertIn("FAIL: row ROW_1 holds no instance", output)


# ---- Inputs ------------------------------------------------------------------

class InputTest(unittest.TestCase):

    def test_missing_def(self):
        code, output = check(case("absent.def"))
        self.assertEqual(code, 1)
        self.assertIn("FAIL: cannot read %s: No such file" % case("absent.def"), output)

    def test_missing_lef(self):
        code, output = check(case("ends_096.def"), lef=[case("absent.lef")])
        self.assertEqual(code, 1)
        self.assertIn("FAIL: cannot read %s" % case("absent.lef"), output)

    def test_garbled_line(self):
        code, output = check(case("garbled.def"))
        self.assertEqual(code, 1)
        self.assertIn("garbled.def line 16 does not parse: 'O' is not a whole number", output)

    def test_unknown_master(self):
        code, output = check(case("unknown_master.def"))
        self.assertEqual(code, 1)
        self.assertIn("FAIL: inverter (line 16) is of the unknown master hvinv_x9", output)

    def test_truncated(self):
        code, output = check(case("truncated.def"))
        self.assertEqual(code, 1)
        self.assertIn("truncated.def declares 3 components and holds 2", output)


# ---- Row-end space ---------------------------------------------------------------

class RowSpaceTest(unittest.TestCase):
    """Row ends keep 0.96 um from the die's edge and from another row's end
    on their line, unless two rows abut."""

    def test_at_limit(self):
        code, output = check(case("ends_096.def"))
        self.assertEqual(code, 0, output)
        self.assertEqual(figure(output, "least row-end space"), (0.96, "left end of row ROW_0, limit 0.960 um"))

    def test_past_die_edge(self):
        path = Edited(self).replaced("ends_096.def", "DIEAREA ( -960 0 )", "DIEAREA ( -480 0 )")
        code, output = check(path)
        self.assertEqual(code, 1)
        self.assertIn("FAIL: the left end of row ROW_0 lies 0.480 um from the die's edge or the next row's end, "
                      "under 0.960 um", output)

    def test_least_in_both_orders(self):
        edited = Edited(self)
        for path in (case("space_order.def"), edited.reversed("space_order.def")):
            code, output = check(path)
            self.assertEqual(code, 0, output)
            self.assertEqual(figure(output, "least row-end space"), (0.96, "left end of row ROW_1, limit 0.960 um"))

    def test_cut_past(self):
        code, output = check(case("space_cut.def"))
        self.assertEqual(code, 1)
        self.assertIn("FAIL: the right end of row ROW_0 lies 0.480 um from the die's edge or the next row's end",
                      output)

    def test_cut_at_limit(self):
        edited = Edited(self)
        with open(case("space_cut.def")) as stream:
            text = stream.read()
        for old, new in (("3840 0 N DO", "4320 0 N DO"), ("( 3840 0 )", "( 4320 0 )"), ("( 4800 0 )", "( 5280 0 )"),
                         ("( 6240 0 )", "( 6720 0 )"), ("( 8160 5040 )", "( 8640 5040 )")):
            self.assertIn(old, text)
            text = text.replace(old, new)
        code, output = check(edited.write("space_cut_096.def", text))
        self.assertEqual(code, 0, output)
        self.assertEqual(figure(output, "least row-end space")[0], 0.96)

    def test_abutting_rows(self):
        """Abutting rows on one line leave only their outer ends."""
        edited = Edited(self)
        with open(case("space_cut.def")) as stream:
            text = stream.read()
        for old, new in (("3840 0 N DO", "3360 0 N DO"), ("( 3840 0 )", "( 3360 0 )"), ("( 4800 0 )", "( 4320 0 )"),
                         ("( 6240 0 )", "( 5760 0 )"), ("( 8160 5040 )", "( 7680 5040 )")):
            text = text.replace(old, new)
        code, output = check(edited.write("space_abut.def", text))
        self.assertIn("least row-end space    0.960 um  left end of row ROW_0", output)
        self.assertNotIn("right end of row ROW_0", output)

    def test_no_die(self):
        path = Edited(self).replaced("ends_096.def", "DIEAREA ( -960 0 ) ( 4320 5040 ) ;\n", "")
        code, output = check(path)
        self.assertEqual(code, 1)
        self.assertIn("has no DIEAREA", output)

    def test_die_polygon(self):
        path = Edited(self).replaced("ends_096.def", "DIEAREA ( -960 0 ) ( 4320 5040 ) ;",
                                     "DIEAREA ( -960 0 ) ( 4320 0 ) ( 4320 5040 ) ( -960 5040 ) ;")
        code, output = check(path)
        self.assertEqual(code, 1)
        self.assertIn("DIEAREA is not one rectangle", output)


# ---- tapcell's own pattern ---------------------------------------------------

class TapcellTest(unittest.TestCase):
    """tapcell -distance 18 on six rows 90.66 um wide, with a ring of
    inverters placed and the rows filled. Inner rows hold taps 35.52 um apart,
    those of neighbouring inner rows 17.76 um apart, the top and bottom rows
    taps 17.28 um apart; the last tap of rows 2 and 4 would overlap the end
    cap, and tapcell moves it against the end cap."""

    def test_pattern(self):
        folder = Edited(self).folder
        environment = dict(os.environ, ONSET_ROOT=ROOT, ONSET_SCRATCH=folder, ONSET_WIDTH="90.66", ONSET_ROWS="6")
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", case("tapcell.tcl")],
                              env=environment, capture_output=True, text=True, timeout=600)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
        path = os.path.join(folder, "ring.def")
        with open(path) as stream:
            text = stream.read()
        self.assertIn("TAP_TAPCELL_ROW_2_", text)
        self.assertRegex(text, r"TAP_TAPCELL_ROW_2_\d+ hvtap \+ SOURCE DIST \+ FIXED \( 89280 10080 \) N")

        code, output = check(path)
        self.assertEqual(code, 0, output)
        self.assertEqual(figure(output, "tap spacing")[0], 35.52)
        self.assertEqual(figure(output, "edge tap spacing")[0], 17.28)
        self.assertEqual(figure(output, "tap offset")[0], 17.76)


if __name__ == "__main__":
    unittest.main()
