"""CCS current tables of inv_4 at tt against the load's charge and a second simulation (N27, N28)."""

from pathlib import Path
from string import Template

import numpy as np
import pytest

from lirac import spice
from lirac.cells import characterise, model
from lirac.cells.transition import EDGES, spice_number

CASES = Path(__file__).resolve().parent / "cases"
CHARGE_PCT = 2.0
DELAY_PS, SLEW_PS = 1.0, 2.0


@pytest.fixture(scope="module")
def cell(inv_4_tt_in_cache):
    return inv_4_tt_in_cache.cell()


def points(characteriser):
    """The first slew and first load of the CCS grid, the timing grid's first slew with that load, and a
    middle point."""
    slews, loads = characteriser.ccs_index_1, characteriser.ccs_index_2
    return [(slews[0], loads[0]), (slews[1], loads[0]), (slews[len(slews) // 2], loads[len(loads) // 2])]


def charge(vector):
    """The vector's charge by the trapezoid rule, as OpenSTA integrates it, in library units."""
    return float(np.trapezoid(vector.currents, vector.times))


# The output of inv_4 into 1 fF under the driver waveform's tail crawls from 99% to 99.9% of its swing while
# the input ends its edge, and the trapezoid over the vector's last two levels takes 47.9 uA ps where the
# load holds 10.8: the vector's charge reads 4.1% high (miss:ccs:inv_4_tt_charge).
LAST_LEVELS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="inv_4 at tt, input rise at 18.6 ps into 1 fF: the falling output's vector holds 1.2497 fC against "
           "the load's 1.2 fC (+4.1%), beyond 2%, from its last two levels")


@pytest.mark.parametrize("edge, point", [("rise", 0), ("rise", 1), ("rise", 2), ("fall", 0),
                                         pytest.param("fall", 1, marks=LAST_LEVELS), ("fall", 2)])
def test_vectors_hold_the_load_charge(inv_4_tt_in_cache, cell, edge, point):
    characteriser = inv_4_tt_in_cache
    arc, = cell.arcs
    currents = getattr(arc, f"output_current_{edge}")
    header = characteriser.header
    sign = 1.0 if edge == "rise" else -1.0
    slew, load = points(characteriser)[point]
    vector = currents.vectors[(slew, load)]
    # uA times ns is fC; pF times V is pC
    coulombs = sign * charge(vector) * model.CURRENT_UNIT * header.time_unit
    expected = load * header.capacitance_unit * characteriser.corner.vdd
    print(f"inv_4 tt {edge} output at slew {slew} load {load}: {coulombs * 1e15:.4f} fC against {expected * 1e15:.4f} fC")
    assert abs(coulombs / expected - 1) * 100 < CHARGE_PCT, (slew, load, coulombs, expected)


def playback(characteriser, vector, slew, load, output):
    """ngspice's 50% delay from the reference time and 20-80% slew, in seconds, of the vector played back
    as a current source into the lumped load."""
    header, vdd = characteriser.header, characteriser.corner.vdd
    times = [time * header.time_unit for time in vector.times]
    amperes = [current * model.CURRENT_UNIT for current in vector.currents]
    wave = [(0.0, 0.0), (times[0] - 1e-15, 0.0)] + list(zip(times, amperes)) + [(times[-1] + 1e-15, 0.0)]
    if output == "rise":
        start, slew_from, slew_to = 0.0, header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
        level = header.output_rise * vdd
    else:
        start, slew_from, slew_to = vdd, header.slew_upper_fall * vdd, header.slew_lower_fall * vdd
        level = header.output_fall * vdd
    deck = Template((CASES / "ccs_playback.sp").read_text()).substitute(
        output=output, cell=characteriser.name, slew_ns=spice_number(slew), load_pf=spice_number(load),
        corner=characteriser.corner.name, wave=" ".join(f"{spice_number(t)} {spice_number(i)}" for t, i in wave),
        load=spice_number(load * header.capacitance_unit), start=spice_number(start),
        stop=spice_number(2 * times[-1]), max_step=spice_number((times[-1] - times[0]) / 2000),
        output_level=spice_number(level), slew_from=spice_number(slew_from), slew_to=spice_number(slew_to),
        done=spice.DONE_MARK)
    values = spice.Run(deck, characteriser.kit, root=characteriser.spice_root, expect=["cross", "slew"]).execute()
    return values["cross"] - vector.reference_time * header.time_unit, values["slew"] / header.slew_derate


@pytest.mark.parametrize("edge", EDGES)
def test_played_back_vector_gives_the_measured_delay(inv_4_tt_in_cache, cell, edge):
    characteriser = inv_4_tt_in_cache
    arc, = cell.arcs
    currents = getattr(arc, f"output_current_{edge}")
    state, = characteriser.all_states()
    for slew, load in points(characteriser):
        delay, transition = playback(characteriser, currents.vectors[(slew, load)], slew, load, edge)
        # off the timing grid, the point's own transient's measures stand for the table
        measured = characteriser.points[(state, slew, load)]
        assert abs(delay - getattr(measured, f"delay_{edge}")) < DELAY_PS * 1e-12, (slew, load)
        assert abs(transition - getattr(measured, f"slew_{edge}")) < SLEW_PS * 1e-12, (slew, load)
        if slew in characteriser.index_1 and load in characteriser.index_2:
            table = getattr(arc, f"cell_{edge}")
            entry = table.values[table.index_1.index(slew), table.index_2.index(load)] * characteriser.header.time_unit
            assert abs(delay - entry) < DELAY_PS * 1e-12, (slew, load)


def test_grid_spans_the_timing_grid_and_starts_below_the_fastest_edge(inv_4_tt_in_cache, cell):
    characteriser = inv_4_tt_in_cache
    fastest = min(float(getattr(arc, kind).values.min()) for arc in cell.arcs
                  for kind in ("rise_transition", "fall_transition"))
    characterise.check_ccs_grid(characteriser.ccs_index_1, characteriser.ccs_index_2, characteriser.index_1,
                                characteriser.index_2, fastest)
    assert characteriser.ccs_index_1[-1] == characteriser.index_1[-1]
    assert characteriser.ccs_index_2[0] == characteriser.index_2[0]
    assert characteriser.ccs_index_2[-1] == characteriser.index_2[-1]


TIMING_1, TIMING_2 = [0.0186, 0.05, 0.5], [0.001, 0.01, 0.3]


@pytest.mark.parametrize("index_1, index_2, fastest, refused", [
    ([0.004, 0.0186, 0.5], [0.001, 0.01, 0.3], 0.0056, None),
    ([0.006, 0.0186, 0.5], [0.001, 0.01, 0.3], 0.0056, "start at 0.006"),
    ([0.0056, 0.0186, 0.5], [0.001, 0.01, 0.3], 0.0056, "start at 0.0056"),
    ([0.004, 0.0186, 0.49], [0.001, 0.01, 0.3], 0.0056, "end at 0.49"),
    ([0.004, 0.0186, 0.5], [0.0011, 0.01, 0.3], 0.0056, "do not span"),
    ([0.004, 0.0186, 0.5], [0.001, 0.01, 0.29], 0.0056, "do not span"),
])
def test_a_grid_short_of_the_timing_grid_or_the_fastest_slew_is_refused(index_1, index_2, fastest, refused):
    if refused is None:
        characterise.check_ccs_grid(index_1, index_2, TIMING_1, TIMING_2, fastest)
        return
    with pytest.raises(ValueError, match=refused):
        characterise.check_ccs_grid(index_1, index_2, TIMING_1, TIMING_2, fastest)


def test_loads_are_even_in_log_and_taken_from_the_timing_grid_within_the_snap():
    # targets 1, 10 and 100 fF; 9.5 lies within 15% of 10, nothing near 100
    assert characterise.log_loads([0.001, 0.0095, 0.05, 1.0], 4) == [0.001, 0.0095, 0.1, 1.0]
    # 0.0086 lies 16% below 10 fF and is not taken
    assert characterise.log_loads([0.001, 0.0086, 0.05, 1.0], 4) == [0.001, 0.01, 0.1, 1.0]


def test_spread_takes_both_ends_evenly_in_log_and_refuses_too_few_points():
    # log targets 1, 4.6, 21.5, 100 against 1, 2, 5, 10, 20, 50, 100
    assert characterise.spread([1, 2, 5, 10, 20, 50, 100], 4) == [1, 5, 20, 100]
    assert characterise.spread([1, 2, 3, 4, 5], 5) == [1, 2, 3, 4, 5]
    # crowded at the low end, every point still taken once
    assert characterise.spread([1, 1.1, 1.2, 1.3, 100], 4) == [1, 1.2, 1.3, 100]
    with pytest.raises(ValueError):
        characterise.spread([1, 2, 3], 4)
    with pytest.raises(ValueError):
        characterise.spread([1, 2, 3], 1)


def test_first_row_integrates_by_gear_and_a_run_mixing_it_with_the_grid_is_refused(inv_4_tt_in_cache):
    from lirac.cells.transition import TransitionRun

    characteriser = inv_4_tt_in_cache
    first, load = characteriser.ccs_index_1[0], characteriser.ccs_index_2[0]
    assert "method=gear" in TransitionRun(characteriser, [(first, load)]).deck
    assert "method=gear" not in TransitionRun(characteriser, [(characteriser.index_1[0], load)]).deck
    with pytest.raises(ValueError, match="mixes"):
        TransitionRun(characteriser, [(first, load), (characteriser.index_1[0], load)])
