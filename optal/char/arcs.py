import itertools
from dataclasses import dataclass

from ..logic import evaluate


@dataclass(frozen=True)
class Arc:
    """One input to one output, with every state of the other inputs that lets the input through."""

    pin: str  # the output
    related: str  # the input
    states: tuple  # ({other input: level}, ...)
    senses: tuple  # per state: "positive" or "negative"

    @property
    def sense(self):
        found = set(self.senses)
        return f"{found.pop()}_unate" if len(found) == 1 else "non_unate"


def arcs(inputs, functions):
    """Every sensitised arc of a combinational cell, in input then output order."""
    found = []
    for output, expression in functions.items():
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            states, senses = [], []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (evaluate(expression, side | {pin: level}) for level in (0, 1))
                if low != high:
                    states.append(side)
                    senses.append("positive" if high else "negative")
            if states:
                found.append(Arc(output, pin, tuple(states), tuple(senses)))
    return sorted(found, key=lambda arc: (inputs.index(arc.related), list(functions).index(arc.pin)))
