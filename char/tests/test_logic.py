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


# ---- Registers ---------------------------------------------------------------

INPUTS = ["D0", "D1", "S", "R"]


def register(kind):
    """The two register bits of char.toml."""
    if kind == "null":
        rails = [("Q0", "D0", "S | R", None), ("Q1", "D1", "S | R", None)]
    else:
        rails = [("Q0", "D0", "S", "R"), ("Q1", "D1", "S | R", None)]
    return logic.Register(INPUTS, [logic.Rail(output, enable, clear, preset, INPUTS)
                                   for output, enable, clear, preset in rails])


def levels(vector):
    return tuple(vector[name] for name in INPUTS)


class RailTest(unittest.TestCase):

    def test_priority(self):
        rail = register("data").rails[0]
        for vector, level, control in (({"D0": 1, "D1": 0, "S": 1, "R": 1}, 1, "preset"),
                                       ({"D0": 1, "D1": 0, "S": 1, "R": 0}, 0, "clear"),
                                       ({"D0": 1, "D1": 0, "S": 0, "R": 0}, 1, "enable"),
                                       ({"D0": 0, "D1": 0, "S": 0, "R": 0}, None, "hold")):
            self.assertEqual(rail.control(vector), control)
            self.assertEqual(rail.next(vector, None), level)
        self.assertEqual(rail.next({"D0": 0, "D1": 0, "S": 0, "R": 0}, 1), 1)

    def test_effective_clear(self):
        self.assertEqual(register("data").rails[0].effective_clear(), "S & !R")
        self.assertEqual(register("data").rails[1].effective_clear(), "S | R")
        rail = logic.Rail("Q", "E", "A | B", "C & D", ["A", "B", "C", "D", "E"])
        self.assertEqual(rail.effective_clear(), "(A | B) & !(C & D)")

    def test_grouped(self):
        self.assertEqual(logic.grouped(" S "), "S")
        self.assertEqual(logic.grouped("(S | R)"), "(S | R)")
        self.assertEqual(logic.grouped("(A) | (B)"), "((A) | (B))")
        self.assertEqual(logic.grouped("!A"), "(!A)")

    def test_unknown_pin(self):
        with self.assertRaisesRegex(logic.LogicError, "X, which is not an input"):
            logic.Rail("Q0", "D0", "S | X", None, INPUTS)

    def test_repeated_output(self):
        rails = [logic.Rail("Q0", "D0", "S", None, INPUTS), logic.Rail("Q0", "D1", "S", None, INPUTS)]
        with self.assertRaisesRegex(logic.LogicError, "repeat"):
            logic.Register(INPUTS, rails)

    def test_unateness(self):
        function = logic.Function("S & !R", INPUTS)
        self.assertEqual(logic.unateness(function, "S"), "positive")
        self.assertEqual(logic.unateness(function, "R"), "negative")
        self.assertIsNone(logic.unateness(function, "D0"))
        self.assertEqual(logic.unateness(logic.Function("S & !R | !S & R", INPUTS), "S"), "binate")


class RegisterTest(unittest.TestCase):

    def test_states(self):
        for kind in ("null", "data"):
            paths = register(kind).states()
            # 12 vectors with S or R high set both rails, and with both low
            # each rail is set (D high) or holds either level: 3 by 3
            self.assertEqual(len(paths), 21)
            self.assertEqual(max(len(path) for path in paths.values()), 3)

    def test_path_walks_to_state(self):
        model = register("null")
        for (vector, stored), path in model.states().items():
            state = (path[0], model.step(path[0], (None, None)))
            for levels_ in path[1:]:
                moved = [pin for pin, old, new in zip(INPUTS, state[0], levels_) if old != new]
                self.assertEqual(len(moved), 1)
                state = model.move(state, moved[0])
            self.assertEqual(state, (vector, stored))

    def test_no_vector_sets_the_rails(self):
        model = logic.Register(["D", "E"], [logic.Rail("Q", "E", "0", None, ["D", "E"])])
        # E high sets Q with D either way, and E falling then holds it
        self.assertEqual(len(model.states()), 4)
        model = logic.Register(["D"], [logic.Rail("Q", "0", "0", None, ["D"])])
        with self.assertRaisesRegex(logic.LogicError, "no input vector sets"):
            model.states()

    def test_kinds(self):
        model = register("data")
        found = {}
        for pin, start, end, switched in model.changes():
            for output, level in switched.items():
                found.setdefault((pin, output, level), set()).add(model.kind(pin, start, end, output))
        self.assertEqual(found[("D0", "Q0", 1)], {"rising_edge"})
        self.assertEqual(found[("S", "Q0", 0)], {"clear"})
        self.assertEqual(found[("S", "Q0", 1)], {"combinational_rise"})
        self.assertEqual(found[("R", "Q0", 1)], {"preset"})
        # R falling with S high hands the rail to the clear
        self.assertEqual(found[("R", "Q0", 0)], {"clear"})
        self.assertEqual(found[("R", "Q1", 0)], {"clear"})
        self.assertEqual(found[("R", "Q1", 1)], {"combinational_rise"})
        self.assertNotIn(("D0", "Q0", 0), found)

    def test_when(self):
        model = register("null")
        held = (levels({"D0": 0, "D1": 1, "S": 0, "R": 0}), (1, 1))
        self.assertEqual(model.when(held), "!D0 & D1 & !S & !R & Q0")
        cleared = (levels({"D0": 1, "D1": 0, "S": 1, "R": 0}), (0, 0))
        self.assertEqual(model.when(cleared), "D0 & !D1 & S & !R")

    def test_races_null(self):
        races = register("null").races()
        self.assertEqual(sorted({race[:3] for race in races}),
                         [("Q0", "R", "D0"), ("Q0", "S", "D0"), ("Q1", "R", "D1"), ("Q1", "S", "D1")])
        # each from the other rail's enable low and high
        self.assertEqual(len(races), 8)
        output, pin, related, start, orders = [race for race in races if race[:3] == ("Q0", "S", "D0")][0]
        self.assertEqual(orders["recovery"][0], (0, 1, 1))
        self.assertEqual(orders["removal"][0], (0, 0, 0))

    def test_races_data(self):
        races = register("data").races()
        # R presets rail 0 and leaves it at 1 in either order, so it has no race there
        self.assertEqual(sorted({race[:3] for race in races}),
                         [("Q0", "S", "D0"), ("Q1", "R", "D1"), ("Q1", "S", "D1")])
        for output, pin, related, start, orders in races:
            vector = dict(zip(INPUTS, start[0]))
            self.assertEqual(vector[related], 1)
            self.assertEqual(vector[pin], 1)


if __name__ == "__main__":
    unittest.main()
