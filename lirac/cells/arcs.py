"""Arcs and side states of a combinational cell, from its output function."""

import itertools
from dataclasses import dataclass

from liberty.boolean_functions import parse_boolean_function
from sympy import Symbol


@dataclass(frozen=True)
class SideState:
    """One assignment of the other inputs under which the output follows the related pin."""

    pin: str
    output: str
    values: tuple  # ((pin, 0 or 1), ...) for the other inputs
    sense: str  # positive_unate or negative_unate

    @property
    def when(self):
        if not self.values:
            return None
        return "&".join(name if value else f"!{name}" for name, value in self.values)

    def output_rises_with_input(self):
        return self.sense == "positive_unate"


@dataclass(frozen=True)
class CellFunction:
    name: str
    inputs: tuple
    output: str
    function: str

    def evaluate(self, assignment):
        expression = parse_boolean_function(self.function)
        value = expression.subs({Symbol(pin): bool(assignment[pin]) for pin in self.inputs})
        return int(bool(value))

    def side_states(self, pin):
        others = [name for name in self.inputs if name != pin]
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            assignment = dict(zip(others, bits))
            low = self.evaluate({**assignment, pin: 0})
            high = self.evaluate({**assignment, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high > low else "negative_unate"
            states.append(SideState(pin, self.output, tuple(zip(others, bits)), sense))
        if not states:
            raise ValueError(f"{self.name}: output {self.output} never depends on {pin}")
        return states

    def input_states(self):
        """Every input assignment, for leakage."""
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]


def combined_sense(states):
    senses = {state.sense for state in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


def from_liberty(cell_group):
    """The cell's inputs, its one output and that output's function."""
    inputs, outputs = [], []
    for pin in cell_group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        direction = str(pin.get("direction")).strip('"')
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append((name, str(pin.get("function")).strip('"')))
    if len(outputs) != 1:
        raise ValueError(f"{cell_group.args[0]}: {len(outputs)} outputs; only single-output cells are handled")
    output, function = outputs[0]
    return CellFunction(str(cell_group.args[0]).strip('"'), tuple(inputs), output, function)
