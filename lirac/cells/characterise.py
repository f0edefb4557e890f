"""Characterisation of combinational cells into delay, slew, capacitance, energy and leakage tables."""

import math
from dataclasses import dataclass, field

import numpy as np

from lirac.cells import arcs, grid, measures, model
from lirac.cells.measures import POWER, TIMING
from lirac.cells.transition import Stats, cut, execute, execute_all

BOUND_PCT, BOUND_PS = 5.0, 2.0
SPLIT_PCT, SPLIT_PS = 2.5, 1.0

# The CCS grid. prima falls back to its table calculator, without a word, where a slew or load lies
# outside the vectors' axes, so the loads span the timing grid's and the slews start below the
# fastest edge any cell drives (5.56 ps at ff into the first load) and end at the timing grid's last
# (N27). Past the first slew the points are the timing grid's own, so their runs give the currents.
CCS_FIRST_SLEW = 4e-12
CCS_SLEWS, CCS_LOADS = 7, 6
SNAP = 0.15


def spread(index, count):
    """count points of index, the first and the last among them, each the point nearest in ratio to an
    even spacing on a log scale, so that no interval spans much more of the range than another."""
    if count < 2 or len(index) < count:
        raise ValueError(f"{count} points cannot be spread over an index of {len(index)}")
    first, last = math.log(index[0]), math.log(index[-1])
    chosen = [0]
    for k in range(1, count - 1):
        target = first + k * (last - first) / (count - 1)
        rest = range(chosen[-1] + 1, len(index) - (count - 1 - k))
        chosen.append(min(rest, key=lambda n: (abs(math.log(index[n]) - target), n)))
    return [index[n] for n in chosen + [len(index) - 1]]


def log_loads(index, count):
    """count loads from the first of index to its last, evenly spaced on a log scale, each taken as the
    point of index within SNAP of it where there is one, so that its runs serve both tables."""
    first, last = math.log(index[0]), math.log(index[-1])
    found = []
    for k in range(count):
        target = math.exp(first + k * (last - first) / (count - 1))
        nearest = min(index, key=lambda value: abs(math.log(value / target)))
        found.append(nearest if abs(math.log(nearest / target)) <= math.log(1 + SNAP)
                     else float(f"{target:.3g}"))
    if any(b <= a for a, b in zip(found, found[1:])):
        raise ValueError(f"the CCS loads {found} do not rise")
    return found


def check_ccs_grid(index_1, index_2, timing_1, timing_2, fastest):
    """Refuse a CCS grid whose loads do not span the timing grid's, whose slews end short of its last,
    or whose first slew is not below fastest, the fastest slew it must serve (N27)."""
    if index_2[0] > timing_2[0] or index_2[-1] < timing_2[-1]:
        raise ValueError(f"the CCS loads {index_2[0]:g} to {index_2[-1]:g} do not span the timing grid's "
                         f"{timing_2[0]:g} to {timing_2[-1]:g}")
    if index_1[-1] < timing_1[-1]:
        raise ValueError(f"the CCS slews end at {index_1[-1]:g}, short of the timing grid's {timing_1[-1]:g}")
    if index_1[0] >= fastest:
        raise ValueError(f"the CCS slews start at {index_1[0]:g}, not below the fastest slew {fastest:g}")


@dataclass
class Unseen:
    cell: str
    corner: str
    pin: str
    when: str | None
    table: str
    slew: float
    load: float
    table_value: float
    ngspice_value: float
    axes: dict = field(default_factory=dict)

    @property
    def error(self):
        return self.table_value - self.ngspice_value

    @property
    def error_pct(self):
        return 100.0 * self.error / self.ngspice_value

    def misses(self, pct, floor_ps, time_unit):
        return grid.misses(self.error, self.ngspice_value, pct, floor_ps * 1e-12 / time_unit)


def slowest(tables):
    """Entry by entry, the largest value of the side states' tables, for the arc without when."""
    first = tables[0]
    for table in tables[1:]:
        if list(table.index_1) != list(first.index_1) or list(table.index_2) != list(first.index_2):
            raise ValueError("side-state tables on different indexes")
    return model.Table(list(first.index_1), list(first.index_2), np.max([table.values for table in tables], axis=0))


def split_plan(errors, index_1, index_2, time_unit):
    """Both axes after splitting, worst miss first, every interval whose unseen point misses half the bound."""
    worst_first = sorted((error for error in errors if error.misses(SPLIT_PCT, SPLIT_PS, time_unit)),
                         key=lambda error: -abs(error.error_pct))
    return (grid.split(index_1, [error.axes[1] for error in worst_first if 1 in error.axes]),
            grid.split(index_2, [error.axes[2] for error in worst_first if 2 in error.axes]))


