# ------------------------------------------------------------------------------
# test_sleep.py   NULL-phase and sleep-leakage figures and bad inputs
# ------------------------------------------------------------------------------

import contextlib
import io
import math
import os
import re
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
REGISTER_CASES = os.path.join(ROOT, "tests", "cases", "sleep_reg")
REGISTER_LIBRARY = os.path.join(REGISTER_CASES, "library.toml")
GATES = ("hvth12_x1", "hvth22_x1", "hvthxor_x1")
REGISTER_ENTRIES = {
    "sleep_keeps": {"inputs": ["D", "S", "R"], "latches": [{"output": "Q", "enable": "D", "clear": "R"}]},
    "reset_unknown": {"inputs": ["D", "S", "R"], "latches": [{"output": "Q", "enable": "D", "clear": "S"}]},
    "no_logic": {"inputs": ["D", "S"]},
    "garbled": {"inputs": ["D", "S", "R"], "latches": [{"output": "Q", "enable": "D", "clear": "S |"}]},
    "never_high": {"inputs": ["D", "S", "R"], "latches": [{"output": "Q", "enable": "D & !D", "clear": "S | R"}]},
    "sleep_leaves": {"inputs": ["D", "E", "S", "R"], "latches": [{"output": "Q", "enable": "D", "clear": "S | R"},
                                                               {"output": "P", "enable": "E & !E", "clear": "R"}]},
    "one_rail": {"inputs": ["D", "S", "R"], "latches": [{"output": "Q", "enable": "D", "clear": "S | R"}]},
    "preset_both": {"inputs": ["D0", "D1", "S", "R"],
                    "latches": [{"output": "Q0", "enable": "D0", "clear": "S", "preset": "R"},
                                {"output": "Q1", "enable": "D1", "clear": "S", "preset": "R"}]},
}
TYPICAL = "typ_3p30V_25C"
VDD = 3.3
SLEEP_NS = 5.05


# ---- Synthetic waveforms -----------------------------------------------------

