# ==============================================================================
# logic.py    Liberty function expressions and timing arcs
# ==============================================================================

import itertools
import re
from dataclasses import dataclass

from pasize import PasizeError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

class Expression:
    """A Liberty function: ! and postfix ' negate, & * and space AND, | + OR, ^ XOR."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise PasizeError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")

    @staticmethod
    def _tokens(text):
        tokens = []
        for name, constant, other in TOKEN.findall(text):
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("const", constant == "1"))
            elif other.strip():
                if other not in "!'&*|+^()":
                    raise PasizeError(f"function {text!r}: unknown character {other!r}")
                tokens.append(("op", other))
        if not tokens:
            raise PasizeError(f"function {text!r} is empty")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self._unary())

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            node = ("not", self._unary())
        elif (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise PasizeError(f"function {self.text!r}: missing ')'")
        elif kind == "name":
            node = ("name", value)
        elif kind == "const":
            node = ("const", value)
        else:
            raise PasizeError(f"function {self.text!r}: unexpected {value!r}")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def names(self, node=None):
        node = self.tree if node is None else node
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def __call__(self, values, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise PasizeError(f"function {self.text!r}: no value for {node[1]}")
            return bool(values[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self(values, node[1])
        first, second = self(values, node[1]), self(values, node[2])
        return {"and": first and second, "or": first or second, "xor": first != second}[kind]


# ------------------------------------------------------------------------------
# States and arcs
# ------------------------------------------------------------------------------

def states(inputs):
    """Every input vector, first input most significant."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


@dataclass(frozen=True)
class Case:
    """A side state under which the related input toggles the output."""
    side: tuple
    rises_with_input: bool


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    cases: tuple


def arcs(inputs, functions):
    """Combinational arcs of every input to every output it can toggle."""
    parsed = {pin: Expression(text) for pin, text in functions.items()}
    for pin, expression in parsed.items():
        unknown = expression.names() - set(inputs)
        if unknown:
            raise PasizeError(f"function of {pin} names {', '.join(sorted(unknown))}, "
                              f"which are not inputs")
    result = []
    for pin, expression in parsed.items():
        for related in inputs:
            side_names = [name for name in inputs if name != related]
            cases = []
            for side in states(side_names):
                low = expression({**side, related: 0})
                high = expression({**side, related: 1})
                if low != high:
                    cases.append(Case(tuple(side.items()), high))
            if not cases:
                continue
            senses = {case.rises_with_input for case in cases}
            sense = ("non_unate" if len(senses) == 2 else
                     "positive_unate" if senses == {True} else "negative_unate")
            result.append(Arc(related, pin, sense, tuple(cases)))
    return result


def quiet_states(inputs, functions, related):
    """Side states under which the related input toggles no output."""
    parsed = [Expression(text) for text in functions.values()]
    side_names = [name for name in inputs if name != related]
    quiet = []
    for side in states(side_names):
        if all(expression({**side, related: 0}) == expression({**side, related: 1})
               for expression in parsed):
            quiet.append(tuple(side.items()))
    return quiet
