# ==============================================================================
# logic.py    Liberty function expressions and timing arcs
# ==============================================================================

import itertools
from dataclasses import dataclass

from pasize.liberty import parse_function

# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

class Expression:
    """A Liberty function over the given input names, evaluated on a state."""

    def __init__(self, text, names, where="function"):
        self.text = text
        self.tree = parse_function(text, names, where, "function")

    def __call__(self, values, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "pin":
            return bool(values[tree[1]])
        if kind == "constant":
            return bool(tree[1])
        if kind == "not":
            return not self(values, tree[1])
        first, second = self(values, tree[1]), self(values, tree[2])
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
    parsed = {pin: Expression(text, inputs, f"function of {pin}")
              for pin, text in functions.items()}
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
    parsed = [Expression(text, inputs) for text in functions.values()]
    side_names = [name for name in inputs if name != related]
    quiet = []
    for side in states(side_names):
        if all(expression({**side, related: 0}) == expression({**side, related: 1})
               for expression in parsed):
            quiet.append(tuple(side.items()))
    return quiet
