# ------------------------------------------------------------------------------
# logic.py   Cell functions, side states and the slowest-state picker
# ------------------------------------------------------------------------------

import itertools
import re


class LogicError(Exception):
    pass


# ---- Function parser ---------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|()]))")


def tokens(text):
    position, found = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError("cannot read '%s' at '%s'" % (text, text[position:].strip()))
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return found


class Function:
    """A Boolean function in Liberty's operators ! & | and parentheses."""

    def __init__(self, text, inputs):
        self.text = text
        self.inputs = list(inputs)
        self.tokens = tokens(text)
        self.position = 0
        self.tree = self.expression()
        if self.position != len(self.tokens):
            raise LogicError("'%s' has text after its end: %s" % (text, " ".join(self.tokens[self.position:])))

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected and token != expected):
            raise LogicError("'%s' ends early, %s expected" % (self.text, expected or "an operand"))
        self.position += 1
        return token

    def expression(self):
        terms = [self.term()]
        while self.peek() == "|":
            self.take("|")
            terms.append(self.term())
        return ("|", terms) if len(terms) > 1 else terms[0]

    def term(self):
        factors = [self.factor()]
        while self.peek() == "&":
            self.take("&")
            factors.append(self.factor())
        return ("&", factors) if len(factors) > 1 else factors[0]

    def factor(self):
        token = self.take()
        if token == "!":
            return ("!", [self.factor()])
        if token == "(":
            inner = self.expression()
            self.take(")")
            return inner
        if token in ("0", "1"):
            return ("const", token == "1")
        if token in ("&", "|", ")"):
            raise LogicError("'%s' has '%s' where an operand belongs" % (self.text, token))
        if token not in self.inputs:
            raise LogicError("'%s' names %s, which is not an input (%s)" % (self.text, token, " ".join(self.inputs)))
        return ("pin", token)

    def value(self, state, node=None):
        node = self.tree if node is None else node
        kind, body = node
        if kind == "pin":
            return bool(state[body])
        if kind == "const":
            return body
        if kind == "!":
            return not self.value(state, body[0])
        if kind == "&":
            return all(self.value(state, part) for part in body)
        return any(self.value(state, part) for part in body)


# ---- States ------------------------------------------------------------------

def states(names):
    """Every assignment of names, first name most significant."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def side_states(function, pin):
    """Assignments of the other inputs under which pin switches the output,
    with the sense of the arc (positive or negative)."""
    others = [name for name in function.inputs if name != pin]
    found, senses = [], set()
    for state in states(others):
        low = function.value(dict(state, **{pin: 0}))
        high = function.value(dict(state, **{pin: 1}))
        if low != high:
            found.append(state)
            senses.add("positive" if high else "negative")
    if not found:
        raise LogicError("%s never switches %s" % (pin, function.text))
    if len(senses) > 1:
        raise LogicError("%s is binate in %s, which the characteriser does not take" % (pin, function.text))
    return found, senses.pop()


def unateness(function, pin):
    """positive, negative or binate as pin moves up, or None where it never
    changes the function."""
    others = [name for name in function.inputs if name != pin]
    found = set()
    for state in states(others):
        low = function.value(dict(state, **{pin: 0}))
        high = function.value(dict(state, **{pin: 1}))
        if low != high:
            found.add("positive" if high else "negative")
    return None if not found else found.pop() if len(found) == 1 else "binate"


def when(state):
    """Liberty condition of a state, in input order."""
    return " & ".join(name if level else "!" + name for name, level in state.items())


# ---- Slowest side state ------------------------------------------------------

def pick_slowest(delays):
    """delays[state][slew][load] -> chosen[slew][load], the index of the state
    with the largest delay at each grid point; the first state wins a tie."""
    if not delays:
        raise LogicError("no side state to pick from")
    rows, columns = len(delays[0]), len(delays[0][0])
    for table in delays:
        if len(table) != rows or any(len(row) != columns for row in table):
            raise LogicError("side states have tables of different sizes")
    chosen = []
    for row in range(rows):
        chosen.append([])
        for column in range(columns):
            best = 0
            for index in range(1, len(delays)):
                if delays[index][row][column] > delays[best][row][column]:
                    best = index
            chosen[-1].append(best)
    return chosen


# ---- Registers ---------------------------------------------------------------

def grouped(text):
    """text as one operand of & or !, in parentheses unless it is one already."""
    text = text.strip()
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[01]", text):
        return text
    depth = 0
    for position, character in enumerate(text):
        depth += (character == "(") - (character == ")")
        if depth == 0:
            break
    if text.startswith("(") and position == len(text) - 1:
        return text
    return "(%s)" % text


def pins_of(text):
    """The pin names in a function's text, in order of appearance."""
    return [token for token in tokens(text) if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token)]


