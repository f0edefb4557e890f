import numpy as np
import pytest

from lirac.cells import arcs
from lirac.cells import measures
from lirac.cells.characterise import TIMING, CellCharacteriser, slowest
from lirac.cells.transition import Measured, Vector
from lirac.cells.model import Leakage, Table
from lirac.kit import Kit

NEGATIVE, POSITIVE = "negative_unate", "positive_unate"

# pin: [(side-state values, sense), ...] as the cell's function gives them
EXPECTED = {
    "sg13g2_nand3_1": {
        "A": [((("B", 1), ("C", 1)), NEGATIVE)],
        "B": [((("A", 1), ("C", 1)), NEGATIVE)],
        "C": [((("A", 1), ("B", 1)), NEGATIVE)],
    },
    "sg13g2_a21oi_2": {
        "A1": [((("A2", 1), ("B1", 0)), NEGATIVE)],
        "A2": [((("A1", 1), ("B1", 0)), NEGATIVE)],
        "B1": [((("A1", 0), ("A2", 0)), NEGATIVE), ((("A1", 0), ("A2", 1)), NEGATIVE),
               ((("A1", 1), ("A2", 0)), NEGATIVE)],
    },
    "sg13g2_mux2_1": {
        "A0": [((("A1", 0), ("S", 0)), POSITIVE), ((("A1", 1), ("S", 0)), POSITIVE)],
        "A1": [((("A0", 0), ("S", 1)), POSITIVE), ((("A0", 1), ("S", 1)), POSITIVE)],
        "S": [((("A0", 0), ("A1", 1)), POSITIVE), ((("A0", 1), ("A1", 0)), NEGATIVE)],
    },
    "sg13g2_xor2_1": {
        "A": [((("B", 0),), POSITIVE), ((("B", 1),), NEGATIVE)],
        "B": [((("A", 0),), POSITIVE), ((("A", 1),), NEGATIVE)],
    },
}
DEFAULT_SENSE = {
    "sg13g2_nand3_1": {"A": NEGATIVE, "B": NEGATIVE, "C": NEGATIVE},
    "sg13g2_a21oi_2": {"A1": NEGATIVE, "A2": NEGATIVE, "B1": NEGATIVE},
    "sg13g2_mux2_1": {"A0": POSITIVE, "A1": POSITIVE, "S": "non_unate"},
    "sg13g2_xor2_1": {"A": "non_unate", "B": "non_unate"},
}


@pytest.fixture(scope="module")
def kit():
    return Kit()


def function_of(kit, cell):
    return arcs.from_liberty(kit.shipped("tt", cells=[cell]).get_group("cell", cell))


# Side states from the functions

@pytest.mark.parametrize("cell", list(EXPECTED))
def test_side_states_from_the_function(kit, cell):
    function = function_of(kit, cell)
    assert set(function.inputs) == set(EXPECTED[cell])
    for pin, expected in EXPECTED[cell].items():
        states = function.side_states(pin)
        assert [(state.values, state.sense) for state in states] == expected, pin
        assert all(state.pin == pin for state in states)
        assert arcs.combined_sense(states) == DEFAULT_SENSE[cell][pin]


def test_when_of_a_side_state(kit):
    first, second = function_of(kit, "sg13g2_a21oi_2").side_states("B1")[:2]
    assert (first.when, second.when) == ("!A1&!A2", "!A1&A2")


def test_pin_the_output_ignores_is_refused():
    function = arcs.CellFunction("nokit_cell", ("A", "B"), "Y", "A")
    with pytest.raises(ValueError, match="never depends on B"):
        function.side_states("B")


# The arc without when

def table(values):
    return Table([0.1, 0.2], [0.01, 0.02], np.array(values))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["first_state_first", "second_state_first"])
def test_default_arc_takes_the_slowest_state(order):
    # each state is the slower at two of the four entries
    states = [table([[1.0, 5.0], [3.0, 2.0]]), table([[4.0, 2.0], [1.5, 6.0]])]
    result = slowest([states[k] for k in order])
    assert result.values.tolist() == [[4.0, 5.0], [3.0, 6.0]]


