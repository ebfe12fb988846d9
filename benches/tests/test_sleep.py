# ------------------------------------------------------------------------------
# test_sleep.py   NULL-phase and sleep-leakage figures and bad inputs
# ------------------------------------------------------------------------------

import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "char"))

import characterise  # noqa: E402
import sleep  # noqa: E402
import spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "sleep")
TYPICAL = "typ_3p30V_25C"
VDD = 3.3
SLEEP_NS = 5.05


# ---- Synthetic waveforms -----------------------------------------------------

def waveforms(changes=None, end_ns=57.0, extra=()):
    """wrdata text with every case of every sleep-gated cell. Z falls from
    'before' times VDD as an exponential of time constant tau_ns, S at 50%
    on, towards 'floor' times VDD. changes maps (cell, vector) to a dict
    that overrides tau_ns, floor and before, or to None to leave it out."""
    cases = []
    for cell, (inputs, function) in sorted(sleep.sleep_cells().items()):
        for vector in sleep.high_vectors(inputs, function):
            shape = {"tau_ns": 0.1, "floor": 0.0, "before": 1.0}
            change = (changes or {}).get((cell, vector), {})
            if change is None:
                continue
            shape.update(change)
            cases.append((cell, vector, shape))
    cases += [(cell, vector, {"tau_ns": 0.1, "floor": 0.0, "before": 1.0}) for cell, vector in extra]
    names = ["time", "v(vdd)", "v(s)"] + ["v(z_%s_%s)" % (cell, vector) for cell, vector, _ in cases]
    lines = [" ".join(names)]
    steps = int(round(end_ns / 0.01))
    for step in range(steps + 1):
        time = min(step * 0.01, end_ns)
        sleep_share = min(max((time - 5.0) / 0.1, 0.0), 1.0)
        row = [time * 1e-9, VDD, sleep_share * VDD]
        for _, _, shape in cases:
            if time <= SLEEP_NS:
                share = shape["before"]
            else:
                decay = math.exp(-(time - SLEEP_NS) / shape["tau_ns"])
                share = shape["floor"] + (shape["before"] - shape["floor"]) * decay
            row.append(share * VDD)
        lines.append(" ".join("%.9e" % value for value in row))
    return "\n".join(lines) + "\n"


def run_null_phase(text):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "null_phase.txt")
        with open(path, "w") as stream:
            stream.write(text)
        cases = sleep.null_phase(sleep.read_table(path), sleep.sleep_cells())
    out = io.StringIO()
    sleep.report_null_phase(cases, out)
    return figures(out.getvalue())


def figures(text):
    found = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


# ---- Cells and vectors -------------------------------------------------------

class VectorTest(unittest.TestCase):

    def test_high_vectors(self):
        cells = sleep.sleep_cells()
        self.assertEqual(sorted(cells), ["hvth12_x1", "hvth22_x1", "hvthxor_x1"])
        self.assertEqual(sleep.high_vectors(*cells["hvth12_x1"]), ["01", "10", "11"])
        self.assertEqual(sleep.high_vectors(*cells["hvth22_x1"]), ["11"])
        self.assertEqual(sleep.high_vectors(*cells["hvthxor_x1"]),
                         ["0011", "0111", "1011", "1100", "1101", "1110", "1111"])

    def test_cell_list_missing(self):
        with self.assertRaises(sleep.BenchError):
            sleep.sleep_cells(os.path.join(CASES, "no_such_char.toml"))


# ---- Decks -------------------------------------------------------------------