def characterise_all(cells, jobs):
    """Characterise the cells side by side: each round runs the next step of every cell's procedure in
    one pool, so no worker waits for one cell's last run while another cell has runs to give.

    Each cell's runs are the ones it would make alone, and its stats count its own. Returns each
    cell's final unseen errors, in order.
    """
    steps = [cell.procedure() for cell in cells]
    done = [None] * len(cells)
    unseen = [None] * len(cells)
    active = list(range(len(cells)))
    while active:
        asked = []
        for k in active:
            try:
                asked.append((k, steps[k].send(done[k])))
            except StopIteration as end:
                unseen[k] = end.value
        active = [k for k, _ in asked]
        found = execute_all([(plans, cells[k].stats) for k, plans in asked], jobs)
        for (k, _), values in zip(asked, found):
            done[k] = values
    return unseen


class CellCharacteriser:
    def __init__(self, kit, corner, header, shipped_library, name, spice_root="build/spice", jobs=2):
        self.kit = kit
        self.corner = corner
        self.header = header
        self.name = name
        self.spice_root = spice_root
        self.jobs = jobs
        self.shipped_cell = shipped_library.get_group("cell", name)
        if self.shipped_cell is None:
            raise ValueError(f"{name} is not in the shipped Liberty {corner.shipped}")
        self._shipped_cache = {}
        self.function = arcs.from_liberty(self.shipped_cell)
        self.states = {pin: self.function.side_states(pin) for pin in self.function.inputs}
        first = self._shipped_tables(self.function.inputs[0])["cell_rise"]
        self.index_1 = grid.with_midpoints(first[0])
        self.index_2 = grid.with_midpoints(first[1])
        self.ccs_index_1 = [CCS_FIRST_SLEW / header.time_unit] + spread(self.index_1, CCS_SLEWS - 1)
        self.ccs_index_2 = log_loads(self.index_2, CCS_LOADS)
        self.current_points = {(x, y) for x in self.ccs_index_1 for y in self.ccs_index_2}
        self.points = {}
        self.supply_leakage = {}
        self.stats = Stats()

    def _shipped_tables(self, pin):
        if pin not in self._shipped_cache:
            self._shipped_cache[pin] = self._read_shipped_tables(pin)
        return self._shipped_cache[pin]

    def _read_shipped_tables(self, pin):
        output = self.shipped_cell.get_group("pin", self.function.output)
        for timing in output.get_groups("timing"):
            if str(timing.get("related_pin")).strip('"') == pin:
                tables = {}
                for kind in TIMING:
                    group = timing.get_group(kind)
                    tables[kind] = (group.get_array("index_1")[0], group.get_array("index_2")[0],
                                    group.get_array("values"))
                return tables
        raise ValueError(f"{self.name}: the shipped Liberty has no timing from {pin}")

    def _shipped(self, pin, kind, slew, load):
        """A shipped table entry in seconds, clamped to the table's range; used only to size runs."""
        index_1, index_2, values = self._shipped_tables(pin)[kind]
        x = min(max(slew, index_1[0]), index_1[-1])
        y = min(max(load, index_2[0]), index_2[-1])
        return grid.bilinear(list(index_1), list(index_2), values, x, y) * self.header.time_unit

    def shipped_settle(self, pin, slew, load):
        """Delay plus transition from the shipped tables, in seconds, for sizing the window."""
        return max(self._shipped(pin, delay, slew, load) + self._shipped(pin, transition, slew, load)
                   for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")))

    def shipped_transitions(self, pin, slew, load):
        return self._shipped(pin, "rise_transition", slew, load), self._shipped(pin, "fall_transition", slew, load)


    # runs

    def all_states(self):
        return [state for pin in self.function.inputs for state in self.states[pin]]

    def measure(self, requests):
        """Every pin and side state at each (slew, loads) request, as a step of a procedure.

        Yields the runs of the points not yet measured, such as an unseen point that a split has made
        a grid point, and keeps their values.
        """
        points = [(slew, load) for slew, loads in requests for load in loads if not self.measured(slew, load)]
        done = yield cut(self, points) if points else []
        for found in done:
            self.points.update(found)

    def measured(self, slew, load):
        return all((state, slew, load) in self.points for state in self.all_states())

    def drive(self, procedure):
        """Run a measurement procedure to its end and return its Liberty groups."""
        steps = procedure(self)
        done = None
        while True:
            try:
                plans = steps.send(done)
            except StopIteration as end:
                return end.value
            done = execute(plans, self.jobs, self.stats)

    def characterise(self):
        """Every measurement in turn; returns the final unseen errors of the timing tables."""
        return characterise_all([self], self.jobs)[0]

    def procedure(self):
        """Every measurement in turn, as one procedure; returns the final unseen errors."""
        self.leakage_states = yield from measures.leakage(self)
        self.timing = yield from measures.delay_and_slew(self)
        self.power = yield from measures.energy(self)
        self.capacitances = yield from measures.input_capacitance(self)
        self.currents = yield from measures.currents(self)
        return self.unseen

    # tables

    def table_of(self, state, value):
        """Table of value(load, point) over the grid, for one side state."""
        rows = [[value(y, self.points[(state, x, y)]) for y in self.index_2] for x in self.index_1]
        return model.Table(list(self.index_1), list(self.index_2), np.array(rows))

    def table(self, state, kind):
        field_name = {"cell_rise": "delay_rise", "cell_fall": "delay_fall", "rise_transition": "slew_rise",
                      "fall_transition": "slew_fall"}[kind]
        unit = self.header.time_unit
        return self.table_of(state, lambda load, point: getattr(point, field_name) / unit)

    def currents_of(self, state, edge, choose=None):
        """output_current_rise or _fall of a side state over the CCS grid, in library units; with choose,
        each point's vector is that of the state choose(x, y) picks there."""
        vectors = {}
        for x in self.ccs_index_1:
            for y in self.ccs_index_2:
                vector = getattr(self.points[(choose(x, y) if choose else state, x, y)], f"current_{edge}")
                vectors[(x, y)] = model.Vector(vector.reference_time / self.header.time_unit,
                                               [time / self.header.time_unit for time in vector.times],
                                               [current / model.CURRENT_UNIT for current in vector.currents])
        return model.Currents(list(self.ccs_index_1), list(self.ccs_index_2), vectors)

    def slowest_state(self, states, edge):
        """A picker of the state whose delay of the output's edge is the largest at a point, the first
        of equals, as the arc without when took that delay."""
        def choose(x, y):
            return max(states, key=lambda state: getattr(self.points[(state, x, y)], f"delay_{edge}"))
        return choose

    def supply_current(self, state, value):
        """Supply leakage current with the related pin at value and the side inputs at state."""
        return self.supply_leakage[tuple(sorted({**dict(state.values), state.pin: value}.items()))]

    # unseen points and the split

    def check_unseen(self, unseen):
        errors = []
        for state in self.all_states():
            for (x, y), axes in unseen.items():
                point = self.points[(state, x, y)]
                for kind, field_name in zip(TIMING, ("delay_rise", "delay_fall", "slew_rise", "slew_fall")):
                    table = self.table(state, kind)
                    errors.append(Unseen(
                        self.name, self.corner.name, state.pin, state.when, kind, x, y,
                        grid.bilinear(table.index_1, table.index_2, table.values, x, y),
                        getattr(point, field_name) / self.header.time_unit, axes))
        return errors

    def split_plan(self, errors):
        return split_plan(errors, self.index_1, self.index_2, self.header.time_unit)

    # the cell

    def cell(self):
        """The characterised cell, with a default arc per pin that takes the slowest side state."""
        pins, cell_arcs = [], []
        for pin in self.function.inputs:
            rise, fall = self.capacitances[pin]
            pins.append(model.Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall,
                                  max_transition=self.index_1[-1]))
            states = self.states[pin]
            tables = {state: {**self.timing[state], **self.power[state]} for state in states}
            currents = {state: {f"output_current_{edge}": self.currents[state][edge] for edge in ("rise", "fall")}
                        for state in states}
            if len(states) > 1:
                for state in states:
                    cell_arcs.append(model.Arc(pin, self.function.output, state.sense, state.when, **tables[state],
                                               **currents[state]))
            default = {kind: slowest([tables[state][kind] for state in states]) for kind in TIMING + POWER}
            default.update({f"output_current_{edge}": self.currents_of(None, edge, self.slowest_state(states, edge))
                            for edge in ("rise", "fall")})
            cell_arcs.append(model.Arc(pin, self.function.output, arcs.combined_sense(states), None, **default))
        pins.append(model.Pin(self.function.output, "output", function=self.function.function,
                              max_capacitance=self.index_2[-1]))
        return model.Cell(self.name, self.kit.area(self.name), pins, cell_arcs, self.leakage_states)
