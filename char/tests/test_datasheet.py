# ------------------------------------------------------------------------------
# test_datasheet.py   Datasheet writer: run names, figures and plot axes
# ------------------------------------------------------------------------------

import contextlib
import io
import os
import tempfile
import tomllib
import unittest

import datasheet

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def spec_folder(test, change=None, leave_out=None):
    """A spec folder of bench runs from bench_figures.toml, with one
    folder's output replaced by change or left out."""
    with open(os.path.join(CASES, "bench_figures.toml"), "rb") as stream:
        runs = tomllib.load(stream)
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    for name, entry in runs.items():
        if name == leave_out:
            continue
        os.makedirs(os.path.join(folder.name, name))
        with open(os.path.join(folder.name, name, "post.log"), "w") as stream:
            stream.write((change or {}).get(name, entry["post"]))
    return folder.name


class DatasheetTest(unittest.TestCase):

    def run_writer(self, cells, run, spec=None, bench_run="bench run"):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = datasheet.main(["--cells"] + cells + ["--run", run, "--out", folder.name,
                                                           "--lib", os.path.join(ROOT, "lib"),
                                                           "--lef", os.path.join(ROOT, "lef"),
                                                           "--spec", spec or spec_folder(self),
                                                           "--bench-run", bench_run])
        return status, errors.getvalue(), folder.name

    def sheet(self, cell):
        """The datasheet of cell, written from the test's bench figures."""
        status, errors, folder = self.run_writer([cell], "test run")
        self.assertEqual(status, 0, errors)
        with open(os.path.join(folder, cell + ".rst")) as stream:
            return stream.read(), folder

    def test_run_with_line_break(self):
        status, errors, _ = self.run_writer(["hvinv_x1"], "make\n==> cell hvinv_x1: 0.2 s")
        self.assertEqual(status, 1)
        self.assertIn("line break", errors)

    def test_no_run(self):
        status, errors, _ = self.run_writer(["hvinv_x1"], " ")
        self.assertEqual(status, 1)
        self.assertIn("no run is named", errors)

    def test_unknown_cell(self):
        status, errors, _ = self.run_writer(["nocell"], "test run")
        self.assertEqual(status, 1)
        self.assertIn("nocell has no entry", errors)

    def test_inverter_sheet(self):
        text, folder = self.sheet("hvinv_x1")
        self.assertIn("from test run.", text)
        self.assertNotIn("S low", text)
        self.assertTrue(os.path.exists(os.path.join(folder, "hvinv_x1_typ_3p30V_25C.svg")))

    def test_sleep_section(self):
        text, _ = self.sheet("hvth12_x1")
        self.assertIn("6 Sleep", text)
        self.assertIn("sleep_leakage bench of bench run", text)
        # awake 80 pA and asleep 40 pA at the slow corner and 125 C, with
        # the bench's own ratio (0.4321 in the case) rather than 40 / 80
        self.assertRegex(text, r"- slow_3p00V_125C\n     - 125\n     - 80\n     - 40\n     - 0.432\n")
        self.assertRegex(text, r"- slow_3p00V_125C\n     - 0.300\n     - 0.0002")

    def test_sleep_figures_bad(self):
        garbled = spec_folder(self, {"sleep_leakage/slow_3p00V_125C":
                                     "hvth12_x1_awake_pa = 80\nhvth12_x1_sleep_pa = forty\n"})
        missing = spec_folder(self, leave_out="null_phase/slow_3p00V_125C")
        no_fall = spec_folder(self, {"null_phase/typ_3p30V_25C": "hvth12_x1_residual = 0.0001\n"})
        not_a_number = spec_folder(self, {"null_phase/typ_3p30V_25C":
                                          "hvth12_x1_residual = nan\nhvth12_x1_fall = 0.2\n"})
        no_ratio = spec_folder(self, {"sleep_leakage/typ_3p30V_25C":
                                      "hvth12_x1_awake_pa = 1.0\nhvth12_x1_sleep_pa = 0.5\n"})
        for spec, words in ((garbled, "cannot read 'hvth12_x1_sleep_pa = forty'"),
                            (no_fall, "gives no hvth12_x1_fall"),
                            (not_a_number, "cannot read 'hvth12_x1_residual = nan'"),
                            (no_ratio, "gives no hvth12_x1_ratio"),
                            (missing, "cannot read the bench figures"),
                            (os.path.join(CASES, "no_such_spec"), "cannot read the bench figures")):
            with self.subTest(spec=spec):
                status, errors, _ = self.run_writer(["hvth12_x1"], "test run", spec=spec)
                self.assertEqual(status, 1)
                self.assertIn(words, errors)

    def test_sleep_without_bench_run(self):
        status, errors, _ = self.run_writer(["hvth12_x1"], "test run", bench_run=" ")
        self.assertEqual(status, 1)
        self.assertIn("no bench run is named", errors)


class TicksTest(unittest.TestCase):

    def test_ticks_cover(self):
        for high in (0.8, 7.0, 100.0, 523.0):
            found = datasheet.ticks(high)
            self.assertEqual(found[0], 0)
            self.assertGreaterEqual(found[-1], high)
            self.assertLessEqual(len(found), 8)


if __name__ == "__main__":
    unittest.main()
