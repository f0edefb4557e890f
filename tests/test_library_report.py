"""The combinational run's report: the kit's tables against ours at the kit's own grid points, by hand,
and the inputs refused."""

import json

import numpy as np
import pytest

from lirac.report import library
from lirac.report.tables import Entry, ReportError

# our tables hold the kit's points and their midpoints; every entry differs
OWN_1, OWN_2 = [1.0, 1.5, 2.0], [10.0, 15.0, 20.0]
KIT_1, KIT_2 = [1.0, 2.0], [10.0, 20.0]


def own_table(offset):
    return OWN_1, OWN_2, np.array([[11.0, 12.0, 13.0], [14.0, 15.0, 16.0], [17.0, 18.0, 19.0]]) + offset


def kit_table(values):
    return KIT_1, KIT_2, np.array(values)


OWN = {"c": {("A", "", "cell_rise"): own_table(0.0),
             ("B", "A&!C", "cell_rise"): own_table(100.0),
             ("B", "", "cell_rise"): own_table(200.0),
             ("A", "", "rise_power"): own_table(500.0)}}
KIT = {"c": {("A", "", "cell_rise"): kit_table([[10.0, 12.0], [16.0, 20.0]]),
             ("B", "(A * !C)", "cell_rise"): kit_table([[100.0, 110.0], [120.0, 130.0]]),
             ("B", "(!A * !C)", "cell_rise"): kit_table([[150.0, 105.0], [125.0, 200.0]]),
             ("B", "", "cell_rise"): kit_table([[100.0, 110.0], [120.0, 130.0]])}}


def test_kit_entries_at_the_kits_own_points_by_hand():
    entries = library.kit_entries(OWN, KIT, scale=1.0)
    found = {(entry.arc, entry.index): (entry.own_ps, entry.kit_ps) for entry in entries}

    # A: our corners 11, 13, 17 and 19 against the kit's 10, 12, 16 and 20; no power table
    assert found[("A", "0 0")] == (11.0, 10.0)
    assert found[("A", "0 1")] == (13.0, 12.0)
    assert found[("A", "1 0")] == (17.0, 16.0)
    assert found[("A", "1 1")] == (19.0, 20.0)
    # the when arc against the kit's arc of the same state, written another way
    assert found[("B when A&!C", "1 0")] == (117.0, 120.0)
    # the arc without when against the slowest of the kit's arcs of that pin, entry by entry
    assert found[("B", "0 0")] == (211.0, 150.0)
    assert found[("B", "0 1")] == (213.0, 110.0)
    assert found[("B", "1 1")] == (219.0, 200.0)
    assert len(entries) == 12
    assert next(entry for entry in entries if entry.arc == "A" and entry.index == "1 1").error_pct == \
        pytest.approx(-5.0)


def test_kit_point_off_our_grid_fails():
    kit = {"c": {("A", "", "cell_rise"): ([1.0, 1.75], KIT_2, np.array([[1.0, 2.0], [3.0, 4.0]]))}}
    own = {"c": {("A", "", "cell_rise"): own_table(0.0)}}
    with pytest.raises(ReportError, match="1.75 is not a point of our index"):
        library.kit_entries(own, kit, scale=1.0)


@pytest.mark.parametrize("kit", [{}, {"c": {}}, {"c": {("B", "(A * C)", "cell_rise"): kit_table([[1, 2], [3, 4]])}}],
                         ids=["cell missing", "arc missing", "no matching state"])
def test_kit_without_the_arc_fails(kit):
    own = {"c": {("B", "A&!C", "cell_rise"): own_table(0.0)}}
    with pytest.raises(ReportError):
        library.kit_entries(own, kit, scale=1.0)


def entry(cell, arc, table, own_ps, kit_ps, index="0 0"):
    return Entry(cell, arc, "combinational", table, index, own_ps, kit_ps)


# nor2_1: errors (own - kit) / kit of -20%, +10% and +40% and an energy entry that is not judged;
# or2_1: +5% and -30%. Each magnitude differs, so a worst taken by sign, or a median over the energy
# entry too, shows.
ENTRIES = [entry("sg13g2_nor2_1", "A", "cell_rise", 40, 50), entry("sg13g2_nor2_1", "A", "fall_transition", 55, 50),
           entry("sg13g2_nor2_1", "B", "cell_fall", 70, 50, "6 6"), entry("sg13g2_nor2_1", "B", "rise_power", 900, 50),
           entry("sg13g2_or2_1", "A", "cell_rise", 21, 20), entry("sg13g2_or2_1", "B", "rise_transition", 14, 20)]


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_kit_median_and_worst_by_hand(order):
    found = library.kit_by_cell(ENTRIES[::order])

    # nor2_1: magnitudes 20, 10 and 40: median 20, worst +40% at B cell_fall 6 6
    assert found["sg13g2_nor2_1"]["entries"] == 3
    assert found["sg13g2_nor2_1"]["median_pct"] == pytest.approx(20.0)
    assert found["sg13g2_nor2_1"]["worst"] == {"arc": "B", "table": "cell_fall", "index": "6 6", "kit_ps": 50.0,
                                               "own_ps": 70.0, "error_pct": 40.0}
    # or2_1: magnitudes 5 and 30: median 17.5, worst -30%
    assert found["sg13g2_or2_1"]["median_pct"] == pytest.approx(17.5)
    assert found["sg13g2_or2_1"]["worst"]["error_pct"] == pytest.approx(-30.0)