class Rail:
    """One latch of a register: its enable sets it to 1, its clear takes it to
    0 and its preset, where there is one, to 1 over the clear."""

    def __init__(self, output, enable, clear, preset, inputs):
        self.output = output
        self.enable = Function(enable, inputs)
        self.clear = Function(clear, inputs)
        self.preset = Function(preset, inputs) if preset else None

    def effective_clear(self):
        """The clear with the preset's priority written into it."""
        if not self.preset:
            return self.clear.text
        return "%s & !%s" % (grouped(self.clear.text), grouped(self.preset.text))

    def control(self, vector):
        """What decides the rail under vector: preset, clear, enable or hold."""
        if self.preset and self.preset.value(vector):
            return "preset"
        if self.clear.value(vector):
            return "clear"
        if self.enable.value(vector):
            return "enable"
        return "hold"

    def active(self, control, vector):
        """Whether control (preset, clear or enable) acts under vector, the
        clear only where no preset overrides it."""
        preset = bool(self.preset and self.preset.value(vector))
        return {"preset": preset, "clear": self.clear.value(vector) and not preset,
                "enable": self.enable.value(vector)}[control]

    def next(self, vector, level):
        return {"preset": 1, "clear": 0, "enable": 1, "hold": level}[self.control(vector)]


class Register:
    """Latch rails side by side. A state is (input levels, stored levels), both
    tuples in the order of inputs and rails; None is a level not yet known."""

    def __init__(self, inputs, rails):
        self.inputs = list(inputs)
        self.rails = list(rails)
        self.outputs = [rail.output for rail in self.rails]
        if len(set(self.outputs)) != len(self.outputs):
            raise LogicError("outputs %s repeat" % " ".join(self.outputs))

    def vector(self, levels):
        return dict(zip(self.inputs, levels))

    def step(self, levels, stored):
        vector = self.vector(levels)
        return tuple(rail.next(vector, level) for rail, level in zip(self.rails, stored))

    def flip(self, levels, pin):
        return tuple(1 - level if name == pin else level for name, level in zip(self.inputs, levels))

    def move(self, state, pin):
        levels = self.flip(state[0], pin)
        return levels, self.step(levels, state[1])

    def states(self):
        """{known state: its path}, the path being the input levels from a
        vector that sets every rail at power-up, one pin moving at a time.
        Breadth first from the vectors in counting order, so every path is a
        shortest one."""
        paths, queue = {}, []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            stored = self.step(levels, (None,) * len(self.rails))
            if None not in stored:
                state = (levels, stored)
                paths.setdefault(state, (levels,))
                queue.append(state)
        if not paths:
            raise LogicError("no input vector sets every rail of %s" % " ".join(self.outputs))
        position = 0
        while position < len(queue):
            state = queue[position]
            position += 1
            for pin in self.inputs:
                end = self.move(state, pin)
                if end not in paths:
                    paths[end] = paths[state] + (end[0],)
                    queue.append(end)
        return paths

    def changes(self):
        """[(pin, start, end, {output: level after})] of every move that
        switches an output, in the order of the states' paths."""
        found = []
        for state in self.states():
            for pin in self.inputs:
                end = self.move(state, pin)
                switched = {output: after for output, before, after in zip(self.outputs, state[1], end[1])
                            if before != after}
                if switched:
                    found.append((pin, state, end, switched))
        return found

    def kind(self, pin, start, end, output):
        """Liberty timing type of the move of pin that switches output: the
        control that the move asserts, or a combinational edge where that
        control was already active and hidden (a clear released while the
        enable is high)."""
        rail = self.rails[self.outputs.index(output)]
        before, after = self.vector(start[0]), self.vector(end[0])
        deciding = rail.control(after)
        if not rail.active(deciding, before):
            if deciding == "enable":
                return "rising_edge" if after[pin] else "falling_edge"
            return deciding
        return "combinational_" + ("rise" if end[1][self.outputs.index(output)] else "fall")

    def when(self, state):
        """Liberty condition of a state: its inputs, and the outputs of the
        rails that its inputs leave holding."""
        vector = self.vector(state[0])
        levels = dict(vector)
        levels.update({rail.output: level for rail, level in zip(self.rails, state[1])
                       if rail.control(vector) == "hold"})
        return when(levels)

    def races(self):
        """[(output, pin, related, start, {order: [(before, between, after)] per
        output})] where pin, releasing a clear or preset of output's rail while
        related holds its enable open, leaves a different level if related
        closes the enable first. The orders are 'recovery' (pin first) and
        'removal' (related first). Every start sets every rail."""
        found = []
        for state in self.states():
            vector = self.vector(state[0])
            for rail in self.rails:
                if rail.control(vector) not in ("clear", "preset"):
                    continue
                controls = set(pins_of(rail.clear.text)) | set(pins_of(rail.preset.text if rail.preset else ""))
                for related in pins_of(rail.enable.text):
                    if not rail.enable.value(vector):
                        continue
                    for pin in sorted(controls, key=self.inputs.index):
                        orders = {}
                        for order, pins in (("recovery", (pin, related)), ("removal", (related, pin))):
                            middle = self.move(state, pins[0])
                            end = self.move(middle, pins[1])
                            orders[order] = list(zip(state[1], middle[1], end[1]))
                        index = self.outputs.index(rail.output)
                        if orders["recovery"][index][2] != orders["removal"][index][2]:
                            found.append((rail.output, pin, related, state, orders))
        return found
