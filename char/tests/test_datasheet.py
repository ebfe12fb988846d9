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
import liberty
import test_liberty
import test_verilog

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


class ConstantAndFillTest(unittest.TestCase):
    """Sheets of a tie and a fill, from Liberty and LEF written here."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        for corner, leakage in (("typ_3p30V_25C", 0.0), ("slow_3p00V_125C", 0.0123)):
            data = test_liberty.library()
            data["name"] = "onset_" + corner
            data["cells"] += [dict(test_liberty.tie(), leakage=leakage), test_liberty.fill()]
            liberty.write(data, os.path.join(self.folder.name, "lib", "onset_%s.lib" % corner))
        os.makedirs(os.path.join(self.folder.name, "lef"))
        for name, width in (("hvtie", 1.44), ("hvfill_1", 0.48)):
            with open(os.path.join(self.folder.name, "lef", name + ".lef"), "w") as stream:
                stream.write("MACRO %s\n  SIZE %g BY 5.04 ;\nEND %s\n" % (name, width, name))

    def run_writer(self, cell, settings=None):
        out = os.path.join(self.folder.name, "out")
        errors = io.StringIO()
        extra = ["--settings", settings] if settings else []
        with contextlib.redirect_stderr(errors):
            status = datasheet.main(["--cells", cell, "--run", "test run", "--out", out, "--bench-run", ""] + extra
                                    + ["--lib", os.path.join(self.folder.name, "lib"),
                                       "--lef", os.path.join(self.folder.name, "lef")])
        text = None
        if status == 0:
            with open(os.path.join(out, cell + ".rst")) as stream:
                text = stream.read()
        return status, errors.getvalue(), text

    def test_tie_sheet(self):
        status, errors, text = self.run_writer("hvtie")
        self.assertEqual(status, 0, errors)
        self.assertIn("Its outputs are constant, H = 1 and L = 0, as in its Liberty and Verilog model.", text)
        self.assertRegex(text, r"   \* - H\n     - output\n")
        self.assertRegex(text, r"   \* - L\n     - output\n")
        self.assertIn("4 Leakage", text)
        self.assertIn("from the Liberty made by test run.", text)
        self.assertIn("floor of 1e-15 A is given as 0.", text)
        self.assertRegex(text, r"- typ_3p30V_25C\n     - 0\n")
        self.assertRegex(text, r"- slow_3p00V_125C\n     - 0.0123\n")
        self.assertNotIn("Delay", text)

    def test_fill_sheet(self):
        status, errors, text = self.run_writer("hvfill_1")
        self.assertEqual(status, 0, errors)
        self.assertIn("The cell is 1 site of 0.48 um, 0.48 um by 5.04 um", text)
        self.assertIn("is_filler_cell", text)
        self.assertIn("NWell, pSD, ThickGateOx and DigiBnd", text)
        self.assertNotIn("\n4 ", text)

    def test_garbled_entry(self):
        with open(os.path.join(ROOT, "char", "char.toml")) as stream:
            garbled = stream.read().replace('outputs  = {H = "1", L = "0"}', 'outputs  = {H = "1", L = "A"}')
        settings = os.path.join(self.folder.name, "char.toml")
        with open(settings, "w") as stream:
            stream.write(garbled)
        status, errors, _ = self.run_writer("hvtie", settings)
        self.assertEqual(status, 1)
        self.assertIn("output L is 'A'", errors)


class RegisterTest(unittest.TestCase):
    """The sheet of hvreg_data_x1 from Liberty and LEF written here."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        for corner in ("typ_3p30V_25C", "slow_3p00V_125C"):
            data = test_liberty.library()
            data["name"] = "onset_" + corner
            data["cells"].append(test_verilog.data_register())
            data["constraint"] = {"slews_ns": [0.02, 0.3], "loads_pf": [0.001, 0.1]}
            liberty.write(data, os.path.join(self.folder.name, "lib", "onset_%s.lib" % corner))
        os.makedirs(os.path.join(self.folder.name, "lef"))
        with open(os.path.join(self.folder.name, "lef", "hvreg_data_x1.lef"), "w") as stream:
            stream.write("MACRO hvreg_data_x1\n  SIZE 16.32 BY 5.04 ;\nEND hvreg_data_x1\n")
        self.out = os.path.join(self.folder.name, "out")
        os.makedirs(self.out)

    def run_writer(self, bench_run="bench run"):
        spec = os.path.join(self.folder.name, "spec")
        figures = {"sleep_leakage": "hvreg_data_x1_awake_pa = 12\nhvreg_data_x1_sleep_pa = 6\n"
                                    "hvreg_data_x1_ratio = 0.5\n",
                   "null_phase": "hvreg_data_x1_residual = 0.0003\nhvreg_data_x1_fall = 0.25\n"}
        for bench, text in figures.items():
            for _, _, folder in datasheet.LEAKAGE_RUNS if bench == "sleep_leakage" else [(0, 0, corner)
                                                                                      for corner in datasheet.CORNERS]:
                os.makedirs(os.path.join(spec, bench, folder), exist_ok=True)
                with open(os.path.join(spec, bench, folder, "post.log"), "w") as stream:
                    stream.write(text)
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = datasheet.main(["--cells", "hvreg_data_x1", "--run", "test run", "--out", self.out,
                                     "--bench-run", bench_run, "--spec", spec,
                                     "--lib", os.path.join(self.folder.name, "lib"),
                                     "--lef", os.path.join(self.folder.name, "lef")])
        return status, errors.getvalue()

    def test_sheet(self):
        with open(os.path.join(self.out, "hvreg_data_x1.png"), "wb") as stream:
            stream.write(b"\x89PNG\r\n\x1a\n")
        status, errors = self.run_writer()
        self.assertEqual(status, 0, errors)
        with open(os.path.join(self.out, "hvreg_data_x1.rst")) as stream:
            text = stream.read()
        for title in ("1 Function", "2 Ports", "3 Area", "4 Layout", "5 Delay", "6 Recovery and removal",
                      "7 Leakage", "8 Sleep"):
            self.assertIn("\n%s\n%s\n" % (title, "=" * len(title)), text)
        self.assertIn("every output, and S rises", text)
        self.assertRegex(text, r"- slow_3p00V_125C\n     - 0.250\n     - 0.0003\n")
        # rail 0: R first, then S, then D0, then hold
        self.assertRegex(text, r"- Q0\n     - R\n     - 1\n   \* - Q0\n     - S\n     - 0\n   \* - Q0\n     - D0\n"
                               r"     - 1\n   \* - Q0\n     - otherwise\n     - holds\n")
        self.assertRegex(text, r"   \* - Q1\n     - output\n")
        self.assertIn(".. figure:: hvreg_data_x1.png", text)
        # the delay table at the Verilog point, index 1 of both axes
        self.assertRegex(text, r"- S to Q0\n     - Q0 fall\n     - clear\n     - 800.0\n     - 800.0\n")
        self.assertRegex(text, r"- S to Q0\n     - Q0 rise\n     - release\n")
        self.assertRegex(text, r"- D0 to Q0\n     - Q0 rise\n     - enable\n")
        self.assertRegex(text, r"- recovery\n     - S fall\n     - D0 falling\n     - Q0\n     - 100\n     - 300.0\n")
        self.assertRegex(text, r"- removal\n     - S fall\n     - D0 falling\n     - Q0\n     - 1\n     - -20.0\n")
        self.assertTrue(os.path.exists(os.path.join(self.out, "hvreg_data_x1_slow_3p00V_125C.svg")))

    def test_no_layout_picture(self):
        status, errors = self.run_writer()
        self.assertEqual(status, 1)
        self.assertIn("hvreg_data_x1 has no layout picture hvreg_data_x1.png", errors)

    def test_no_bench_run(self):
        status, errors = self.run_writer(bench_run=" ")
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
