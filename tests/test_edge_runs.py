import dataclasses

import pytest

from lirac import spice
from lirac.paths import figures, generate, playback, simulate, timing
from lirac.paths.runs import OWN
from path_cases import three_stages

LEAD = 20e-12
MIDDLE = 2e-9
# ps per pin along the path, so that each run's arrivals can be told apart
STEP = {"rise": 10e-12, "fall": 12e-12}


def hand_run(path, first):
    """Crossings of a run from in making first: the pin's first edge after LEAD, the other after MIDDLE."""
    found = {}
    for k, (pin, edge) in enumerate(zip(path.pins(), generate.pin_edges(path, first))):
        other = "fall" if edge == "rise" else "rise"
        found[pin] = {edge: LEAD + k * STEP[first], other: MIDDLE + k * STEP[first],
                      f"slew_{edge}": 30e-12 + k * 1e-12, f"slew_{other}": 50e-12 + k * 1e-12}
    return found


def hand_report(path, edge, scale=1.02):
    """OpenSTA's report as (arrival, slew) by pin, a little slower than the hand run."""
    return {pin: (k * STEP[edge] * scale, 30e-12 + k * 1e-12) for k, pin in enumerate(path.pins())}


@pytest.fixture
def runs():
    path = three_stages()
    return path, {first: hand_run(path, first) for first in timing.EDGES}


def test_each_edge_is_read_in_its_own_run(runs):
    path, found = runs
    for edge in timing.EDGES:
        report = hand_report(path, edge)
        result = figures.edge_result(path, edge, found[edge], {timing.GATED: report, OWN: report})
        assert result.ngspice == pytest.approx(7 * STEP[edge])
        assert result.error_pct(OWN) == pytest.approx(2.0)
        assert [stage[3] for stage in result.stages[OWN]] == \
            pytest.approx([30e-12 + k * 1e-12 for k in range(8)])


def test_a_wrong_sense_reads_the_later_crossing(runs):
    """As the xor2 fault does: the pins after the stage are read at the opposite edge, later in the
    same run, which gives a large error and no exception."""
    path, found = runs
    xor = dataclasses.replace(path.stages[2], sense="negative_unate")
    wrong = dataclasses.replace(path, stages=path.stages[:2] + (xor,))
    for edge in timing.EDGES:
        report = hand_report(path, edge)
        result = figures.edge_result(wrong, edge, found[edge], {OWN: report})
        assert result.ngspice == pytest.approx(MIDDLE - LEAD + 7 * STEP[edge])
        assert result.error_pct(OWN) < -90


def test_wire_rows_and_benches_take_each_pin_edge_from_its_first_run(runs):
    path, found = runs
    crossings = simulate.pin_crossings(found, path.name)
    for k, pin in enumerate(path.pins()):
        for edge in timing.EDGES:
            first = next(first for first in timing.EDGES if generate.pin_edges(path, first)[k] == edge)
            assert crossings[pin][edge] == pytest.approx(LEAD + k * STEP[first]), (pin, edge)
            assert crossings[pin][f"slew_{edge}"] == found[first][pin][f"slew_{edge}"]

    # u0's delay spans two pins, the longer in the fall-first run
    benches = playback.benches(path, [None] * len(path.stages), crossings)
    assert benches[0].delay == pytest.approx(2 * STEP["fall"])


def test_a_missing_crossing_names_the_path(runs):
    path, found = runs
    del found["fall"]["u1/Y"]
    with pytest.raises(spice.SpiceError, match="hand3: the run from in fall has no crossing at u1/Y"):
        simulate.pin_crossings(found, path.name)
    with pytest.raises(spice.SpiceError, match="hand3: the run from in fall has no fall crossing at u1/Y"):
        figures.edge_result(path, "fall", found["fall"], {})


def test_a_garbled_crossing_names_the_path(runs):
    """A pin that makes the same edge first in both runs."""
    path, found = runs
    times = found["fall"]["u1/Y"]
    times["rise"], times["fall"] = times["fall"], times["rise"]
    with pytest.raises(spice.SpiceError, match="hand3: u1/Y makes its rise first in 2 runs"):
        simulate.pin_crossings(found, path.name)
