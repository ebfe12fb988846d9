# ------------------------------------------------------------------------------
# test_hand.py   Built Liberty figures against hand calculations
# ------------------------------------------------------------------------------

import os
import re
import tempfile
import unittest

import characterise
import liberty
import spice

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TYPICAL = "typ_3p30V_25C"
BUILT = os.path.join(ROOT, "build", "lib", "onset_%s.lib" % TYPICAL)


def inverter():
    library = liberty.read(BUILT)
    for cell in liberty.children(library, "cell"):
        if cell["name"] == "hvinv_x1":
            return library, cell
    raise AssertionError("%s has no hvinv_x1" % BUILT)


def cdl_device(kind):
    """Width (um) and length of hvinv_x1's one device of kind."""
    with open(os.path.join(ROOT, "cells", "hvinv_x1", "hvinv_x1.cdl")) as stream:
        for line in stream:
            match = re.match(r"^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+%s\s+W=([0-9.]+)u\s+L=([0-9.]+)u" % kind, line, re.I)
            if match:
                return float(match.group(1)), match.group(2)
    raise AssertionError("hvinv_x1.cdl has no " + kind)


class LeakageTest(unittest.TestCase):
    """Each state of hvinv_x1 leaks through its one off device, so its
    leakage is that device's off-current per um, times its width, times
    VDD. The off-current is taken from one 1 um device of the kit's model,
    drawn as the extraction draws it (pre_layout=0)."""

    def off_current_per_um(self, kind, length):
        corner = characterise.read_corner(os.path.join(ROOT, "signoff", "onset.limits.toml"), TYPICAL)
        if kind == "sg13_hv_pmos":
            device = "xoff 0 vdd vdd vdd sg13_hv_pmos w=1u l=%su pre_layout=0" % length
        else:
            device = "xoff vdd 0 0 0 sg13_hv_nmos w=1u l=%su pre_layout=0" % length
        deck = "\n".join([
            "* off-current of one device",
            ".lib '%s' mos_%s" % (spice.pdk_file("models", "cornerMOShv.lib"), corner.process),
            ".temp %g" % corner.temp,
            "vdd vdd 0 %g" % corner.vdd,
            device,
            ".control", "set noaskquit", "op", "let current = -i(vdd)",
            "echo \"state 0 $&current 0\" >> results.txt", "quit", ".endc", ".end"]) + "\n"
        with tempfile.TemporaryDirectory() as folder:
            lines = spice.run_deck(folder, deck, "off-current of " + kind)
        return spice.parse_states(lines, 1, "off-current of " + kind)[0][0], corner.vdd

    def leakage(self, when):
        _, cell = inverter()
        for group in liberty.children(cell, "leakage_power"):
            if group["attributes"]["when"] == when:
                return float(group["attributes"]["value"]) * 1e-12
        raise AssertionError("hvinv_x1 has no leakage state " + when)

    def check_state(self, when, kind):
        width, length = cdl_device(kind)
        current, vdd = self.off_current_per_um(kind, length)
        hand = current * width * vdd
        table = self.leakage(when)
        print("hvinv_x1 %s: Liberty %.4g pW, off-current %.4g pA/um x %.2f um x %.2f V = %.4g pW"
              % (when, table * 1e12, current * 1e12, width, vdd, hand * 1e12))
        self.assertLess(abs(table / hand - 1), 0.25)

    def test_input_high(self):
        self.check_state("A", "sg13_hv_pmos")

    def test_input_low(self):
        self.check_state("!A", "sg13_hv_nmos")


class EnergyTest(unittest.TestCase):
    """The energy that the supply gives while Z rises grows with the load
    by C V squared, and while Z falls it does not grow. Liberty keeps the
    cell's own part, so rise_power plus C V squared, taken at the smallest
    and largest loads, must differ by the loads' difference times V
    squared."""

    def test_load_share(self):
        library, cell = inverter()
        vdd = float(library["attributes"]["nom_voltage"])
        output = [pin for pin in liberty.children(cell, "pin") if pin["name"] == "Z"][0]
        power = liberty.children(output, "internal_power")[0]
        rise = liberty.values(liberty.children(power, "rise_power")[0])[0]
        fall = liberty.values(liberty.children(power, "fall_power")[0])[0]
        loads = liberty.index_of(liberty.children(power, "rise_power")[0], library, "index_2")
        hand = (loads[-1] - loads[0]) * vdd * vdd
        supply_rise = (rise[-1] + loads[-1] * vdd * vdd) - (rise[0] + loads[0] * vdd * vdd)
        print("hvinv_x1: supply energy of a rise grows by %.4g pJ from %g to %g pF; C V squared is %.4g pJ"
              % (supply_rise, loads[0], loads[-1], hand))
        self.assertLess(abs(supply_rise / hand - 1), 0.05)
        self.assertLess(abs(fall[-1] - fall[0]), 0.05 * hand)


if __name__ == "__main__":
    unittest.main()