class DeckTest(unittest.TestCase):

    def test_committed_decks_current(self):
        cells = sleep.sleep_cells()
        for bench, write in sleep.DECKS.items():
            with self.subTest(bench=bench), open(os.path.join(ROOT, "benches", bench + ".sp")) as stream:
                self.assertEqual(stream.read(), write(cells), "make decks rewrites benches/%s.sp" % bench)

    def test_wiring(self):
        cells = sleep.sleep_cells()
        null_phase = sleep.null_phase_deck(cells).splitlines()
        self.assertIn("Xhvth12_x1_10 vdd 0 s z_hvth12_x1_10 vdd 0 hvth12_x1", null_phase)
        self.assertIn("Chvth12_x1_10 z_hvth12_x1_10 0 20f", null_phase)
        self.assertIn("Xhvthxor_x1_0111 0 vdd vdd vdd s z_hvthxor_x1_0111 vdd 0 hvthxor_x1", null_phase)
        leakage = sleep.sleep_leakage_deck(cells).splitlines()
        self.assertIn("Vdd_hvth22_x1_sleep vdd_hvth22_x1_sleep 0 {vdd}", leakage)
        self.assertIn("Xhvth22_x1_sleep 0 0 s z_hvth22_x1_sleep vdd_hvth22_x1_sleep 0 hvth22_x1", leakage)
        self.assertIn("Xhvth22_x1_awake 0 0 0 z_hvth22_x1_awake vdd_hvth22_x1_awake 0 hvth22_x1", leakage)

    def test_port_order_from_cdl(self):
        # the case's CDL gives hvth22_x1 as VSS VDD Z S B A
        cells = {"hvth22_x1": sleep.sleep_cells()["hvth22_x1"]}
        self.assertIn("Xhvth22_x1_11 0 vdd z_hvth22_x1_11 s vdd vdd hvth22_x1",
                      sleep.null_phase_deck(cells, CASES).splitlines())

    def test_bad_cdl(self):
        cells = sleep.sleep_cells()
        for name in ("hvth12_x1", "hvthxor_x1"):
            with self.subTest(cell=name), self.assertRaises(sleep.BenchError):
                sleep.null_phase_deck({name: cells[name]}, CASES)


# ---- NULL phase --------------------------------------------------------------

