import copy

import numpy as np
import pytest

from lirac import cli
from lirac.cells import grid
from lirac.cells.model import Table
from lirac.formats.liberty import write_library
from lirac.report import changes
from test_liberty_writer import GENERATED_BY, LOADS, SLEWS, make_library


def write(tmp_path, name, library):
    return write_library(library, tmp_path / name, GENERATED_BY)


def inverter(library):
    return next(cell for cell in library.cells if cell.name == "sg13g2_inv_4")


def changed(old, edits):
    """A copy of the library with (table, i, j, change) added to the inverter's arc."""
    new = copy.deepcopy(old)
    arc, = inverter(new).arcs
    for kind, i, j, change in edits:
        table = getattr(arc, kind)
        values = table.values.copy()
        values[i, j] += change
        setattr(arc, kind, Table(table.index_1, table.index_2, values))
    return new


def timing_of(found, cell):
    return next(change for change in found if change.cell == cell and change.kind == "timing")


@pytest.mark.parametrize("fall, rise", [(0.002, -0.001), (0.001, -0.002)], ids=["fall_larger", "rise_larger"])
def test_largest_timing_change_in_both_orders(tmp_path, fall, rise):
    old = make_library()
    new = changed(old, [("cell_fall", 1, 2, fall), ("cell_rise", 2, 0, rise)])
    found = changes.largest(write(tmp_path, "old.lib", old), write(tmp_path, "new.lib", new))

    change = timing_of(found, "sg13g2_inv_4")
    if abs(fall) > abs(rise):
        assert (change.where, change.slew, change.load) == ("A default cell_fall", SLEWS[1], LOADS[2])
    else:
        assert (change.where, change.slew, change.load) == ("A default cell_rise", SLEWS[2], LOADS[0])
    assert change.difference * change.unit * 1e12 == pytest.approx(1e3 * max(fall, rise, key=abs), abs=1e-3)
    assert timing_of(found, "sg13g2_buf_8").difference == 0


@pytest.mark.parametrize("first, second", [(0.004, -0.003), (0.003, -0.004)], ids=["first_larger", "second_larger"])
def test_largest_power_change_in_both_orders(tmp_path, first, second):
    old = make_library()
    new = changed(old, [("rise_power", 0, 0, first), ("fall_power", 2, 3, second)])
    found = changes.largest(write(tmp_path, "old.lib", old), write(tmp_path, "new.lib", new))
    change = next(change for change in found if change.cell == "sg13g2_inv_4" and change.kind == "power")
    where = ("A default rise_power", SLEWS[0], LOADS[0]) if abs(first) > abs(second) else \
        ("A default fall_power", SLEWS[2], LOADS[3])
    assert (change.where, change.slew, change.load) == where

    # the synthetic header's energy unit is 1 V times 1 pF, so 0.004 is 4 fJ
    assert change.difference * change.unit * 1e15 == pytest.approx(1e3 * max(first, second, key=abs), abs=1e-6)


def test_old_table_is_read_between_its_points(tmp_path):
    # the new table gains a point in the last interval of both axes, off the old grid
    old = make_library()
    arc, = inverter(old).arcs
    slew, load = 0.5, 0.2
    index_1, index_2 = SLEWS[:2] + [slew] + SLEWS[2:], LOADS[:3] + [load] + LOADS[3:]
    assert len(set(np.ravel(arc.cell_rise.values))) == arc.cell_rise.values.size
    new = copy.deepcopy(old)
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        table = getattr(arc, kind)
        values = [[grid.bilinear(SLEWS, LOADS, table.values, x, y) for y in index_2] for x in index_1]
        setattr(inverter(new).arcs[0], kind, Table(index_1, index_2, values))

    # by hand: the four corners of the last cell, weighted by the distances to the point
    values = arc.cell_rise.values
    u = (slew - SLEWS[1]) / (SLEWS[2] - SLEWS[1])
    v = (load - LOADS[2]) / (LOADS[3] - LOADS[2])
    by_hand = ((1 - u) * (1 - v) * values[1, 2] + u * (1 - v) * values[2, 2] + (1 - u) * v * values[1, 3]
               + u * v * values[2, 3])
    table = inverter(new).arcs[0].cell_rise
    planted = Table(table.index_1, table.index_2, table.values.copy())
    planted.values[2, 3] = round(by_hand, 6) + 0.005
    inverter(new).arcs[0].cell_rise = planted

    found = changes.largest(write(tmp_path, "old.lib", old), write(tmp_path, "new.lib", new))
    change = timing_of(found, "sg13g2_inv_4")
    assert (change.where, change.slew, change.load) == ("A default cell_rise", slew, load)
    assert change.old == pytest.approx(by_hand, rel=1e-6)
    assert change.difference == pytest.approx(0.005, abs=1e-5)


def test_missing_garbled_or_different_files_fail(tmp_path):
    old = write(tmp_path, "old.lib", make_library())
    with pytest.raises(changes.ChangeError, match="missing.lib"):
        changes.largest(old, tmp_path / "missing.lib")

    garbled = tmp_path / "garbled.lib"
    garbled.write_text(old.read_text().replace("values (", "values ((", 1))
    with pytest.raises(changes.ChangeError, match="garbled.lib"):
        changes.largest(old, garbled)

    dropped = tmp_path / "dropped.lib"
    text = old.read_text()
    start = text.index("cell_fall (")
    end = text.index("}", start) + 1
    dropped.write_text(text[:start] + text[end:])
    with pytest.raises(changes.ChangeError, match="cell_fall: missing"):
        changes.largest(old, dropped)

    fewer = make_library()
    fewer.cells = fewer.cells[:1]
    with pytest.raises(changes.ChangeError, match="cells differ"):
        changes.largest(old, write(tmp_path, "fewer.lib", fewer))


def test_command_prints_each_cell_and_fails_on_a_garbled_file(tmp_path, capsys):
    old = make_library()
    new = changed(old, [("cell_fall", 1, 2, 0.002)])
    assert cli.main(["changes", str(write(tmp_path, "old.lib", old)), str(write(tmp_path, "new.lib", new)),
                     "--corner", "tt"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("sg13g2_inv_4 tt timing: +2.00 ps (")
    assert len(printed) == 4

    (tmp_path / "empty.lib").write_text("")
    assert cli.main(["changes", str(tmp_path / "old.lib"), str(tmp_path / "empty.lib")]) == 1
