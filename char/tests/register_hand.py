# ------------------------------------------------------------------------------
# register_hand.py   Register D to Q delay against hvth12_x1 by hand
# ------------------------------------------------------------------------------

# A listed miss (tests/misses): it reads the registers from the built typical
# Liberty, which holds them only once they are drawn. Its name keeps it out of
# the discovery of char/tests.

import os
import tomllib
import unittest

import liberty
from test_hand import ROOT, built_cell


def rise_delay(cell, output, related, row, column):
    pin = [pin for pin in liberty.children(cell, "pin") if pin["name"] == output][0]
    for timing in liberty.children(pin, "timing"):
        if timing["attributes"]["related_pin"] == related and liberty.children(timing, "cell_rise"):
            return liberty.values(liberty.children(timing, "cell_rise")[0])[row][column]
    raise AssertionError("%s has no %s to %s rise" % (cell["name"], related, output))


class RegisterDelayTest(unittest.TestCase):
    """D0 to Q0 of hvreg_null_x1 beside A to Z of hvth12_x1, both rising, at
    the Verilog point. Each is two stages. In the first, one 1.0 um NMOS
    pulls the inner node low, but X0 carries the gates of MN2 and of three
    1.8 um PMOS (2.61 um² of gate) where X of hvth12_x1 carries MN2 and one
    3.4 um PMOS (1.81 um²), so it is about 1.4 times slower. In the second,
    three stacks of three 1.8 um PMOS pull Q0 up, about 1.8 um in all, as
    strong as the two 3.4 um PMOS in series (1.7 um) of hvth12_x1, but Q0
    also carries six drains and the gates of the feedback (1.8 um²). The
    register should be about 1.3 times slower. The bound, a factor of 1.4 on
    either side of that, fails a delay that is off by 2."""

    def test_d_to_q(self):
        with open(os.path.join(ROOT, "char", "char.toml"), "rb") as stream:
            point = tomllib.load(stream)["verilog"]
        row, column = point["slew_index"], point["load_index"]
        _, register = built_cell("hvreg_null_x1")
        _, gate = built_cell("hvth12_x1")
        ours = rise_delay(register, "Q0", "D0", row, column)
        theirs = rise_delay(gate, "Z", "A", row, column)
        print("hvreg_null_x1 D0 to Q0 rising %.1f ps, hvth12_x1 A to Z rising %.1f ps, ratio %.3f against 1.3"
              % (ours * 1000, theirs * 1000, ours / theirs))
        self.assertLess(ours / theirs, 1.3 * 1.4)
        self.assertGreater(ours / theirs, 1.3 / 1.4)


if __name__ == "__main__":
    unittest.main()
