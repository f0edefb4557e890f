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


class CellRefused(ValueError):
    """A cell whose function Lirac cannot take, refused before any of it is characterised."""


# groups that give a cell a state of its own
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


def from_liberty(cell_group):
    """The cell's inputs, its one output and that output's function.

    A cell with a state (a flip-flop, a latch or a state table), a three-state output, a pin that is
    neither input nor output, more than one output or an output without a function is refused by name.
    """
    cell = str(cell_group.args[0]).strip('"')
    for kind in STATE_GROUPS:
        if cell_group.get_groups(kind):
            raise CellRefused(f"{cell}: has a {kind} group, a state of its own; Lirac characterises "
                              f"combinational cells only")
    inputs, outputs = [], []
    for pin in cell_group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        direction = str(pin.get("direction")).strip('"')
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            if pin.get("three_state") is not None:
                raise CellRefused(f"{cell}: output {name} is three-state; Lirac characterises outputs that "
                                  f"always drive")
            if pin.get("function") is None:
                raise CellRefused(f"{cell}: output {name} has no function")
            outputs.append((name, str(pin.get("function")).strip('"')))
        else:
            raise CellRefused(f"{cell}: pin {name} has direction {direction}; Lirac takes inputs and one output")
    if len(outputs) != 1:
        raise CellRefused(f"{cell}: {len(outputs)} outputs; Lirac characterises single-output cells only")
    if not inputs:
        raise CellRefused(f"{cell}: no input, so no timing arc; Lirac characterises cells with inputs")
    output, function = outputs[0]
    return CellFunction(cell, tuple(inputs), output, function)
