"""Side states and senses of the 27 functions of the combinational study, and the cells Lirac refuses."""

import dataclasses
from pathlib import Path

import pytest

from lirac import release
from lirac.cells import arcs
from lirac.kit import Kit
from lirac.study import read_study

ROOT = Path(__file__).resolve().parents[1]
N, P, X = "negative_unate", "positive_unate", "non_unate"

# cell: {pin: (side states, sense of the arc without when)}, counted from each function by hand:
# a pin's side states are the assignments of the other inputs under which the output follows it
EXPECTED = {
    "sg13g2_inv_4": {"A": (1, N)},
    "sg13g2_buf_8": {"A": (1, P)},
    "sg13g2_nand3_1": {"A": (1, N), "B": (1, N), "C": (1, N)},
    "sg13g2_a21oi_2": {"A1": (1, N), "A2": (1, N), "B1": (3, N)},
    "sg13g2_mux2_1": {"A0": (2, P), "A1": (2, P), "S": (2, X)},
    "sg13g2_xor2_1": {"A": (2, X), "B": (2, X)},
    "sg13g2_nand2_1": {"A": (1, N), "B": (1, N)},
    "sg13g2_nor2_1": {"A": (1, N), "B": (1, N)},
    "sg13g2_and2_1": {"A": (1, P), "B": (1, P)},
    "sg13g2_or2_1": {"A": (1, P), "B": (1, P)},
    # !(!A_N & B): Y rises with A_N, the function's sense and not the inverted name's
    "sg13g2_nand2b_1": {"A_N": (1, P), "B": (1, N)},
    # !(A | !B_N): Y rises with B_N
    "sg13g2_nor2b_1": {"A": (1, N), "B_N": (1, P)},
    "sg13g2_xnor2_1": {"A": (2, X), "B": (2, X)},
    "sg13g2_nand3b_1": {"A_N": (1, P), "B": (1, N), "C": (1, N)},
    "sg13g2_nor3_1": {"A": (1, N), "B": (1, N), "C": (1, N)},
    "sg13g2_and3_1": {"A": (1, P), "B": (1, P), "C": (1, P)},
    "sg13g2_or3_1": {"A": (1, P), "B": (1, P), "C": (1, P)},
    # A1 & A2 | B1: A1 with A2=1 and B1=0; B1 with A1 & A2 = 0, three ways
    "sg13g2_a21o_1": {"A1": (1, P), "A2": (1, P), "B1": (3, P)},
    # !((A1 | A2) & B1): A1 with A2=0 and B1=1; B1 with A1 | A2 = 1, three ways
    "sg13g2_o21ai_1": {"A1": (1, N), "A2": (1, N), "B1": (3, N)},
    "sg13g2_nand4_1": {"A": (1, N), "B": (1, N), "C": (1, N), "D": (1, N)},
    "sg13g2_nor4_1": {"A": (1, N), "B": (1, N), "C": (1, N), "D": (1, N)},
    "sg13g2_and4_1": {"A": (1, P), "B": (1, P), "C": (1, P), "D": (1, P)},
    "sg13g2_or4_1": {"A": (1, P), "B": (1, P), "C": (1, P), "D": (1, P)},
    # !(A1 & A2 | B1 & B2): A1 with A2=1 and B1 & B2 = 0, three ways
    "sg13g2_a22oi_1": {"A1": (3, N), "A2": (3, N), "B1": (3, N), "B2": (3, N)},
    # !(A1 & A2 | B1 & B2 | C1): A1 with A2=1, C1=0, B1 & B2 = 0: 3; C1 with both pairs 0: 3 x 3
    "sg13g2_a221oi_1": {"A1": (3, N), "A2": (3, N), "B1": (3, N), "B2": (3, N), "C1": (9, N)},
    # a data pin with its select: the other three data pins free, 8; a select pin with the other select
    # fixed, 2, and the two data pins it chooses between unequal, 2 of 4, the other two free, 4: 16
    "sg13g2_mux4_1": {"A0": (8, P), "A1": (8, P), "A2": (8, P), "A3": (8, P), "S0": (16, X), "S1": (16, X)},
    "sg13g2_dlygate4sd3_1": {"A": (1, P)},
}
TOTALS = {"sg13g2_nand2_1": 2, "sg13g2_xnor2_1": 4, "sg13g2_a21o_1": 5, "sg13g2_o21ai_1": 5, "sg13g2_nand4_1": 4,
          "sg13g2_a22oi_1": 12, "sg13g2_a221oi_1": 21, "sg13g2_mux4_1": 64, "sg13g2_dlygate4sd3_1": 1}


