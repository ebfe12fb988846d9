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