def waveforms(changes=None, end_ns=57.0, extra=()):
    """wrdata text with every case of every sleep-gated cell. An output falls
    from 'before' times VDD as an exponential of time constant tau_ns, S at
    50% on, towards 'floor' times VDD. changes maps (cell, vector) or, for
    one output alone, (cell, vector, output) to a dict that overrides tau_ns,
    floor and before, or to None to leave the output out. extra adds
    (cell, vector, output) columns that fall as the default."""
    default, changes = {"tau_ns": 0.1, "floor": 0.0, "before": 1.0}, changes or {}
    cases = []
    for name, cell in sorted(sleep.sleep_cells().items()):
        for vector, high in cell.cases:
            for output in high:
                found = [changes[key] for key in ((name, vector), (name, vector, output)) if key in changes]
                if None in found:
                    continue
                shape = dict(default)
                for change in found:
                    shape.update(change)
                cases.append((cell.net(output, vector), shape))
    cases += [("%s_%s_%s" % (output.lower(), name, vector), dict(default)) for name, vector, output in extra]
    names = ["time", "v(vdd)", "v(s)"] + ["v(%s)" % net for net, _ in cases]
    lines = [" ".join(names)]
    steps = int(round(end_ns / 0.01))
    for step in range(steps + 1):
        time = min(step * 0.01, end_ns)
        sleep_share = min(max((time - 5.0) / 0.1, 0.0), 1.0)
        row = [time * 1e-9, VDD, sleep_share * VDD]
        for _, shape in cases:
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
        self.assertEqual(sorted(cells), ["hvreg_data_x1", "hvreg_null_x1", "hvth12_x1", "hvth22_x1", "hvthxor_x1"])
        self.assertEqual(cells["hvth12_x1"].cases, [("01", ["Z"]), ("10", ["Z"]), ("11", ["Z"])])
        self.assertEqual(cells["hvth22_x1"].cases, [("11", ["Z"])])
        self.assertEqual([vector for vector, _ in cells["hvthxor_x1"].cases],
                         ["0011", "0111", "1011", "1100", "1101", "1110", "1111"])

    def test_register_cases(self):
        """After the reset, DATA on a rail sets it, and hvreg_data_x1 also
        holds Q0 from its reset at every vector."""
        cells = sleep.sleep_cells()
        for name in ("hvreg_null_x1", "hvreg_data_x1"):
            self.assertEqual((cells[name].inputs, cells[name].resets, cells[name].outputs),
                             (["D0", "D1"], ["R"], ["Q0", "Q1"]))
        self.assertEqual(cells["hvreg_null_x1"].cases, [("01", ["Q1"]), ("10", ["Q0"]), ("11", ["Q0", "Q1"])])
        self.assertEqual(cells["hvreg_data_x1"].cases,
                         [("00", ["Q0"]), ("01", ["Q0", "Q1"]), ("10", ["Q0"]), ("11", ["Q0", "Q1"])])

    def test_awake_states(self):
        """A gate has one awake state. A register holds each rail alone
        after one DATA and nothing after a sleep, never both rails, but a
        reset that presets both is a state of its own."""
        cells = sleep.sleep_cells()
        for name in GATES:
            self.assertEqual(cells[name].awake, [("awake", [])])
        for name in ("hvreg_null_x1", "hvreg_data_x1"):
            self.assertEqual(cells[name].awake, [("awake_cleared", []), ("awake_q0", ["Q0"]), ("awake_q1", ["Q1"])])
        self.assertEqual(sleep.Cell("one_rail", REGISTER_ENTRIES["one_rail"], "t").awake,
                         [("awake_cleared", []), ("awake_q", ["Q"])])
        self.assertEqual(sleep.Cell("preset_both", REGISTER_ENTRIES["preset_both"], "t").awake,
                         [("awake_cleared", []), ("awake_q0", ["Q0"]), ("awake_q1", ["Q1"]),
                          ("awake_q0_q1", ["Q0", "Q1"])])

    def test_bad_registers(self):
        for name, message in (("sleep_keeps", "S does not clear every output of sleep_keeps at 1"),
                              ("reset_unknown", "the reset of reset_unknown leaves Q X"),
                              ("no_logic", "neither a function nor latches"), ("garbled", "ends early"),
                              ("never_high", "no input vector of never_high holds an output high"),
                              ("sleep_leaves", "S leaves Q 0 P X of sleep_leaves")):
            with self.subTest(name=name), self.assertRaisesRegex(sleep.BenchError, re.escape(message)):
                sleep.Cell(name, REGISTER_ENTRIES[name], "t")

    def test_cell_list_missing(self):
        with self.assertRaises(sleep.BenchError):
            sleep.sleep_cells(os.path.join(CASES, "no_such_char.toml"))


# ---- Decks -------------------------------------------------------------------

