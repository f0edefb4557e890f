"""The combinational study's 21 new cells: one point of the characteriser's runs at tt, with every side
state in its groups as the study runs them, against one instance per edge from DC for the last side
state of each pin.

The point is the middle slew and load of the cell's grid. A run whose side pins were tied to the wrong
rails, or whose instance read another state's output, gives another delay than the lone instance that
is tied by the side state's own values. One state a pin keeps the lone decks to 128 over the 21
cells; mux4_1 alone has 64 states.
"""

from pathlib import Path

import pytest

from lirac import spice
from lirac.cells.characterise import CellCharacteriser
from lirac.cells.transition import Stats, cut, execute
from lirac.kit import Kit
from test_dc_start import LIMIT_PS, dc_run

ROOT = Path(__file__).resolve().parents[1]
NEW_CELLS = ["sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_nand2b_1",
             "sg13g2_nor2b_1", "sg13g2_xnor2_1", "sg13g2_nand3b_1", "sg13g2_nor3_1", "sg13g2_and3_1", "sg13g2_or3_1",
             "sg13g2_a21o_1", "sg13g2_o21ai_1", "sg13g2_nand4_1", "sg13g2_nor4_1", "sg13g2_and4_1", "sg13g2_or4_1",
             "sg13g2_a22oi_1", "sg13g2_a221oi_1", "sg13g2_mux4_1", "sg13g2_dlygate4sd3_1"]


def other(edge):
    return "fall" if edge == "rise" else "rise"


@pytest.fixture(scope="module")
def characteriser_of(tmp_path_factory):
    """Characterisers at tt, each with a spice root of its own; call with the cell.

    The shipped Liberty is parsed once for all the cells, as a parse takes about 2 s whether it keeps
    one cell or all 21.
    """
    spice.require_tool("ngspice")
    kit = Kit()
    library = kit.shipped("tt", cells=NEW_CELLS)
    return lambda cell: CellCharacteriser(kit, kit.corner("tt"), kit.header("tt"), library, cell,
                                          spice_root=str(tmp_path_factory.mktemp("spice")), jobs=2)


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_middle_point_agrees_with_one_instance_per_state_from_dc(characteriser_of, tmp_path, cell):
    characteriser = characteriser_of(cell)
    slew = characteriser.index_1[len(characteriser.index_1) // 2]
    load = characteriser.index_2[len(characteriser.index_2) // 2]
    plans = cut(characteriser, [(slew, load)])

    # lone decks
    cases, runs = [], []
    chosen = [characteriser.states[pin][-1] for pin in characteriser.function.inputs]
    for state in chosen:
        for edge in ("rise", "fall"):
            output_edge = edge if state.sense == "positive_unate" else other(edge)
            cases.append((state, edge, output_edge))
            runs.append(dc_run(characteriser.kit, tmp_path, cell, "tt", state.pin, dict(state.values), slew, load,
                               edge, output_edge, characteriser.shipped_settle(state.pin, slew, load)))

    # Most cells cut into one run, so the lone decks go into its pool to keep the second core busy.
    # Both then read their logs from the cache, as they would have simulated them alone.
    spice.simulate_all([plan.run for plan in plans] + runs, jobs=2)
    found = {}
    for measured in execute(plans, 2, Stats()):
        found.update(measured)
    values = spice.run_all(runs, jobs=2)

    derate = characteriser.header.slew_derate
    misses = []
    for (state, edge, output_edge), lone in zip(cases, values):
        point = found[(state, slew, load)]
        for quantity, ours, theirs in (("delay", getattr(point, f"delay_{output_edge}"), lone["delay"]),
                                       ("slew", getattr(point, f"slew_{output_edge}"), lone["slew"] / derate)):
            if abs(ours - theirs) * 1e12 > LIMIT_PS:
                misses.append(f"{state.pin} {state.when or 'default'} input {edge} {quantity}: run "
                              f"{ours * 1e12:.2f} ps, one instance from DC {theirs * 1e12:.2f} ps")
    assert len(found) == len(characteriser.all_states()) and len(cases) == 2 * len(characteriser.function.inputs)
    assert not misses, f"{cell} at slew {slew} load {load}: " + "; ".join(misses)
