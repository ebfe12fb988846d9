# ------------------------------------------------------------------------------
# test_logic.py   Function parser, side states and slowest-state picker
# ------------------------------------------------------------------------------

import unittest

import logic


class FunctionTest(unittest.TestCase):

    def test_values(self):
        function = logic.Function("!S & (A | B)", ["A", "B", "S"])
        self.assertTrue(function.value({"A": 1, "B": 0, "S": 0}))
        self.assertFalse(function.value({"A": 1, "B": 0, "S": 1}))
        self.assertFalse(function.value({"A": 0, "B": 0, "S": 0}))

    def test_precedence(self):
        function = logic.Function("A & B | C & D", ["A", "B", "C", "D"])
        self.assertTrue(function.value({"A": 0, "B": 0, "C": 1, "D": 1}))
        self.assertFalse(function.value({"A": 1, "B": 0, "C": 1, "D": 0}))

    def test_garbled(self):
        for text in ("A & & B", "(A | B", "A B", "A | ", "A + B", ")A"):
            with self.assertRaises(logic.LogicError, msg=text):
                logic.Function(text, ["A", "B"])

    def test_unknown_pin(self):
        with self.assertRaisesRegex(logic.LogicError, "Q, which is not an input"):
            logic.Function("A & Q", ["A", "B"])


class SideStateTest(unittest.TestCase):

    def test_th12(self):
        function = logic.Function("!S & (A | B)", ["A", "B", "S"])
        self.assertEqual(logic.side_states(function, "A"), ([{"B": 0, "S": 0}], "positive"))
        states, sense = logic.side_states(function, "S")
        self.assertEqual(sense, "negative")
        self.assertEqual(states, [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}])

    def test_thxor(self):
        function = logic.Function("!S & (A & B | C & D)", ["A", "B", "C", "D", "S"])
        states, sense = logic.side_states(function, "A")
        self.assertEqual(sense, "positive")
        self.assertEqual([(state["C"], state["D"]) for state in states], [(0, 0), (0, 1), (1, 0)])
        self.assertTrue(all(state["B"] == 1 and state["S"] == 0 for state in states))
        self.assertEqual(len(logic.side_states(function, "S")[0]), 7)

    def test_binate_refused(self):
        function = logic.Function("A & !B | !A & B", ["A", "B"])
        with self.assertRaisesRegex(logic.LogicError, "binate"):
            logic.side_states(function, "A")

    def test_when(self):
        self.assertEqual(logic.when({"A": 1, "B": 0, "S": 1}), "A & !B & S")


class PickerTest(unittest.TestCase):

    def test_first_slower(self):
        self.assertEqual(logic.pick_slowest([[[3.0, 1.0]], [[2.0, 4.0]]]), [[0, 1]])

    def test_second_slower(self):
        self.assertEqual(logic.pick_slowest([[[2.0, 4.0]], [[3.0, 1.0]]]), [[1, 0]])

    def test_three_states(self):
        delays = [[[1.0], [5.0]], [[2.0], [4.0]], [[1.5], [6.0]]]
        self.assertEqual(logic.pick_slowest(delays), [[1], [2]])

    def test_tie_takes_first(self):
        self.assertEqual(logic.pick_slowest([[[2.0]], [[2.0]]]), [[0]])

    def test_empty(self):
        with self.assertRaises(logic.LogicError):
            logic.pick_slowest([])

    def test_sizes_differ(self):
        with self.assertRaises(logic.LogicError):
            logic.pick_slowest([[[1.0, 2.0]], [[1.0]]])


if __name__ == "__main__":
    unittest.main()