class NullPhaseTest(unittest.TestCase):

    def test_clean(self):
        found = run_null_phase(waveforms())
        self.assertLess(found["residual_pct"], 1e-3)
        # an exponential from VDD reaches 10% after tau times ln 10
        self.assertAlmostEqual(found["fall_ns"], 0.1 * math.log(10), delta=0.003)

    def test_worst_residual_both_orders(self):
        first = run_null_phase(waveforms({("hvth12_x1", "10"): {"floor": 0.02},
                                          ("hvthxor_x1", "0011"): {"floor": 0.03}}))
        second = run_null_phase(waveforms({("hvth12_x1", "10"): {"floor": 0.03},
                                           ("hvthxor_x1", "0011"): {"floor": 0.02}}))
        self.assertAlmostEqual(first["residual_pct"], 3.0, delta=0.01)
        self.assertAlmostEqual(second["residual_pct"], 3.0, delta=0.01)
        self.assertAlmostEqual(first["hvthxor_x1_residual"], 3.0, delta=0.01)
        self.assertAlmostEqual(second["hvth12_x1_residual"], 3.0, delta=0.01)

    def test_worst_fall_both_orders(self):
        first = run_null_phase(waveforms({("hvth22_x1", "11"): {"tau_ns": 0.3},
                                          ("hvthxor_x1", "1111"): {"tau_ns": 0.2}}))
        second = run_null_phase(waveforms({("hvth22_x1", "11"): {"tau_ns": 0.2},
                                           ("hvthxor_x1", "1111"): {"tau_ns": 0.3}}))
        self.assertAlmostEqual(first["fall_ns"], 0.3 * math.log(10), delta=0.005)
        self.assertAlmostEqual(second["fall_ns"], 0.3 * math.log(10), delta=0.005)

    def test_cell_fall_both_orders(self):
        for slow, fast in (("1100", "0011"), ("0011", "1100")):
            found = run_null_phase(waveforms({("hvthxor_x1", slow): {"tau_ns": 0.25},
                                              ("hvthxor_x1", fast): {"tau_ns": 0.15}}))
            with self.subTest(slow=slow):
                self.assertAlmostEqual(found["hvthxor_x1_fall"], 0.25 * math.log(10), delta=0.005)

    def test_undershoot_counts(self):
        found = run_null_phase(waveforms({("hvth22_x1", "11"): {"floor": -0.04}}))
        self.assertAlmostEqual(found["residual_pct"], 4.0, delta=0.01)

    def test_low_level_just_past(self):
        stuck = run_null_phase(waveforms({("hvth12_x1", "11"): {"floor": 0.101}}))
        self.assertNotIn("fall_ns", stuck)
        self.assertNotIn("hvth12_x1_fall", stuck)
        self.assertAlmostEqual(stuck["residual_pct"], 10.1, delta=0.01)
        low = run_null_phase(waveforms({("hvth12_x1", "11"): {"floor": 0.099}}))
        self.assertIn("fall_ns", low)

    def test_high_level_just_past(self):
        with self.assertRaises(sleep.BenchError):
            run_null_phase(waveforms({("hvthxor_x1", "1100"): {"before": 0.899}}))
        run_null_phase(waveforms({("hvthxor_x1", "1100"): {"before": 0.901}}))

    def test_window_just_past(self):
        with self.assertRaises(sleep.BenchError):
            run_null_phase(waveforms(end_ns=SLEEP_NS + 49.99))
        run_null_phase(waveforms(end_ns=SLEEP_NS + 50.01))

    def test_missing_vector(self):
        with self.assertRaises(sleep.BenchError):
            run_null_phase(waveforms({("hvthxor_x1", "0111"): None}))

    def test_unknown_columns(self):
        text = waveforms()
        for old, new in (("v(z_hvth22_x1_11)", "v(z_hvth44_x1_1111)"),
                         ("v(z_hvth22_x1_11)", "v(z_hvth22_x1_10)"),
                         ("v(z_hvth22_x1_11)", "v(q_hvth22_x1_11)"),
                         ("v(s)", "v(sleep)")):
            with self.subTest(new=new), self.assertRaises(sleep.BenchError):
                run_null_phase(text.replace(old, new, 1))

    def test_extra_vector(self):
        # every vector is there, and one more that leaves hvth22_x1's Z low
        with self.assertRaisesRegex(sleep.BenchError, "10 is no vector of hvth22_x1"):
            run_null_phase(waveforms(extra=[("hvth22_x1", "10")]))

    def test_garbled_files(self):
        for name in ("garbled_number.txt", "short_row.txt", "no_names.txt", "empty.txt", "time_still.txt",
                     "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(sleep.BenchError):
                sleep.read_table(os.path.join(CASES, name))


# ---- Leakage -----------------------------------------------------------------

class LeakageTest(unittest.TestCase):

    def rows(self, name):
        return sleep.leakage(sleep.read_currents(os.path.join(CASES, name)), sleep.sleep_cells())

    def test_good(self):
        out = io.StringIO()
        sleep.report_leakage(self.rows("leakage_good.txt"), out)
        found = figures(out.getvalue())
        self.assertAlmostEqual(found["hvth12_x1_ratio"], 5.2232654 / 7.0984668, places=4)
        self.assertAlmostEqual(found["worst_ratio"], found["hvth12_x1_ratio"], places=4)
        self.assertAlmostEqual(found["worst_na"], 5.2232654e-4, places=6)

    def test_worst_both_orders(self):
        # one cell holds the worst ratio, the other the largest sleep current
        currents = sleep.read_currents(os.path.join(CASES, "leakage_good.txt"))
        for ratio_cell, current_cell in (("hvth22_x1", "hvthxor_x1"), ("hvthxor_x1", "hvth22_x1")):
            changed = dict(currents)
            changed[("hvth12_x1", "awake")], changed[("hvth12_x1", "sleep")] = 1e-12, 0.5e-12
            changed[(ratio_cell, "awake")], changed[(ratio_cell, "sleep")] = 10e-12, 7.6e-12
            changed[(current_cell, "awake")], changed[(current_cell, "sleep")] = 20e-12, 9e-12
            out = io.StringIO()
            sleep.report_leakage(sleep.leakage(changed, sleep.sleep_cells()), out)
            found = figures(out.getvalue())
            with self.subTest(ratio_cell=ratio_cell):
                self.assertAlmostEqual(found["worst_ratio"], 0.76, places=4)
                self.assertAlmostEqual(found["worst_na"], 0.009, places=6)

    def test_bad_files(self):
        for name in ("leakage_garbled.txt", "leakage_missing.txt", "leakage_twice.txt", "leakage_outward.txt",
                     "leakage_unknown.txt", "leakage_error.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(sleep.BenchError):
                self.rows(name)


# ---- Command -----------------------------------------------------------------

class CommandTest(unittest.TestCase):

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench in ("null_phase", "sleep_leakage"):
                with self.subTest(bench=bench), contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(sleep.main([bench, "--dir", folder]), 1)

    def test_no_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sleep.py"), "null_phase"],
                                env=environment, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


# ---- Against hand calculations -----------------------------------------------

def run_deck(bench, folder, extra=""):
    """Runs a bench deck on the Magic netlists of build/extracted at the
    typical corner, as signoff runs it, and returns the post script's figures."""
    corner = characterise.read_corner(os.path.join(ROOT, "signoff", "onset.limits.toml"), TYPICAL)
    netlists = [os.path.join(ROOT, "build", "extracted", cell + ".spice") for cell in sorted(sleep.sleep_cells())]
    for netlist in netlists:
        if not os.path.exists(netlist):
            raise AssertionError("no extracted netlist %s; make extract builds it" % netlist)
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as stream:
        body = stream.read().splitlines()[1:]
    deck = ["* %s at %s" % (bench, corner.name),
            ".lib '%s' mos_%s" % (spice.pdk_file("models", "cornerMOShv.lib"), corner.process),
            ".temp %g" % corner.temp,
            ".param vdd=%g" % corner.vdd] + [".include '%s'" % path for path in netlists] + [extra] + body
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write("\n".join(deck) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(spice.spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise AssertionError("ngspice failed on %s:\n%s" % (bench, result.stdout[-2000:]))
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = sleep.main([bench, "--dir", folder])
    if status != 0:
        raise AssertionError("sleep.py failed on the %s run in %s" % (bench, folder))
    return figures(out.getvalue()), corner


def dc_lines(folder, corner, devices, analysis, vectors):
    deck = ["* devices alone",
            ".lib '%s' mos_%s" % (spice.pdk_file("models", "cornerMOShv.lib"), corner.process),
            ".temp %g" % corner.temp] + devices + [".control", analysis,
                                                  "wrdata devices.txt " + " ".join(vectors), ".endc", ".end"]
    with open(os.path.join(folder, "devices.sp"), "w") as stream:
        stream.write("\n".join(deck) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(spice.spiceinit())
    subprocess.run(["ngspice", "-b", "devices.sp"], cwd=folder, capture_output=True, check=True)
    with open(os.path.join(folder, "devices.txt")) as stream:
        return [[float(field) for field in line.split()] for line in stream if line.strip()]


def netlist_capacitance(cell, net):
    """Sum of the extracted wiring capacitors on net, in F."""
    total = 0.0
    with open(os.path.join(ROOT, "build", "extracted", cell + ".spice")) as stream:
        for line in stream:
            fields = line.split()
            if fields and fields[0].startswith("Cw") and net in fields[1:3]:
                total += float(fields[3])
    return total


class HandTest(unittest.TestCase):
    """The bench's figures for hvth12_x1 at the typical corner against
    estimates from single devices of the kit's model, drawn as the
    extraction draws them (pre_layout=0)."""

    @classmethod
    def setUpClass(cls):
        # one 1 um NMOS and one 1 um PMOS off with VDD across them, and a
        # stack of two off 3.4 um PMOS with its lower end at ground
        with tempfile.TemporaryDirectory() as folder:
            cls.leakage, corner = run_deck("sleep_leakage", folder)
            rows = dc_lines(folder, corner, [
                "vn vn 0 %g" % corner.vdd, "vp vp 0 %g" % corner.vdd, "vs vs 0 %g" % corner.vdd,
                "xn vn 0 0 0 sg13_hv_nmos w=1u l=0.45u pre_layout=0",
                "xp 0 vp vp vp sg13_hv_pmos w=1u l=0.40u pre_layout=0",
                "xs middle vs vs vs sg13_hv_pmos w=3.4u l=0.40u pre_layout=0",
                "xx 0 vs middle vs sg13_hv_pmos w=3.4u l=0.40u pre_layout=0"], "op", ["i(vn)", "i(vp)", "i(vs)"])
        cls.off_n, cls.off_p, cls.stack = -rows[0][1], -rows[0][3], -rows[0][5]

    def test_awake_leakage(self):
        # Awake with NULL inputs, X is high and Z low. The two input NMOS
        # (1.0 um each) and the two X-gated PMOS fingers (3.4 um together)
        # are off with VDD across them, and every other device is on.
        hand = (2 * 1.0 * self.off_n + 3.4 * self.off_p) * 1e12
        bench = self.leakage["hvth12_x1_awake_pa"]
        print("hvth12_x1 awake: bench %.4f pA, hand 2 x %.4f + 3.4 x %.4f pA/um = %.4f pA"
              % (bench, self.off_n * 1e12, self.off_p * 1e12, hand))
        self.assertLess(abs(bench / hand - 1), 0.2)

    def test_asleep_leakage(self):
        # Asleep, the input NMOS still leak as when awake, and the output
        # pull-up is the stack, S-gated at VDD and X-gated at Z.
        hand = (2 * 1.0 * self.off_n + self.stack) * 1e12
        bench = self.leakage["hvth12_x1_sleep_pa"]
        print("hvth12_x1 asleep: bench %.4f pA, hand 2 x %.4f pA/um + stack %.4f pA = %.4f pA"
              % (bench, self.off_n * 1e12, self.stack * 1e12, hand))
        self.assertLess(abs(bench / hand - 1), 0.2)

    def test_fall(self):
        # Z is discharged through the sleep NMOS (1.0 um) alone, since X is
        # low. The estimate integrates C dV / I(V) from VDD to 10% of VDD,
        # with I from the device's output curve at full gate drive, plus
        # half of S's 0.1 ns ramp. C is the 20 fF load and the wiring of Z
        # and of the pull-up's middle node, whose charge drains through Z.
        # Junction capacitance is left out, so the bench is expected slower.
        with tempfile.TemporaryDirectory() as folder:
            found, corner = run_deck("null_phase", folder)
            rows = dc_lines(folder, corner, [
                "vd d 0 %g" % corner.vdd, "vg g 0 %g" % corner.vdd,
                "xn d g 0 0 sg13_hv_nmos w=1u l=0.45u pre_layout=0"],
                "dc vd %g %g 0.01" % (0.1 * corner.vdd, corner.vdd), ["i(vd)"])
        load = 20e-15 + netlist_capacitance("hvth12_x1", "Z") + netlist_capacitance("hvth12_x1", "p2")
        seconds = 0.0
        for lower, upper in zip(rows, rows[1:]):
            seconds += (upper[0] - lower[0]) * load * 0.5 * (-1 / lower[1] - 1 / upper[1])
        hand = seconds * 1e9 + 0.05
        bench = found["hvth12_x1_fall"]
        print("hvth12_x1 fall: bench %.4f ns, hand %.4f ns with %.2f fF" % (bench, hand, load * 1e15))
        self.assertLess(abs(bench / hand - 1), 0.3)


if __name__ == "__main__":
    unittest.main()
