"""Characterisation of combinational cells into delay, slew, capacitance, energy and leakage tables."""

import math
from dataclasses import dataclass, field

import numpy as np

from lirac import spice
from lirac.cells import arcs, grid, model

SETTLE_FRACTION = 0.01
WINDOW_DOUBLINGS = 3
LEAD_TIME = 20e-12
CROSSING_ERROR = 0.05e-12
SHORTEST_STEP, LONGEST_STEP = 0.5e-12, 100e-12
BAND_RATIO = 2.0
SETTLE_FACTOR = 2.0
BOUND_PCT, BOUND_PS = 5.0, 2.0
SPLIT_PCT, SPLIT_PS = 2.5, 1.0
SPLIT_ROUNDS = 3
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def spice_number(value):
    return f"{value:.9g}"


@dataclass
class Point:
    """What one instance measured at one slew and load, in SI units."""

    delay_rise: float
    delay_fall: float
    slew_rise: float
    slew_fall: float
    energy_rise: float
    energy_fall: float
    charge_input_rise: float
    charge_input_fall: float


@dataclass
class Stats:
    runs: int = 0
    simulated: int = 0
    instances: int = 0
    instances_simulated: int = 0

    def add(self, runs, instances):
        for run, count in zip(runs, instances):
            self.runs += 1
            self.instances += count
            if not run.cached():
                self.simulated += 1
                self.instances_simulated += count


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


def step_for_edge(edge):
    """Longest time step that places a threshold crossing on an edge of this 20-80% time within CROSSING_ERROR.

    ngspice's meas interpolates linearly between time points, which misplaces a crossing on an
    exponential edge of time constant tau by up to h^2 / (8 tau); the 20-80% time is tau ln 4.
    """
    tau = edge / math.log(4.0)
    return min(LONGEST_STEP, max(SHORTEST_STEP, math.sqrt(8.0 * tau * CROSSING_ERROR)))