def test_default_arc_needs_one_index():
    moved = Table([0.1, 0.3], [0.01, 0.02], np.ones((2, 2)))
    with pytest.raises(ValueError):
        slowest([table([[1.0, 1.0], [1.0, 1.0]]), moved])


def test_xor2_cell_has_when_arcs_and_a_non_unate_default(kit):
    cell = "sg13g2_xor2_1"
    characteriser = CellCharacteriser(kit, kit.corner("tt"), kit.header("tt"), kit.shipped("tt", cells=[cell]),
                                      cell, spice_root="unused")
    characteriser.index_1, characteriser.index_2 = [0.1, 0.2], [0.01, 0.02]

    # every state its own values; of A's two states, each is the slower at one slew
    for offset, state in enumerate(state for pin in ("A", "B") for state in characteriser.states[pin]):
        for i, x in enumerate(characteriser.index_1):
            for j, y in enumerate(characteriser.index_2):
                base = 0.1 * offset + 0.01 * i + 0.001 * j
                if state.pin == "A":
                    base = 0.4 + 0.2 * i + 0.001 * j if state.when == "B" else 0.5 + 0.01 * i + 0.001 * j
                characteriser.points[(state, x, y)] = Measured(
                    delay_rise=base * 1e-9, delay_fall=2 * base * 1e-9, slew_rise=3 * base * 1e-9,
                    slew_fall=4 * base * 1e-9, charge_input_rise=3e-15 * (1 + offset),
                    charge_input_fall=2e-15 * (1 + offset), supply_rise=5e-15, supply_fall=6e-15, swing_rise=0.0,
                    window=1e-9,
                    current_rise=Vector(1e-11, (2e-11, 3e-11), (base * 1e-3, base * 2e-3)),
                    current_fall=Vector(1e-11, (2e-11, 3e-11), (-base * 1e-3, -base * 2e-3)))
    characteriser.leakage_states = [Leakage("!A&!B", 1.0), Leakage("!A&B", 2.0), Leakage("A&!B", 3.0),
                                    Leakage("A&B", 4.0)]
    characteriser.supply_leakage = {(("A", a), ("B", b)): 0.0 for a in (0, 1) for b in (0, 1)}

    # every point is in, so the procedures run nothing
    characteriser.timing = {state: {kind: characteriser.table(state, kind) for kind in TIMING}
                            for state in characteriser.all_states()}
    characteriser.power = characteriser.drive(measures.energy)
    characteriser.capacitances = characteriser.drive(measures.input_capacitance)
    characteriser.ccs_index_1, characteriser.ccs_index_2 = characteriser.index_1, characteriser.index_2
    characteriser.currents = {state: {edge: characteriser.currents_of(state, edge) for edge in ("rise", "fall")}
                              for state in characteriser.all_states()}
    assert characteriser.stats.runs == 0

    result = characteriser.cell()
    from_a = [arc for arc in result.arcs if arc.related_pin == "A"]
    assert [(arc.when, arc.sense) for arc in from_a] == [("!B", POSITIVE), ("B", NEGATIVE), (None, "non_unate")]
    conditioned, default = from_a[:2], from_a[2]
    for kind in TIMING:
        expected = np.maximum(getattr(conditioned[0], kind).values, getattr(conditioned[1], kind).values)
        assert np.array_equal(getattr(default, kind).values, expected), kind

    # the slowest state changes from one slew to the other, so both states show in the default
    assert default.cell_rise.values[0, 0] == conditioned[0].cell_rise.values[0, 0]
    assert default.cell_rise.values[1, 0] == conditioned[1].cell_rise.values[1, 0]

    # its currents at each point are those of the state whose delay it took there, in both orders
    for x, slower in ((0.1, conditioned[0]), (0.2, conditioned[1])):
        for edge in ("rise", "fall"):
            taken = getattr(default, f"output_current_{edge}").vectors[(x, 0.01)]
            assert taken == getattr(slower, f"output_current_{edge}").vectors[(x, 0.01)]
    assert conditioned[0].output_current_rise.vectors[(0.1, 0.01)] != conditioned[1].output_current_rise.vectors[
        (0.1, 0.01)]
