# ------------------------------------------------------------------------------
# test_context.py   Context figures against a chain in ngspice and bad inputs
# ------------------------------------------------------------------------------

import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "char"))

import characterise  # noqa: E402
import context  # noqa: E402
import liberty  # noqa: E402
import spice  # noqa: E402

TYPICAL = "typ_3p30V_25C"


def read_library(test, body):
    """A Liberty with one 2 by 2 template and cell c whose pin Z holds body."""
    text = "\n".join([
        "library (x) {",
        "  lu_table_template (t) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        "    index_1 (\"0.1, 0.3\");",
        "    index_2 (\"0.001, 0.011\");",
        "  }",
        "  cell (c) {",
        "    pin (Z) {",
        body,
        "    }",
        "  }",
        "}"]) + "\n"
    with tempfile.NamedTemporaryFile("w", suffix=".lib", delete=False) as stream:
        stream.write(text)
    test.addCleanup(os.remove, stream.name)
    return liberty.read(stream.name)


class Fo4ChainTest(unittest.TestCase):
    """The FO4 delay that context.py reads from the built Liberty, against a
    chain of extracted hvinv_x1 in ngspice, each stage driving four."""

    def test_hvinv_x1(self):
        library = liberty.read(os.path.join(ROOT, "build", "lib", "onset_%s.lib" % TYPICAL))
        table = context.fo4(library, "hvinv_x1")
        corner = characterise.read_corner(os.path.join(ROOT, "signoff", "onset.limits.toml"), TYPICAL)
        netlist = os.path.join(ROOT, "build", "extracted", "hvinv_x1.spice")
        lines = spice.header("FO4 chain of hvinv_x1", corner, netlist, "reltol=1e-5")
        lines.append("vin n0 0 pwl(0 0 1n 0 1.2n {vdd} 6n {vdd} 6.2n 0)")
        for stage in range(1, 6):
            lines.append("xstage%d n%d n%d VDD VSS hvinv_x1" % (stage, stage - 1, stage))
            if stage > 1:
                for load in range(3):
                    lines.append("xload%d_%d n%d dangling%d_%d VDD VSS hvinv_x1" % (stage, load, stage - 1, stage, load))
        middle = corner.vdd / 2
        lines += [".control", "set noaskquit", "tran 100p 12n",
                  "meas tran rise trig v(n2) val=%g fall=1 targ v(n3) val=%g rise=1" % (middle, middle),
                  "meas tran fall trig v(n2) val=%g rise=1 targ v(n3) val=%g fall=1" % (middle, middle),
                  "echo \"state 0 $&rise $&fall\" >> results.txt", "quit", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            found = spice.run_deck(folder, "\n".join(lines) + "\n", "FO4 chain")
        (rise, fall), = spice.parse_states(found, 1, "FO4 chain")
        print("hvinv_x1 FO4: Liberty rise %.1f ps and fall %.1f ps, chain in ngspice rise %.1f ps and fall %.1f ps"
              % (table["rise"] * 1e3, table["fall"] * 1e3, rise * 1e12, fall * 1e12))
        # each edge on its own, so that swapped edges fail: the two differ
        # by about 12% in this chain
        self.assertLess(abs(table["rise"] * 1e-9 / rise - 1), 0.05)
        self.assertLess(abs(table["fall"] * 1e-9 / fall - 1), 0.05)


class InterpolationTest(unittest.TestCase):

    def library(self):
        library = read_library(self, "\n".join([
            "      timing () {",
            "        related_pin : \"A\";",
            "        cell_rise (t) {",
            "          values (\"1, 2\", \"3, 5\");",
            "        }",
            "      }"]))
        table = liberty.children(liberty.children(liberty.children(context.cell_of(library, "c"), "pin")[0],
                                                  "timing")[0], "cell_rise")[0]
        return library, table

    def test_corners_and_middle(self):
        library, table = self.library()
        self.assertAlmostEqual(context.interpolate(table, library, 0.1, 0.011), 2.0)
        self.assertAlmostEqual(context.interpolate(table, library, 0.3, 0.001), 3.0)
        # slew is the first index and load the second, so these two differ
        self.assertAlmostEqual(context.interpolate(table, library, 0.2, 0.001), 2.0)
        self.assertAlmostEqual(context.interpolate(table, library, 0.1, 0.006), 1.5)
        self.assertAlmostEqual(context.interpolate(table, library, 0.2, 0.006), 2.75)

    def test_outside(self):
        library, table = self.library()
        with self.assertRaisesRegex(context.ContextError, "load 0.02 lies outside"):
            context.interpolate(table, library, 0.2, 0.02)
        with self.assertRaisesRegex(context.ContextError, "slew 0.05 lies outside"):
            context.interpolate(table, library, 0.05, 0.005)


class SlowestTest(unittest.TestCase):
    """Two arcs, one slower rising and the other slower falling, in both
    orders in the file."""

    ARC = "\n".join([
        "      timing () {",
        "        related_pin : \"%s\";",
        "        cell_rise (t) {",
        "          values (\"%g, %g\", \"%g, %g\");",
        "        }",
        "        cell_fall (t) {",
        "          values (\"%g, %g\", \"%g, %g\");",
        "        }",
        "      }"])

    def library(self, arcs):
        body = "\n".join(self.ARC % ((pin,) + (rise,) * 4 + (fall,) * 4) for pin, rise, fall in arcs)
        return read_library(self, body)

    def check(self, arcs):
        found = context.slowest(self.library(arcs), "c", 0.2, 0.005)
        self.assertEqual(found["rise"], (3.0, "A to Z"))
        self.assertEqual(found["fall"], (4.0, "B to Z"))

    def test_first_order(self):
        self.check([("A", 3.0, 1.0), ("B", 2.0, 4.0)])

    def test_second_order(self):
        self.check([("B", 2.0, 4.0), ("A", 3.0, 1.0)])


class ReportTest(unittest.TestCase):

    def test_missing_liberty(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = context.main(["--lib", "/nonexistent/onset.lib"])
        self.assertEqual(status, 1)
        self.assertIn("no Liberty", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
