# ------------------------------------------------------------------------------
# test_characterise.py   Failed runs name the cell, corner and arc
# ------------------------------------------------------------------------------

import contextlib
import io
import os
import tempfile
import unittest

import characterise

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


class FailedRunTest(unittest.TestCase):

    def run_case(self, extracted, cells, corner="typ_3p30V_25C"):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        liberty = os.path.join(folder.name, "out.lib")
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = characterise.main(["--corner", corner, "--cells"] + cells + [
                "--limits", os.path.join(ROOT, "signoff", "onset.limits.toml"),
                "--extracted", extracted, "--lef", os.path.join(ROOT, "lef"),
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


if __name__ == "__main__":
    unittest.main()