class DeckTest(unittest.TestCase):

    def test_committed_decks_current(self):
        cells = sleep.sleep_cells(config=sleep.CONFIG)
        for bench, write in sleep.DECKS.items():
            with self.subTest(bench=bench), open(os.path.join(ROOT, "benches", bench + ".sp")) as stream:
                self.assertEqual(stream.read(), write(cells), "make decks rewrites benches/%s.sp" % bench)

    def test_default_library_no_register(self):
        """The registers are not drawn yet, so signoff/onset.toml leaves them
        out of its library and the committed decks hold the gates alone."""
        self.assertEqual(sorted(sleep.sleep_cells(config=sleep.CONFIG)), list(GATES))
        for bench in sleep.DECKS:
            with self.subTest(bench=bench), open(os.path.join(ROOT, "benches", bench + ".sp")) as stream:
                self.assertNotIn("hvreg", stream.read())

    def test_one_register(self):
        config = os.path.join(REGISTER_CASES, "library_data.toml")
        self.assertEqual(sorted(sleep.sleep_cells(config=config)), ["hvreg_data_x1"] + list(GATES))
        with tempfile.TemporaryDirectory() as folder:
            for bench in sleep.DECKS:
                path = os.path.join(folder, bench + ".sp")
                self.assertEqual(sleep.main([bench, "--deck", path, "--config", config]), 0)
                with self.subTest(bench=bench), open(path) as stream:
                    text = stream.read()
                    self.assertIn("Xhvreg_data_x1_", text)
                    self.assertNotIn("hvreg_null_x1", text)
                    self.assertNotIn("hvinv_x1", text)

    def test_bad_library(self):
        for name, message in (("library_none.toml", "holds none of the sleep-gated cells"),
                              ("no_such_library.toml", "no file"),
                              ("library_garbled.toml", "cannot read"),
                              ("library_text.toml", "[library] cells must be a list")):
            config = os.path.join(REGISTER_CASES, name)
            with self.subTest(name=name), self.assertRaisesRegex(sleep.BenchError, re.escape(message)):
                sleep.sleep_cells(config=config)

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

    def test_register_wiring(self):
        cells = sleep.sleep_cells()
        null_phase = sleep.null_phase_deck(cells).splitlines()
        self.assertIn("Vr  r   0 pwl(0 {vdd} 1n {vdd} 1.1n 0)", null_phase)
        self.assertIn("Xhvreg_data_x1_01 0 vdd s r q0_hvreg_data_x1_01 q1_hvreg_data_x1_01 vdd 0 hvreg_data_x1",
                      null_phase)
        self.assertIn("Chvreg_data_x1_01_q1 q1_hvreg_data_x1_01 0 20f", null_phase)
        self.assertIn("+ v(q0_hvreg_data_x1_00) v(q0_hvreg_data_x1_01) v(q1_hvreg_data_x1_01) v(q0_hvreg_data_x1_10)",
                      null_phase)
        leakage = sleep.sleep_leakage_deck(cells).splitlines()
        self.assertIn("Xhvreg_null_x1_awake_q1 0 0 0 0 q0_hvreg_null_x1_awake_q1 q1_hvreg_null_x1_awake_q1 "
                      "vdd_hvreg_null_x1_awake_q1 0 hvreg_null_x1", leakage)
        self.assertIn("Xhvreg_null_x1_sleep 0 0 s 0 q0_hvreg_null_x1_sleep q1_hvreg_null_x1_sleep "
                      "vdd_hvreg_null_x1_sleep 0 hvreg_null_x1", leakage)
        self.assertIn("print i(vdd_hvreg_null_x1_awake_cleared) i(vdd_hvreg_null_x1_awake_q0) "
                      "i(vdd_hvreg_null_x1_awake_q1) i(vdd_hvreg_null_x1_sleep) >> sleep_leakage.txt", leakage)
        self.assertIn("print v(q0_hvreg_null_x1_awake_cleared) v(q1_hvreg_null_x1_awake_cleared) "
                      "v(q0_hvreg_null_x1_awake_q0) v(q1_hvreg_null_x1_awake_q0) "
                      "v(q0_hvreg_null_x1_awake_q1) v(q1_hvreg_null_x1_awake_q1) "
                      "v(q0_hvreg_null_x1_sleep) v(q1_hvreg_null_x1_sleep) >> sleep_leakage.txt", leakage)
        self.assertIn("print v(s) > sleep_leakage.txt", leakage)

    def test_held_states_placed(self):
        """Each register is placed awake cleared, with Q0 held and with Q1
        held, each on its own supply and started by its own nodeset, and
        asleep once, cleared."""
        leakage = sleep.sleep_leakage_deck(sleep.sleep_cells()).splitlines()
        for name in ("hvreg_null_x1", "hvreg_data_x1"):
            for state, sleep_net, q0, q1 in (("awake_cleared", "0", "0", "0"), ("awake_q0", "0", "{vdd}", "0"),
                                             ("awake_q1", "0", "0", "{vdd}"), ("sleep", "s", "0", "0")):
                copy = "%s_%s" % (name, state)
                with self.subTest(copy=copy):
                    index = leakage.index("Vdd_%s vdd_%s 0 {vdd}" % (copy, copy))
                    instance = "X%s 0 0 %s 0 q0_%s q1_%s vdd_%s 0 %s" % (copy, sleep_net, copy, copy, copy, name)
                    self.assertEqual(leakage[index + 1:index + 3],
                                     [instance, ".nodeset v(q0_%s)=%s v(q1_%s)=%s" % (copy, q0, copy, q1)])
            placed = [line.split()[0] for line in leakage if line.startswith("X%s_" % name)]
            self.assertEqual(placed, ["X%s_%s" % (name, state)
                                      for state in ("awake_cleared", "awake_q0", "awake_q1", "sleep")])

    def test_register_port_order(self):
        # the case's CDL gives hvreg_null_x1 as VSS Q1 Q0 R VDD S D1 D0
        cells = {"hvreg_null_x1": sleep.sleep_cells()["hvreg_null_x1"]}
        self.assertIn("Xhvreg_null_x1_10 0 q1_hvreg_null_x1_10 q0_hvreg_null_x1_10 r vdd s 0 vdd hvreg_null_x1",
                      sleep.null_phase_deck(cells, REGISTER_CASES).splitlines())
        self.assertIn("Xhvreg_null_x1_sleep 0 q1_hvreg_null_x1_sleep q0_hvreg_null_x1_sleep 0 "
                      "vdd_hvreg_null_x1_sleep s 0 0 hvreg_null_x1",
                      sleep.sleep_leakage_deck(cells, REGISTER_CASES).splitlines())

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
            run_null_phase(waveforms(extra=[("hvth22_x1", "10", "Z")]))

    def test_register_worst_both_orders(self):
        """The worst of Q0 and Q1 at one vector, and of a register and a
        gate, whichever order they come in."""
        for first, second in (("Q0", "Q1"), ("Q1", "Q0")):
            with self.subTest(first=first):
                found = run_null_phase(waveforms({("hvreg_null_x1", "11", first): {"floor": 0.02},
                                                  ("hvreg_null_x1", "11", second): {"floor": 0.03}}))
                self.assertAlmostEqual(found["hvreg_null_x1_residual"], 3.0, delta=0.01)
                self.assertAlmostEqual(found["residual_pct"], 3.0, delta=0.01)
        for slow, fast in ((("hvreg_data_x1", "00", "Q0"), ("hvth12_x1", "01")),
                           (("hvth12_x1", "01"), ("hvreg_data_x1", "00", "Q0"))):
            with self.subTest(slow=slow):
                found = run_null_phase(waveforms({slow: {"tau_ns": 0.3}, fast: {"tau_ns": 0.2}}))
                self.assertAlmostEqual(found["fall_ns"], 0.3 * math.log(10), delta=0.005)
        found = run_null_phase(waveforms({("hvreg_data_x1", "01", "Q1"): {"tau_ns": 0.25},
                                          ("hvreg_data_x1", "01", "Q0"): {"tau_ns": 0.15}}))
        self.assertAlmostEqual(found["hvreg_data_x1_fall"], 0.25 * math.log(10), delta=0.005)

    def test_register_high_just_past(self):
        with self.assertRaisesRegex(sleep.BenchError, "hvreg_data_x1 01: Q1 is 89.9% of VDD before S rises"):
            run_null_phase(waveforms({("hvreg_data_x1", "01", "Q1"): {"before": 0.899}}))
        run_null_phase(waveforms({("hvreg_data_x1", "01", "Q1"): {"before": 0.901}}))

    def test_register_stuck(self):
        stuck = run_null_phase(waveforms({("hvreg_data_x1", "00", "Q0"): {"floor": 0.101}}))
        self.assertNotIn("fall_ns", stuck)
        self.assertNotIn("hvreg_data_x1_fall", stuck)
        self.assertAlmostEqual(stuck["hvreg_data_x1_residual"], 10.1, delta=0.01)
        low = run_null_phase(waveforms({("hvreg_data_x1", "00", "Q0"): {"floor": 0.099}}))
        self.assertIn("hvreg_data_x1_fall", low)

    def test_register_columns(self):
        with self.assertRaisesRegex(sleep.BenchError, "no waveform for Q1 at 01"):
            run_null_phase(waveforms({("hvreg_data_x1", "01", "Q1"): None}))
        with self.assertRaisesRegex(sleep.BenchError, "q1 of hvreg_null_x1 is not high at 10"):
            run_null_phase(waveforms(extra=[("hvreg_null_x1", "10", "Q1")]))
        with self.assertRaisesRegex(sleep.BenchError, "00 is no vector of hvreg_null_x1"):
            run_null_phase(waveforms(extra=[("hvreg_null_x1", "00", "Q0")]))

    def test_garbled_files(self):
        for name in ("garbled_number.txt", "short_row.txt", "no_names.txt", "empty.txt", "time_still.txt",
                     "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(sleep.BenchError):
                sleep.read_table(os.path.join(CASES, name))


# ---- Leakage -----------------------------------------------------------------

class LeakageTest(unittest.TestCase):
    """The files of tests/cases/sleep hold the gates alone."""

    def gates(self):
        cells = sleep.sleep_cells()
        return {name: cells[name] for name in GATES}

    def rows(self, name):
        return sleep.leakage(sleep.read_currents(os.path.join(CASES, name)), self.gates())

    def test_good(self):
        out = io.StringIO()
        sleep.report_leakage(self.rows("leakage_good.txt"), out)
        found = figures(out.getvalue())
        self.assertAlmostEqual(found["hvth12_x1_ratio"], 5.2232654 / 7.0984668, places=4)
        self.assertAlmostEqual(found["worst_ratio"], found["hvth12_x1_ratio"], places=4)
        self.assertAlmostEqual(found["worst_na"], 5.2232654e-4, places=6)

    def test_worst_both_orders(self):
        # one cell holds the worst ratio, the other the largest sleep current
        currents, levels = sleep.read_currents(os.path.join(CASES, "leakage_good.txt"))
        for ratio_cell, current_cell in (("hvth22_x1", "hvthxor_x1"), ("hvthxor_x1", "hvth22_x1")):
            changed = dict(currents)
            changed[("hvth12_x1", "awake")], changed[("hvth12_x1", "sleep")] = 1e-12, 0.5e-12
            changed[(ratio_cell, "awake")], changed[(ratio_cell, "sleep")] = 10e-12, 7.6e-12
            changed[(current_cell, "awake")], changed[(current_cell, "sleep")] = 20e-12, 9e-12
            out = io.StringIO()
            sleep.report_leakage(sleep.leakage((changed, levels), self.gates()), out)
            found = figures(out.getvalue())
            with self.subTest(ratio_cell=ratio_cell):
                self.assertAlmostEqual(found["worst_ratio"], 0.76, places=4)
                self.assertAlmostEqual(found["worst_na"], 0.009, places=6)

    def test_bad_files(self):
        for name in ("leakage_garbled.txt", "leakage_missing.txt", "leakage_twice.txt", "leakage_outward.txt",
                     "leakage_unknown.txt", "leakage_error.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(sleep.BenchError):
                self.rows(name)

    def test_registers_missing(self):
        with self.assertRaisesRegex(sleep.BenchError, "no VDD"):
            sleep.leakage(sleep.read_currents(os.path.join(CASES, "leakage_good.txt")), sleep.sleep_cells())


class RegisterLeakageTest(unittest.TestCase):
    """Every sleep-gated cell, the registers in each awake state and with
    the levels of their outputs, from a run at the typical corner."""

    STATES = ("awake_cleared", "awake_q0", "awake_q1")

    def readings(self, changes=(), name="leakage_held.txt"):
        with open(os.path.join(REGISTER_CASES, name)) as stream:
            text = stream.read()
        for old, new in changes:
            self.assertIn(old, text)
            text = text.replace(old, new)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sleep_leakage.txt")
            with open(path, "w") as stream:
                stream.write(text)
            return sleep.read_currents(path)

    def report(self, readings):
        out = io.StringIO()
        sleep.report_leakage(sleep.leakage(readings, sleep.sleep_cells()), out)
        return out.getvalue()

    def figures(self, readings):
        return figures(self.report(readings))

    def test_good(self):
        text = self.report(self.readings())
        found = figures(text)
        self.assertAlmostEqual(found["hvreg_data_x1_awake_cleared_ratio"], 1.5511260 / 2.0306539, places=4)
        self.assertAlmostEqual(found["hvreg_data_x1_awake_q0_ratio"], 1.5511260 / 2.0352203, places=4)
        self.assertAlmostEqual(found["hvreg_data_x1_awake_q1_ratio"], 1.5511260 / 1.8829725, places=4)
        self.assertAlmostEqual(found["hvreg_data_x1_awake_q1_pa"], 1.8829725, places=4)
        self.assertAlmostEqual(found["hvreg_data_x1_ratio"], 1.5511260 / 1.8829725, places=4)
        self.assertAlmostEqual(found["hvreg_data_x1_awake_pa"], 1.8829725, places=4)
        self.assertAlmostEqual(found["hvreg_null_x1_ratio"], 1.3607724 / 1.7969916, places=4)
        self.assertAlmostEqual(found["worst_ratio"], found["hvreg_data_x1_ratio"], places=4)
        self.assertAlmostEqual(found["worst_na"], 1.5511260e-3, places=6)
        self.assertIn("# hvreg_data_x1: worst awake_q1\n", text)
        self.assertIn("# worst_ratio: hvreg_data_x1 awake_q1\n", text)
        self.assertNotIn("hvth12_x1_awake_cleared", text)

    def test_worst_state_both_orders(self):
        """The smallest awake current of a register's states sets its ratio,
        whichever two states hold the smallest and the next."""
        currents, levels = self.readings()
        for name in ("hvreg_null_x1", "hvreg_data_x1"):
            for worst in self.STATES:
                for middle in self.STATES:
                    if middle == worst:
                        continue
                    changed = dict(currents)
                    for state in self.STATES:
                        changed[(name, state)] = 20e-12
                    changed[(name, worst)], changed[(name, middle)] = 12e-12, 16e-12
                    changed[(name, "sleep")] = 10.8e-12
                    with self.subTest(name=name, worst=worst, middle=middle):
                        text = self.report((changed, levels))
                        found = figures(text)
                        self.assertAlmostEqual(found[name + "_ratio"], 0.9, places=4)
                        self.assertAlmostEqual(found[name + "_awake_pa"], 12.0, places=4)
                        self.assertAlmostEqual(found["%s_%s_ratio" % (name, middle)], 0.675, places=4)
                        self.assertAlmostEqual(found["worst_ratio"], 0.9, places=4)
                        self.assertIn("# %s: worst %s\n" % (name, worst), text)
                        self.assertIn("# worst_ratio: %s %s\n" % (name, worst), text)

    def test_worst_both_orders(self):
        """The worst ratio and current from a register or a gate, and from
        either register, whichever order they come in."""
        currents, levels = self.readings()
        cells = sleep.sleep_cells()
        for first, second in (("hvreg_null_x1", "hvth22_x1"), ("hvth22_x1", "hvreg_null_x1"),
                              ("hvreg_data_x1", "hvreg_null_x1"), ("hvreg_null_x1", "hvreg_data_x1")):
            changed = dict(currents)
            for name, awake, asleep in [(name, 10e-12, 5e-12) for name in cells] + \
                    [(first, 10e-12, 7.9e-12), (second, 20e-12, 15.6e-12)]:
                changed.update({(name, state): awake for state, _ in cells[name].awake})
                changed[(name, "sleep")] = asleep
            with self.subTest(first=first, second=second):
                found = self.figures((changed, levels))
                self.assertAlmostEqual(found["worst_ratio"], 0.79, places=4)
                self.assertAlmostEqual(found["worst_na"], 0.0156, places=6)

    def level(self, state, output, share):
        line = "v(%s_hvreg_data_x1_%s) = " % (output, state)
        with open(os.path.join(REGISTER_CASES, "leakage_held.txt")) as stream:
            old = [row for row in stream if row.startswith(line)][0]
        return self.readings([(old, line + "%.6e\n" % (share * 3.3))])

    def test_cleared_just_past(self):
        """A cleared output at 10.1% of VDD has risen, one at 9.9% has not,
        in every copy that holds it low."""
        for state, output in (("awake_cleared", "q0"), ("awake_cleared", "q1"), ("awake_q0", "q1"),
                              ("awake_q1", "q0"), ("sleep", "q0"), ("sleep", "q1")):
            with self.subTest(state=state, output=output):
                with self.assertRaisesRegex(sleep.BenchError, re.escape(
                        "hvreg_data_x1 %s: %s is 10.1%% of VDD, not cleared" % (state, output))):
                    self.figures(self.level(state, output, 0.101))
                self.figures(self.level(state, output, 0.099))

    def test_held_just_past(self):
        """A held output at 89.9% of VDD has drifted, one at 90.1% has not."""
        for state, output in (("awake_q0", "q0"), ("awake_q1", "q1")):
            with self.subTest(state=state):
                with self.assertRaisesRegex(sleep.BenchError, re.escape(
                        "hvreg_data_x1 %s: %s is 89.9%% of VDD, not held high" % (state, output))):
                    self.figures(self.level(state, output, 0.899))
                self.figures(self.level(state, output, 0.901))

    def test_bad_readings(self):
        for name, changes, message in (
                ("no level", [("v(q0_hvreg_null_x1_sleep) = 3.27241637e-10\n", "")], "no level of q0"),
                ("no held level", [("v(q1_hvreg_data_x1_awake_q1) = 3.30000000e+00\n", "")],
                 "hvreg_data_x1 awake_q1: no level of q1"),
                ("no state", [("i(vdd_hvreg_data_x1_awake_q1) = -1.8829725e-12\n", "")],
                 "hvreg_data_x1 lacks its current awake_q1"),
                ("no cleared state", [("i(vdd_hvreg_null_x1_awake_cleared) = -1.9447547e-12\n", "")],
                 "hvreg_null_x1 lacks its current awake_cleared"),
                ("no asleep", [("i(vdd_hvreg_null_x1_sleep) = -1.3607724e-12\n", "")],
                 "hvreg_null_x1 lacks its current sleep"),
                ("state not placed", [("i(vdd_hvreg_data_x1_awake_q1)", "i(vdd_hvreg_data_x1_awake_q0_q1)")],
                 "currents of hvreg_data_x1_awake_q0_q1"),
                ("gate state", [("i(vdd_hvth22_x1_awake)", "i(vdd_hvth22_x1_awake_cleared)")],
                 "currents of hvth22_x1_awake_cleared"),
                ("no vdd", [("v(s) = 3.30000000e+00\n", "")], "no VDD"),
                ("stray output", [("v(q0_hvreg_null_x1_sleep)", "v(q2_hvreg_null_x1_sleep)")], "q2"),
                ("gate level", [("v(s) =", "v(z_hvth12_x1_awake) = 0\nv(s) =")], "v(z_hvth12_x1_awake)"),
                ("unknown cell", [("v(q0_hvreg_null_x1_sleep)", "v(q0_hvreg_half_x1_sleep)")], "hvreg_half_x1"),
                ("twice", [("v(s) =", "v(q1_hvreg_null_x1_sleep) = 0\nv(s) =")], "given twice"),
                ("garbled", [("v(q1_hvreg_null_x1_sleep) = 3.27241637e-10", "v(q1_hvreg_null_x1_sleep) 3.2e-10")],
                 "cannot read"),
                ("not a number", [("3.27241637e-10", "low")], "no number")):
            with self.subTest(name=name), self.assertRaisesRegex(sleep.BenchError, re.escape(message)):
                self.figures(self.readings(changes))

    def test_cleared_copy_alone(self):
        """A run with one cleared awake copy of each register, as the deck
        placed them before the held states, is refused."""
        with self.assertRaisesRegex(sleep.BenchError, re.escape("v(q0_hvreg_data_x1_awake)")):
            self.figures(self.readings(name="leakage_good.txt"))


# ---- Register decks ----------------------------------------------------------

class RegisterDeckTest(unittest.TestCase):
    """Both decks with every sleep-gated cell at the typical corner, the
    registers on their CDL: every register output that is high falls, and
    every register draws less asleep than awake in each state that it
    holds, the worst of which gives its ratio."""

    def test_decks(self):
        null_phase, _ = bench_figures("null_phase")
        leakage, _ = bench_figures("sleep_leakage")
        for name in ("hvreg_null_x1", "hvreg_data_x1"):
            self.assertIn(name + "_fall", null_phase)
            ratios = []
            for state in RegisterLeakageTest.STATES:
                with self.subTest(name=name, state=state):
                    self.assertLess(leakage[name + "_sleep_pa"], leakage["%s_%s_pa" % (name, state)])
                    ratios.append(leakage["%s_%s_ratio" % (name, state)])
            self.assertEqual(leakage[name + "_ratio"], max(ratios))


# ---- Command -----------------------------------------------------------------

class CommandTest(unittest.TestCase):

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench in ("null_phase", "sleep_leakage"):
                with self.subTest(bench=bench), contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(sleep.main([bench, "--dir", folder]), 1)

    def test_bad_library_fails(self):
        """The deck and the post step both stop on a library without a
        sleep-gated cell, a missing one and a garbled one."""
        with tempfile.TemporaryDirectory() as folder:
            for name, message in (("library_none.toml", "holds none of the sleep-gated cells"),
                                  ("no_such_library.toml", "no file"),
                                  ("library_garbled.toml", "cannot read")):
                config = os.path.join(REGISTER_CASES, name)
                for bench in sleep.DECKS:
                    for options in (["--deck", os.path.join(folder, bench + ".sp")], ["--dir", folder]):
                        error = io.StringIO()
                        with contextlib.redirect_stderr(error):
                            status = sleep.main([bench, "--config", config] + options)
                        with self.subTest(name=name, bench=bench, step=options[0]):
                            self.assertEqual(status, 1)
                            self.assertIn(message, error.getvalue())
                            self.assertIn(name, error.getvalue())
            self.assertEqual(os.listdir(folder), [])

    def test_unlisted_cell_fails(self):
        """A run with a register whose library leaves it out is refused."""
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sleep_leakage.txt")
            with open(path, "w") as stream, open(os.path.join(REGISTER_CASES, "leakage_held.txt")) as source:
                stream.write(source.read())
            error = io.StringIO()
            with contextlib.redirect_stderr(error):
                self.assertEqual(sleep.main(["sleep_leakage", "--dir", folder]), 1)
            self.assertIn("hvreg_data_x1 hvreg_null_x1, which is no sleep-gated cell", error.getvalue())

    def test_no_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sleep.py"), "null_phase"],
                                env=environment, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


# ---- Against hand calculations -----------------------------------------------

def schematic(cell, folder):
    """A register's CDL as an ngspice netlist in folder. The kit's devices are
    subcircuits, so each M line becomes an X line, drawn with pre_layout=0
    as the extraction draws them."""
    path = os.path.join(folder, cell + ".spice")
    with open(os.path.join(ROOT, "cells", cell, cell + ".cdl")) as source, open(path, "w") as stream:
        for line in source:
            stream.write("X%s pre_layout=0\n" % line.rstrip("\n") if line[:1] in ("M", "m") else line)
    return path


def run_deck(bench, folder, extra="", corner_name=TYPICAL):
    """Writes a bench deck with every sleep-gated cell and runs it as signoff
    runs the committed one, the gates on their Magic netlists of
    build/extracted and the registers on their CDL. The post script reads it
    with a library that holds the registers, and its figures are returned."""
    corner = characterise.read_corner(os.path.join(ROOT, "signoff", "onset.limits.toml"), corner_name)
    cells = sleep.sleep_cells()
    netlists = [os.path.join(ROOT, "build", "extracted", name + ".spice") for name in sorted(cells)
                if not cells[name].latches]
    for netlist in netlists:
        if not os.path.exists(netlist):
            raise AssertionError("no extracted netlist %s; make extract builds it" % netlist)
    netlists += [schematic(name, folder) for name in sorted(cells) if cells[name].latches]
    body = sleep.DECKS[bench](cells).splitlines()[1:]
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
        status = sleep.main([bench, "--dir", folder, "--config", REGISTER_LIBRARY])
    if status != 0:
        raise AssertionError("sleep.py failed on the %s run in %s" % (bench, folder))
    return figures(out.getvalue()), corner


RUNS = {}


def bench_figures(bench):
    """Figures of one run of a deck with every sleep-gated cell at the typical
    corner, made once for all the tests that read them."""
    if bench not in RUNS:
        with tempfile.TemporaryDirectory() as folder:
            RUNS[bench] = run_deck(bench, folder)
    return RUNS[bench]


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
        cls.leakage, corner = bench_figures("sleep_leakage")
        with tempfile.TemporaryDirectory() as folder:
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
        found, corner = bench_figures("null_phase")
        with tempfile.TemporaryDirectory() as folder:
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
