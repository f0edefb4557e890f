"""The largest change of each cell's tables between two Liberty files of one corner."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lirac.cells import grid
from lirac.formats.liberty import text_of
from lirac.kit import HeaderError, parse_liberty_text, read_header

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


class ChangeError(Exception):
    pass


@dataclass
class Change:
    cell: str
    kind: str  # timing or power
    where: str  # related pin, when and table
    slew: float
    load: float
    old: float  # the replaced table, at the new table's point, in library units
    new: float
    unit: float  # SI per library unit

    @property
    def difference(self):
        return self.new - self.old

    @property
    def pct(self):
        return 100.0 * self.difference / self.old


def read(path):
    """Header and {cell: {(related pin, when, table): (index_1, index_2, values)}} of a Liberty file."""
    path = Path(path)
    try:
        library = parse_liberty_text(path.read_text())
        header = read_header(library)
    except (OSError, HeaderError) as error:
        raise ChangeError(f"{path}: {error}") from None
    except Exception as error:  # the parser raises its own types on a garbled file
        raise ChangeError(f"{path}: not a Liberty library ({type(error).__name__}: {error})") from None

    return header, tables_of(library, path)


def tables_of(library, path, kinds=None):
    """{cell: {(related pin, when, table): (index_1, index_2, values)}} of a parsed library; kinds, when
    given, reads those tables only."""
    cells = {}
    for cell in library.get_groups("cell"):
        name = text_of(cell.args[0]).strip('"')
        found = cells.setdefault(name, {})
        for pin in cell.get_groups("pin"):
            for parent in pin.get_groups("timing"):
                found.update(_tables(path, name, parent, kinds or TIMING))
            if kinds is None:
                for parent in pin.get_groups("internal_power"):
                    found.update(_tables(path, name, parent, POWER))
    if not cells:
        raise ChangeError(f"{path}: no cell")
    return cells


def _tables(path, cell, parent, kinds):
    related = text_of(parent.get("related_pin", "")).strip('"')
    when = text_of(parent.get("when", "")).strip('"')
    tables = {}
    for kind in kinds:
        where = f"{path} {cell} {related} {when or 'default'} {kind}"
        groups = parent.get_groups(kind)
        if len(groups) != 1:
            raise ChangeError(f"{where}: {len(groups)} groups, not one" if groups else f"{where}: missing")
        group, = groups
        try:
            index_1 = [float(value) for value in group.get_array("index_1")[0]]
            index_2 = [float(value) for value in group.get_array("index_2")[0]]
            values = np.asarray(group.get_array("values"), dtype=float)
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise ChangeError(f"{where}: not a table ({error})") from None
        if values.shape != (len(index_1), len(index_2)):
            raise ChangeError(f"{where}: values of shape {values.shape} on a {len(index_1)} x {len(index_2)} index")
        tables[(related, when, kind)] = (index_1, index_2, values)
    return tables


def largest(old_path, new_path):
    """Per cell of the new file, the largest change of a timing table and of a power table, by size.

    The old table is read at every point of the new one, by bilinear interpolation where their
    indexes differ. A cell, arc or table of one file that the other lacks is an error.
    """
    old_header, old = read(old_path)
    new_header, new = read(new_path)
    if (old_header.time_unit, old_header.capacitance_unit) != (new_header.time_unit, new_header.capacitance_unit):
        raise ChangeError(f"{old_path} and {new_path} are in different units")
    if set(old) != set(new):
        raise ChangeError(f"cells differ: {sorted(set(old) ^ set(new))}")

    found = []
    for cell, tables in new.items():
        if set(tables) != set(old[cell]):
            raise ChangeError(f"{cell}: tables differ: {sorted(set(tables) ^ set(old[cell]))}")
        worst = {}
        for (related, when, kind), (index_1, index_2, values) in tables.items():
            family = "timing" if kind in TIMING else "power"
            unit = new_header.time_unit if family == "timing" else new_header.energy_unit
            before_1, before_2, before = old[cell][(related, when, kind)]
            for i, x in enumerate(index_1):
                for j, y in enumerate(index_2):
                    try:
                        was = grid.bilinear(before_1, before_2, before, x, y)
                    except ValueError as error:
                        raise ChangeError(f"{cell} {related} {when or 'default'} {kind}: {error}") from None
                    change = Change(cell, family, f"{related} {when or 'default'} {kind}", x, y, was,
                                    float(values[i, j]), unit)
                    if family not in worst or abs(change.difference) > abs(worst[family].difference):
                        worst[family] = change
        found += [worst[family] for family in ("timing", "power") if family in worst]
    return found


def lines(found, corner):
    """One line per cell and kind, timing in ps and energy in fJ."""
    text = []
    for change in found:
        if change.kind == "timing":
            size = f"{change.difference * change.unit * 1e12:+.2f} ps ({change.pct:+.2f}%)"
        else:
            size = f"{change.difference * change.unit * 1e15:+.3f} fJ ({change.pct:+.2f}%)"
        text.append(f"{change.cell} {corner} {change.kind}: {size} at {change.where}, slew {change.slew:g} "
                    f"load {change.load:g}, {change.old:.6g} -> {change.new:.6g}")
    return text