@pytest.fixture(scope="module")
def shipped():
    kit = Kit()
    return kit.shipped("tt", cells=list(EXPECTED) + ["sg13g2_ebufn_2", "sg13g2_dfrbp_1"])


def test_study_names_the_27_functions():
    study = read_study(ROOT / "studies/combinational.toml")
    assert list(study.cells) == list(EXPECTED)
    assert study.corners == ("tt", "ss", "ff")
    assert sum(total for pins in EXPECTED.values() for total, _ in pins.values()) == 172


@pytest.mark.parametrize("cell", list(EXPECTED))
def test_side_states_and_senses(shipped, cell):
    function = arcs.from_liberty(shipped.get_group("cell", cell))
    assert list(function.inputs) == list(EXPECTED[cell])
    for pin, (count, sense) in EXPECTED[cell].items():
        states = function.side_states(pin)
        assert len(states) == count, pin
        assert arcs.combined_sense(states) == sense, pin
        for state in states:
            # each state's own sense, from the function at that assignment
            low = function.evaluate({**dict(state.values), pin: 0})
            high = function.evaluate({**dict(state.values), pin: 1})
            assert low != high and state.sense == (P if high > low else N)
    if cell in TOTALS:
        assert sum(len(function.side_states(pin)) for pin in function.inputs) == TOTALS[cell]


def test_mux4_select_states_have_both_senses(shipped):
    function = arcs.from_liberty(shipped.get_group("cell", "sg13g2_mux4_1"))
    senses = [state.sense for state in function.side_states("S0")]
    assert senses.count(P) == senses.count(N) == 8


@pytest.mark.parametrize("cell, words", [("sg13g2_ebufn_2", "three-state"), ("sg13g2_dfrbp_1", "ff group")])
def test_cell_lirac_cannot_take_is_refused_by_name(shipped, cell, words):
    with pytest.raises(arcs.CellRefused, match=f"{cell}: .*{words}"):
        arcs.from_liberty(shipped.get_group("cell", cell))


@pytest.mark.parametrize("cell", ["sg13g2_ebufn_2", "sg13g2_dfrbp_1"])
def test_study_with_a_refused_cell_runs_nothing(tmp_path, cell):
    # the refused cell comes last, so a flow that started on the cells before it would leave runs
    study = dataclasses.replace(read_study(ROOT / "studies/release.toml"), cells=("sg13g2_inv_4", cell))
    with pytest.raises(arcs.CellRefused, match=cell):
        release.characterise(study, jobs=1, spice_root=tmp_path / "spice", out=tmp_path / "lib")
    assert not (tmp_path / "spice").exists()
    assert not (tmp_path / "lib").exists()


def test_drive_strengths_complete_the_kits_combinational_cells():
    kit = Kit()
    combinational = read_study(ROOT / "studies/combinational.toml")
    strengths = read_study(ROOT / "studies/drive_strengths.toml")
    names = sorted(kit.cells)
    shipped = kit.shipped("tt", cells=names)

    def function(cell):
        return arcs.from_liberty(shipped.get_group("cell", cell)).function.replace(" ", "")

    taken, refused = [], []
    for cell in names:
        try:
            function(cell)
            taken.append(cell)
        except arcs.CellRefused:
            refused.append(cell)
    assert len(names) == 84 and len(refused) == 32
    assert sorted(combinational.cells + strengths.cells) == taken
    # each drive strength has the function of one of the 27
    functions = {function(cell) for cell in combinational.cells}
    assert len(functions) == 26  # buf_8 and dlygate4sd3_1 share A, a buffer and a delay cell
    assert all(function(cell) in functions for cell in strengths.cells)