class TransitionRun:
    """One input slew driving every instance given, each a (side state, load), on both edges."""

    def __init__(self, cell, slew, instances, window_scale=1, max_step=None):
        self.cell = cell
        self.slew = slew
        self.instances = list(instances)
        self.pins = list(dict.fromkeys(state.pin for state, _ in self.instances))
        self.loads = sorted({load for _, load in self.instances})
        header, corner = cell.header, cell.corner
        vdd = corner.vdd

        self.ramp_rise = slew * header.time_unit * header.slew_derate / (header.slew_upper_rise - header.slew_lower_rise)
        self.ramp_fall = slew * header.time_unit * header.slew_derate / (header.slew_upper_fall - header.slew_lower_fall)
        settle = max(cell.shipped_settle(state.pin, slew, load) for state, load in self.instances)
        self.window = window_scale * (max(self.ramp_rise, self.ramp_fall) + SETTLE_FACTOR * settle)
        self.start = LEAD_TIME
        self.middle = self.start + self.window
        self.stop = self.middle + self.window

        # The input ramp is straight, so its crossings need no step of their own, and ngspice
        # lands on its corners as breakpoints. The step follows the quickest output edge.
        edge = min(min(cell.shipped_transitions(state.pin, slew, load)) for state, load in self.instances)
        self.max_step = step_for_edge(edge) if max_step is None else max_step
        self.cost = len(self.instances) * (self.stop + LEAD_TIME) / self.max_step

        wave = [(0, 0), (self.start, 0), (self.start + self.ramp_rise, vdd),
                (self.middle, vdd), (self.middle + self.ramp_fall, 0), (self.stop, 0)]
        self.deck = spice.render(
            "transition",
            cell=cell.name, pins=" ".join(self.pins), slew_ns=spice_number(slew * header.time_unit * 1e9),
            corner=corner.name, models=cell.kit.models, section=corner.section, cells=cell.kit.cell_netlist,
            temp=spice_number(corner.temp), vdd=spice_number(vdd),
            input_wave=" ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in wave),
            instances="\n".join(self._instance(k, state, load) for k, (state, load) in enumerate(self.instances)),
            stop=spice_number(self.stop + LEAD_TIME), start=0, max_step=spice_number(self.max_step),
            measures="\n".join(self._measures(k, state) for k, (state, _) in enumerate(self.instances)),
            done=spice.DONE_MARK,
        )
        self.run = spice.Run(self.deck, cell.kit, root=cell.spice_root, expect=self.expected())

    def _instance(self, k, state, load):
        cell = self.cell
        nets = {cell.function.output: f"out{k}", state.pin: f"in{k}", "VDD": f"vdd{k}", "VSS": "0"}
        for name, value in state.values:
            nets[name] = "vdd" if value else "0"
        ports = " ".join(nets[port] for port in cell.kit.ports(cell.name))
        farads = load * cell.header.capacitance_unit
        return (f"vsin{k} in in{k} 0\nvsdd{k} vdd vdd{k} 0\n"
                f"x{k} {ports} {cell.name}\ncload{k} out{k} 0 {spice_number(farads)}")

    def _measures(self, k, state):
        header, vdd = self.cell.header, self.cell.corner.vdd
        first, second = ("rise", "fall") if state.output_rises_with_input() else ("fall", "rise")
        input_level = {"rise": header.input_rise * vdd, "fall": header.input_fall * vdd}
        output_level = {"rise": header.output_rise * vdd, "fall": header.output_fall * vdd}
        lines = []
        for edge_in, edge_out in (("rise", first), ("fall", second)):
            lines.append(f"meas tran d{k}{edge_out[0]} trig v(in) val={spice_number(input_level[edge_in])} {edge_in}=1 "
                         f"targ v(out{k}) val={spice_number(output_level[edge_out])} {edge_out}=1")
            if edge_out == "rise":
                low, high = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
                lines.append(f"meas tran s{k}r trig v(out{k}) val={spice_number(low)} rise=1 "
                             f"targ v(out{k}) val={spice_number(high)} rise=1")
            else:
                high, low = header.slew_upper_fall * vdd, header.slew_lower_fall * vdd
                lines.append(f"meas tran s{k}f trig v(out{k}) val={spice_number(high)} fall=1 "
                             f"targ v(out{k}) val={spice_number(low)} fall=1")
        for window, (begin, end) in (("a", (self.start, self.middle)), ("b", (self.middle, self.stop))):
            span = f"from={spice_number(begin)} to={spice_number(end)}"
            lines += [f"meas tran qi{k}{window} integ i(vsin{k}) {span}",
                      f"meas tran qs{k}{window} integ i(vsdd{k}) {span}",
                      f"meas tran vo{k}{window} find v(out{k}) at={spice_number(end)}"]
        return "\n".join(lines)

    def expected(self):
        names = []
        for k in range(len(self.instances)):
            names += [f"d{k}r", f"d{k}f", f"s{k}r", f"s{k}f"]
            names += [f"{kind}{k}{window}" for kind in ("qi", "qs", "vo") for window in "ab"]
        return names

    def unsettled(self, values):
        vdd = self.cell.corner.vdd
        late = []
        for k, (state, load) in enumerate(self.instances):
            rails = (vdd, 0.0) if state.output_rises_with_input() else (0.0, vdd)
            for window, rail in zip("ab", rails):
                if f"vo{k}{window}" not in values:
                    raise spice.SpiceError(f"{self.run.folder}: no output level vo{k}{window}")
                if abs(values[f"vo{k}{window}"] - rail) > SETTLE_FRACTION * vdd:
                    late.append((state.when, load, window))
        return late

    def points(self, values):
        """Point of every instance, keyed by (side state, load)."""
        vdd = self.cell.corner.vdd
        derate = self.cell.header.slew_derate
        window = self.middle - self.start
        result = {}
        for k, (state, load) in enumerate(self.instances):
            farads = load * self.cell.header.capacitance_unit
            rises_first = state.output_rises_with_input()
            supply = {"a": values[f"qs{k}a"], "b": values[f"qs{k}b"]}

            # The supply current found at a window's end rings under trtol=1, so the leakage
            # taken off is the operating point's, in the state the window ends in.
            leak = {"a": self.cell.supply_current(state, 1), "b": self.cell.supply_current(state, 0)}
            energy = {w: vdd * (supply[w] - leak[w] * window) for w in "ab"}
            rise_window, fall_window = ("a", "b") if rises_first else ("b", "a")

            # The load's charge comes off the rising half as the swing it really made: a window
            # may end with the output up to 1% short of VDD, and 1% of C VDD^2 at the largest
            # load is more than the cell's own energy. The output starts the run at 0 V.
            swing = values[f"vo{k}{rise_window}"] - (values[f"vo{k}a"] if rise_window == "b" else 0.0)
            result[(state, load)] = Point(
                delay_rise=values[f"d{k}r"], delay_fall=values[f"d{k}f"],
                slew_rise=values[f"s{k}r"] / derate, slew_fall=values[f"s{k}f"] / derate,
                energy_rise=energy[rise_window] - farads * vdd * swing,
                energy_fall=energy[fall_window],
                charge_input_rise=values[f"qi{k}a"], charge_input_fall=-values[f"qi{k}b"],
            )
        return result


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