def cell_entry(cell, corner, written=True, error_pct=1.5):
    return {"cell": cell, "corner": corner, "index_1": 13, "index_2": 14, "side_states": 2, "instances_per_run": 4,
            "runs": 9, "instance_transients": 1400, "setup_seconds": 3.2, "transient_seconds": 61.0,
            "worst_unseen": {"error_pct": error_pct}, "written": written}


RUN = {"run_id": "20261221T120000Z-abc1234", "study": "studies/combinational.toml", "jobs": 8, "seconds": 100.0}
LEFT = {"cell": "sg13g2_or2_1", "corner": "tt", "pin": "B", "when": None, "table": "rise_transition", "slew": 0.5,
        "load": 0.1, "error_pct": 5.5, "error_ps": 3.0}


def test_summary_lists_findings_beyond_the_bar_only(tmp_path):
    # nor2_1 at 25.01% is a finding, or2_1 at 25.0% is not
    entries = [entry("sg13g2_nor2_1", "A", "cell_rise", 125.01, 100), entry("sg13g2_or2_1", "A", "cell_rise", 75, 100)]
    run = {**RUN, "cells": [cell_entry("sg13g2_nor2_1", "tt"), cell_entry("sg13g2_or2_1", "tt")]}

    found = library.summary(run, [], {"tt": entries})

    assert [(item["cell"], item["median_pct"]) for item in found["kit_findings"]] == [("sg13g2_nor2_1", 25.01)]
    (tmp_path / "summary.json").write_text(json.dumps(found))
    assert library.read_summary(tmp_path / "summary.json") == found
    assert "sg13g2_nor2_1 at tt: 25.01%" in library.text(found)
    assert "sg13g2_or2_1" in library.rst(found)


def test_left_out_cell_is_in_the_summary_with_its_error():
    run = {**RUN, "cells": [cell_entry("sg13g2_nor2_1", "tt"), cell_entry("sg13g2_or2_1", "tt", written=False)]}

    found = library.summary(run, [LEFT], {"tt": ENTRIES[:4]})

    assert found["left_out"] == [LEFT]
    assert [row["kit"] is None for row in found["by_cell"]] == [False, True]


@pytest.mark.parametrize("case", ["written cell without tables", "left-out cell with tables", "unknown cell"])
def test_disagreeing_liberty_fails(case):
    cells = [cell_entry("sg13g2_nor2_1", "tt"), cell_entry("sg13g2_or2_1", "tt")]
    entries = ENTRIES
    if case == "written cell without tables":
        entries = ENTRIES[:4]
    elif case == "left-out cell with tables":
        cells[1]["written"] = False
    else:
        entries = ENTRIES + [entry("sg13g2_and4_1", "A", "cell_rise", 1, 1)]
    with pytest.raises(ReportError):
        library.summary({**RUN, "cells": cells}, [], {"tt": entries})


def run_files(folder, cells, left_out=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "characterisation.json").write_text(json.dumps({**RUN, "cells": cells}))
    (folder / "left_out.json").write_text(json.dumps(list(left_out)))


@pytest.mark.parametrize("case", ["unwritten without a left_out entry", "left_out entry of a written cell"])
def test_characterisation_and_left_out_must_agree(tmp_path, case):
    cells = [cell_entry("sg13g2_nor2_1", "tt"), cell_entry("sg13g2_or2_1", "tt")]
    left_out = []
    if case == "unwritten without a left_out entry":
        cells[1]["written"] = False
    else:
        left_out = [LEFT]
    run_files(tmp_path, cells, left_out)
    with pytest.raises(ReportError):
        library.read_characterisation(tmp_path)


@pytest.mark.parametrize("text", ["", "{", '{"run_id": "x"}', '{"run_id": "x", "study": "s", "cells": [{}], '
                                  '"jobs": 1, "seconds": 1}'])
def test_garbled_characterisation_fails(tmp_path, text):
    run_files(tmp_path, [cell_entry("sg13g2_nor2_1", "tt")])
    (tmp_path / "characterisation.json").write_text(text)

    with pytest.raises(ReportError):
        library.read_characterisation(tmp_path)


def test_missing_liberty_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(ReportError, match="holds 0 Liberty files"):
        library.read_kit_entries(tmp_path, "tt")