def execute_transitions(plans, jobs, stats):
    """Run every plan, doubling the window of a run whose outputs have not settled."""
    results = [None] * len(plans)
    pending = list(range(len(plans)))
    for doubling in range(WINDOW_DOUBLINGS + 1):
        runs = [plans[i].run for i in pending]
        stats.add(runs, [len(plans[i].instances) for i in pending])
        outputs = spice.run_all(runs, jobs=jobs, with_missed=True)
        late = []
        for i, (values, missed) in zip(pending, outputs):
            # an output that has not crossed its thresholds in the window fails its measures too
            if plans[i].unsettled(values):
                late.append(i)
            elif missed:
                raise spice.SpiceError(f"{plans[i].run.folder}: measure {', '.join(missed[:5])} failed "
                                       f"in a settled window")
            else:
                results[i] = plans[i].points(values)
        if not late:
            return results
        if doubling == WINDOW_DOUBLINGS:
            plan = plans[late[0]]
            raise spice.SpiceError(f"{plan.run.folder}: {plan.cell.name} output not settled after "
                                   f"{WINDOW_DOUBLINGS} window doublings")
        for i in late:
            old = plans[i]
            plans[i] = TransitionRun(old.cell, old.slew, old.instances, window_scale=2 ** (doubling + 1),
                                     max_step=old.max_step)
        pending = late
    return results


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

    # measurement

    def instances(self, loads, pins=None):
        """(side state, load) of every state of the pins at every load."""
        return [(state, load) for pin in (pins or self.function.inputs) for state in self.states[pin]
                for load in loads]

    def bands(self, slew, loads):
        """Loads split into runs whose expected output transitions span at most BAND_RATIO.

        A run shares one time step between its instances, and its step follows its fastest edge
        while its window follows its slowest, so light and heavy loads go in runs of their own.
        """
        def fastest(load):
            return min(min(self.shipped_transitions(pin, slew, load)) for pin in self.function.inputs)

        def slowest(load):
            return max(max(self.shipped_transitions(pin, slew, load)) for pin in self.function.inputs)

        groups = []
        for load in sorted(loads):
            if groups and slowest(load) <= BAND_RATIO * fastest(groups[-1][0]):
                groups[-1].append(load)
            else:
                groups.append([load])
        return groups

    def plan(self, slew, loads):
        return [TransitionRun(self, slew, self.instances(band)) for band in self.bands(slew, loads)]

    def measure(self, requests):
        """Simulate every pin and side state at each (slew, loads) request and keep the points.

        Points already simulated, such as an unseen point that a split has made a grid point,
        are not run again.
        """
        plans = []
        for slew, loads in requests:
            fresh = [load for load in loads if not self.measured(slew, load)]
            if fresh:
                plans += self.plan(slew, fresh)

        # longest first, so that the pool does not wait on one long run at the end
        plans.sort(key=lambda plan: -plan.cost)
        for plan, result in zip(plans, execute_transitions(plans, self.jobs, self.stats)):
            for (state, load), point in result.items():
                self.points[(state, plan.slew, load)] = point

    def measured(self, slew, load):
        return all((state, slew, load) in self.points for states in self.states.values() for state in states)

    def measure_grid(self, slews, loads):
        self.measure([(slew, loads) for slew in slews])

    def table(self, state, kind, index_1=None, index_2=None):
        index_1 = index_1 or self.index_1
        index_2 = index_2 or self.index_2
        scale = self.header.energy_unit if kind.endswith("power") else self.header.time_unit
        field_name = {"cell_rise": "delay_rise", "cell_fall": "delay_fall", "rise_transition": "slew_rise",
                      "fall_transition": "slew_fall", "rise_power": "energy_rise", "fall_power": "energy_fall"}[kind]
        values = [[getattr(self.points[(state, x, y)], field_name) / scale for y in index_2] for x in index_1]
        return model.Table(list(index_1), list(index_2), np.array(values))

    # unseen points and the split

    def check_unseen(self, unseen):
        errors = []
        for pin in self.function.inputs:
            for state in self.states[pin]:
                for (x, y), axes in unseen.items():
                    point = self.points[(state, x, y)]
                    for kind, field_name in zip(TIMING, ("delay_rise", "delay_fall", "slew_rise", "slew_fall")):
                        table = self.table(state, kind)
                        errors.append(Unseen(
                            self.name, self.corner.name, pin, state.when, kind, x, y,
                            grid.bilinear(table.index_1, table.index_2, table.values, x, y),
                            getattr(point, field_name) / self.header.time_unit, axes))
        return errors

    def measure_unseen(self, unseen):
        by_slew = {}
        for x, y in unseen:
            by_slew.setdefault(x, []).append(y)
        self.measure([(x, sorted(ys)) for x, ys in sorted(by_slew.items())])

    def characterise(self):
        """Grid, unseen points and up to SPLIT_ROUNDS rounds of splits; returns the final unseen errors."""
        self.leakage()
        self.measure_grid(self.index_1, self.index_2)
        self.split = {"index_1": [], "index_2": []}
        for round_number in range(SPLIT_ROUNDS + 1):
            unseen = grid.unseen_points(self.index_1, self.index_2)
            self.measure_unseen(unseen)
            errors = self.check_unseen(unseen)
            if round_number == SPLIT_ROUNDS:
                break
            (new_1, added_1), (new_2, added_2) = split_plan(errors, self.index_1, self.index_2,
                                                            self.header.time_unit)
            if not added_1 and not added_2:
                break

            # new rows and columns go in runs of their own, so the runs done stay cached
            requests = [(x, new_2) for x in added_1]
            if added_2:
                requests += [(x, added_2) for x in self.index_1]
            self.measure(requests)
            self.index_1, self.index_2 = new_1, new_2
            self.split["index_1"] += added_1
            self.split["index_2"] += added_2
        self.unseen = errors
        return errors

    # results

    def capacitance(self, pin):
        """Rise and fall input capacitance, the largest over side states, at the middle slew and load."""
        slew = self.index_1[len(self.index_1) // 2]
        load = self.index_2[len(self.index_2) // 2]
        points = [self.points.get((state, slew, load)) for state in self.states[pin]]
        if None in points:
            raise ValueError(f"{self.name}: no point at the middle slew and load")
        scale = self.corner.vdd * self.header.capacitance_unit
        return (max(point.charge_input_rise for point in points) / scale,
                max(point.charge_input_fall for point in points) / scale)

    def leakage(self):
        """Static power in every input state: the supply's and that of each input held high."""
        states = self.function.input_states()
        instances, measures = [], []
        for k, state in enumerate(states):
            nets = {self.function.output: f"out{k}", "VDD": f"vdd{k}", "VSS": "0"}
            for pin, value in state.items():
                nets[pin] = f"in{k}{pin}"
                instances.append(f"vsin{k}{pin} {'vdd' if value else '0'} in{k}{pin} 0")
            instances.append(f"vsdd{k} vdd vdd{k} 0")
            instances.append(f"x{k} {' '.join(nets[port] for port in self.kit.ports(self.name))} {self.name}")
            high = [pin for pin, value in state.items() if value]
            total = " + ".join([f"i(vsdd{k})"] + [f"i(vsin{k}{pin})" for pin in high])
            measures += [f"let is{k} = i(vsdd{k})", f"let il{k} = {total}", f"print is{k} il{k}"]
        deck = spice.render(
            "leakage", cell=self.name, corner=self.corner.name, models=self.kit.models,
            section=self.corner.section, cells=self.kit.cell_netlist, temp=spice_number(self.corner.temp),
            vdd=spice_number(self.corner.vdd), instances="\n".join(instances), measures="\n".join(measures),
            done=spice.DONE_MARK)
        expect = [f"{kind}{k}" for kind in ("is", "il") for k in range(len(states))]
        run = spice.Run(deck, self.kit, root=self.spice_root, expect=expect)
        self.stats.add([run], [len(states)])
        values = spice.run_all([run], jobs=1, label=f"{self.name} leakage")[0]
        result = []
        for k, state in enumerate(states):
            watts = self.corner.vdd * values[f"il{k}"]
            if watts <= 0:
                raise spice.SpiceError(f"{run.folder}: leakage of state {k} is {watts} W")
            when = "&".join(pin if value else f"!{pin}" for pin, value in state.items())
            result.append(model.Leakage(when, watts / self.header.leakage_power_unit))
            self.supply_leakage[tuple(sorted(state.items()))] = values[f"is{k}"]
        self.leakage_states = result
        return result

    def supply_current(self, state, value):
        """Supply leakage current with the related pin at value and the side inputs at state."""
        return self.supply_leakage[tuple(sorted({**dict(state.values), state.pin: value}.items()))]

    def cell(self):
        """The characterised cell, with a default arc per pin that takes the slowest side state."""
        pins, cell_arcs = [], []
        for pin in self.function.inputs:
            rise, fall = self.capacitance(pin)
            pins.append(model.Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall,
                                  max_transition=self.index_1[-1]))
            states = self.states[pin]
            tables = {state: {kind: self.table(state, kind) for kind in TIMING + ("rise_power", "fall_power")}
                      for state in states}
            if len(states) > 1:
                for state in states:
                    cell_arcs.append(model.Arc(pin, self.function.output, state.sense, state.when, **tables[state]))
            default = {kind: slowest([tables[state][kind] for state in states])
                       for kind in TIMING + ("rise_power", "fall_power")}
            cell_arcs.append(model.Arc(pin, self.function.output, arcs.combined_sense(states), None, **default))
        pins.append(model.Pin(self.function.output, "output", function=self.function.function,
                              max_capacitance=self.index_2[-1]))
        return model.Cell(self.name, self.kit.area(self.name), pins, cell_arcs, self.leakage_states)
