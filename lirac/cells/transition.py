"""ngspice runs of one cell: transitions, each edge from its own DC operating point, and leakage."""

import math
import re
from dataclasses import dataclass

from lirac import spice
from lirac.cells import model, waveform

SETTLE_FRACTION = 0.01
WINDOW_DOUBLINGS = 3
TAIL_TIME = 20e-12
CROSSING_ERROR = 0.05e-12
SHORTEST_STEP, LONGEST_STEP = 0.5e-12, 100e-12
SETTLE_FACTOR = 2.0
EDGES = ("rise", "fall")


def spice_number(value):
    return f"{value:.9g}"


def step_for_edge(edge):
    """Longest time step that places a threshold crossing on an edge of this 20-80% time within CROSSING_ERROR.

    ngspice's meas interpolates linearly between time points, which misplaces a crossing on an
    exponential edge of time constant tau by up to h^2 / (8 tau); the 20-80% time is tau ln 4.
    """
    tau = edge / math.log(4.0)
    return min(LONGEST_STEP, max(SHORTEST_STEP, math.sqrt(8.0 * tau * CROSSING_ERROR)))


KINDS = ("d", "s", "qi", "qs", "vz", "vo")

# Output levels, as fractions of the swing, at which a point of the CCS grid samples its output
# current. The first lies just past the starting rail, so a vector starts where the output comes back
# through that rail after the Miller bump; a vector started at 1% of the current's peak keeps the
# bump's charge and moves the 50% point by up to -2.4 ps (N28). The levels close in on the far rail,
# where the current decays, so that a trapezoid over the samples still holds the load's charge.
# Fourteen levels keep the charge within 1.3%, the 50% point within 0.4 ps and the slew within 2 ps on
# inv_4 at tt up to a 200 ps edge; twelve put that slew 3.7 ps off, and twenty made the committed
# Liberty 1.95 MB.
CURRENT_LEVELS = (0.001, 0.03, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.96, 0.99, 0.999)
SETTLED_CURRENT = 1e-3
CURRENT_STEPS_PER_EDGE = 20
MIN_CURRENT_SAMPLES = 8
POINT_MARK = "lirac_point"

# Cost of one run, in instance time steps (instances times stop time over maximum step). A fixed
# cost, and never the worker count, sets how a batch is cut, so the cache holds for any --jobs.
RUN_COST = 2.5e4

# Side states of one run at most. ngspice loads and parses every instance before the first point,
# and a 128-instance sg13g2_mux4_1 run takes 6.9 s to do so, so a cell with more states has its runs
# cut by groups of states too, each run then carrying several points (N31). The release cells have
# at most 6 states (mux2_1), so their runs are the same as without groups.
STATES_PER_RUN = 8

_ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *(\S+)", re.M)


@dataclass(frozen=True)
class Measured:
    """What the two instances of one side state measured at one point, in SI units.

    Delay, slew, supply charge and swing go by the output's edge, input charge by the input's.
    Each instance made its one edge from its DC operating point.
    """

    delay_rise: float
    delay_fall: float
    slew_rise: float
    slew_fall: float
    charge_input_rise: float
    charge_input_fall: float
    supply_rise: float  # charge drawn from the supply over the window
    supply_fall: float
    swing_rise: float  # how far the rising output moved over the window
    window: float  # seconds over which the charges were taken
    current_rise: "Vector | None" = None  # output current of the rising output, at the CURRENT_LEVELS
    current_fall: "Vector | None" = None


@dataclass(frozen=True)
class Vector:
    """Output current against time over one output edge, in seconds and amperes, in the driving sign
    (positive into the load on a rising output), and the time at which the input crossed its
    threshold."""

    reference_time: float
    times: tuple
    currents: tuple


class Transient:
    """One point (input slew, load) of a run: its input edges, window, stop time and maximum step.

    The input edges are the driver waveform's at the slew. The window holds the whole edge and twice the
    shipped tables' delay plus transition, and the step follows the quickest output edge that the shipped
    tables expect, over the run's pins. The edges start at t = 0, right from the operating point, and the
    transient runs TAIL_TIME past the window.
    """

    def __init__(self, cell, pins, slew, load, window_scale=1, step_scale=1):
        header = cell.header
        self.slew, self.load = slew, load
        self.currents = (slew, load) in getattr(cell, "current_points", ())
        # each edge of the driver waveform, scaled so that its time between the slew thresholds is the slew
        self.edges = waveform.edges(header, slew * header.time_unit * header.slew_derate)
        self.duration = {edge: points[-1][0] for edge, points in self.edges.items()}
        settle = max(cell.shipped_settle(pin, slew, load) for pin in pins)
        self.window = window_scale * (max(self.duration.values()) + SETTLE_FACTOR * settle)
        self.start = 0.0
        self.stop = self.window
        self.end = self.stop + TAIL_TIME

        # The input edges are straight between their points, so their crossings need no step of their own,
        # and ngspice lands on their corners as breakpoints.
        edge = min(min(cell.shipped_transitions(pin, slew, load)) for pin in pins)
        self.max_step = step_scale * step_for_edge(edge)

        # a sampled current rings under the trapezoid rule where a step spans much of the edge
        if self.currents:
            self.max_step = min(self.max_step, step_scale * edge / CURRENT_STEPS_PER_EDGE)
        self.time_steps = self.end / self.max_step

    @property
    def point(self):
        return self.slew, self.load

    def reference_time(self, edge, header):
        """When the input edge crosses its delay threshold."""
        share = header.input_rise if edge == "rise" else 1.0 - header.input_fall
        return waveform.time_at(self.edges[edge], share)

    def wave(self, edge, vdd):
        """The input edge from the operating point's level, which holds at the other rail after its last point."""
        low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        return " ".join(f"{spice_number(time)} {spice_number(volts)}"
                        for time, volts in waveform.volts(self.edges[edge], low, high))


class TransitionRun:
    """Points of one cell and corner in one ngspice process, each point a transient of its own.

    The run holds two instances for every side state, one on a rising source and one on a falling
    source. Both start from the DC operating point and make their one edge, so no edge carries the
    charge that an earlier edge left on a stack node. Before each transient the control block sets
    both input edges and every load with alter, so the circuit is parsed once.
    """

    def __init__(self, cell, points, states=None, window_scale=1, step_scale=1):
        self.cell = cell
        self.states = list(states or cell.all_states())
        self.window_scale, self.step_scale = window_scale, step_scale
        self.pins = list(dict.fromkeys(state.pin for state in self.states))
        self.points = [Transient(cell, self.pins, slew, load, window_scale, step_scale) for slew, load in points]
        if not self.points or len({point.point for point in self.points}) != len(self.points):
            raise ValueError(f"{cell.name}: a run needs points, each once: {list(points)}")
        self.cost = self.instances * sum(point.time_steps for point in self.points)

        # The trapezoid rule rings in the sampled current after a ramp far quicker than the step, as the
        # CCS grid's first row makes into a large load, so such a run integrates by Gear's method. Its
        # measures never go into the timing tables, whose runs keep the trapezoid rule.
        grid = getattr(cell, "index_1", None)
        below = [point.slew < grid[0] for point in self.points] if grid else [False]
        if any(below) and not all(below):
            raise ValueError(f"{cell.name}: a run mixes points below the timing grid with points on it")
        integration = " method=gear" if all(below) else ""

        corner = cell.corner
        self.deck = spice.render(
            "transition",
            cell=cell.name, pins=" ".join(self.pins), count=len(self.points), corner=corner.name,
            models=cell.kit.models, section=corner.section, cells=cell.kit.cell_netlist, integration=integration,
            temp=spice_number(corner.temp), vdd=spice_number(corner.vdd),
            instances="\n".join(self._instance(k, edge, state)
                                for k, state in enumerate(self.states) for edge in EDGES),
            points="\n".join(self._control(n, point) for n, point in enumerate(self.points)),
            done=spice.DONE_MARK,
        )
        self.run = spice.Run(self.deck, cell.kit, root=cell.spice_root)

    @property
    def instances(self):
        return 2 * len(self.states)

    @property
    def instance_transients(self):
        return self.instances * len(self.points)

    def retry(self, point):
        """A run of the one point with its window doubled and its step kept."""
        return TransitionRun(self.cell, [point], self.states, window_scale=2 * self.window_scale,
                             step_scale=self.step_scale)

    def describe(self, point):
        slew, load = point
        return f"{self.cell.name} at {self.cell.corner.name}, slew {slew:g} load {load:g}"

    def output_edge(self, state, input_edge):
        if state.output_rises_with_input():
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def _instance(self, k, edge, state):
        cell, name = self.cell, f"{k}{edge[0]}"
        nets = {cell.function.output: f"out{name}", state.pin: f"in{name}", "VDD": f"vdd{name}", "VSS": "0"}
        for pin, value in state.values:
            nets[pin] = "vdd" if value else "0"
        ports = " ".join(nets[port] for port in cell.kit.ports(cell.name))
        return (f"vsin{name} in_{edge} in{name} 0\nvsdd{name} vdd vdd{name} 0\n"
                f"x{name} {ports} {cell.name}\nvso{name} out{name} load{name} 0\ncload{name} load{name} 0 0")

    def _control(self, n, point):
        vdd = self.cell.corner.vdd
        farads = spice_number(point.load * self.cell.header.capacitance_unit)
        lines = [f"echo {POINT_MARK} {n}",
                 f"alter @vrise[pwl] = [ {point.wave('rise', vdd)} ]",
                 f"alter @vfall[pwl] = [ {point.wave('fall', vdd)} ]"]
        lines += [f"alter cload{k}{edge[0]} = {farads}" for k in range(len(self.states)) for edge in EDGES]
        lines.append(f"tran 1p {spice_number(point.end)} 0 {spice_number(point.max_step)}")
        lines += [line for k, state in enumerate(self.states) for edge in EDGES
                  for line in self._measures(n, point, k, edge, state)]

        # a transient that fails then leaves no plot, so its measures fail rather than read the last one
        lines.append("destroy all")
        return "\n".join(lines)

    def _measures(self, n, point, k, edge, state):
        header, vdd = self.cell.header, self.cell.corner.vdd
        name, output = f"{k}{edge[0]}", self.output_edge(state, edge)
        input_level = (header.input_rise if edge == "rise" else header.input_fall) * vdd
        output_level = (header.output_rise if output == "rise" else header.output_fall) * vdd
        if output == "rise":
            first, second = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
        else:
            first, second = header.slew_upper_fall * vdd, header.slew_lower_fall * vdd
        span = f"from={spice_number(point.start)} to={spice_number(point.stop)}"
        currents = []
        if point.currents:
            for j, fraction in enumerate(CURRENT_LEVELS):
                level = spice_number((fraction if output == "rise" else 1.0 - fraction) * vdd)
                # the last crossing, after any bump or glitch before the output's own edge
                currents += [f"meas tran ct{name}_{n}_{j} when v(out{name})={level} {output}=last",
                             f"meas tran ci{name}_{n}_{j} find i(vso{name}) when v(out{name})={level} {output}=last"]
        return currents + [
            f"meas tran d{name}_{n} trig v(in_{edge}) val={spice_number(input_level)} {edge}=1 "
            f"targ v(out{name}) val={spice_number(output_level)} {output}=1",
            f"meas tran s{name}_{n} trig v(out{name}) val={spice_number(first)} {output}=1 "
            f"targ v(out{name}) val={spice_number(second)} {output}=1",
            f"meas tran qi{name}_{n} integ i(vsin{name}) {span}",
            f"meas tran qs{name}_{n} integ i(vsdd{name}) {span}",
            f"meas tran vz{name}_{n} find v(out{name}) at={spice_number(point.start)}",
            f"meas tran vo{name}_{n} find v(out{name}) at={spice_number(point.stop)}",
        ]

    def read(self):
        try:
            text = self.run.text()
        except spice.SpiceError as error:
            raise spice.SpiceError(f"{error}, {self._stopped_in()}") from None
        found = self.parse(text)
        self.setup_seconds, self.transient_seconds = self.seconds(text)
        return found

    def seconds(self, text, folder=None):
        """ngspice's elapsed time to load and parse the circuit, and then over its transients."""
        found = _ELAPSED.findall(text)
        if len(found) != 2 or not all(re.fullmatch(spice.NUMBER, number) for number in found):
            raise spice.SpiceError(f"{folder or self.run.folder}: the log gives {len(found)} elapsed times, "
                                   f"not the two of its set-up and its end")
        setup, end = (float(number) for number in found)
        if not 0 <= setup <= end:
            raise spice.SpiceError(f"{folder or self.run.folder}: elapsed times {setup} and {end} out of order")
        return setup, end - setup

    def _stopped_in(self):
        """The point in which the log of a failed process ends."""
        log = self.run.log
        marks = re.findall(rf"^{POINT_MARK} (\d+)[ \t]*$", log.read_text(errors="replace"), flags=re.M) \
            if log.is_file() else []
        if not marks:
            return "before its first point"
        return f"in point {marks[-1]}, {self.describe(self.points[int(marks[-1])].point)}"

    def parse(self, text, folder=None):
        """Measured of every (side state, slew, load) whose outputs settled, and the points that did not.

        An error in the log, a failed measure of a settled point, a missing or garbled value and a log
        that ends before the last point each fail the whole run, with the point named.
        """
        folder = folder or self.run.folder
        parts = re.split(rf"^{POINT_MARK} (\d+)[ \t]*$", text, flags=re.M)
        spice.parse_log(parts[0], folder, done=None)
        marks, sections = parts[1::2], parts[2::2]
        measured, late = {}, []
        for n, point in enumerate(self.points):
            if n >= len(sections) or marks[n] != str(n):
                raise spice.SpiceError(f"{folder}: {self.describe(point.point)}: the log ends before this point")
            missed = []
            values = spice.parse_log(sections[n], f"{folder}: {self.describe(point.point)}", missed, done=None)
            names = [f"{kind}{k}{edge[0]}_{n}" for k in range(len(self.states)) for edge in EDGES for kind in KINDS]
            if point.currents:
                names += [f"c{kind}{k}{edge[0]}_{n}_{j}" for k in range(len(self.states)) for edge in EDGES
                          for kind in ("t", "i") for j in range(len(CURRENT_LEVELS))]
            absent = [name for name in names if name not in values and name not in missed]
            if absent:
                raise spice.SpiceError(f"{folder}: {self.describe(point.point)}: no value for {', '.join(absent[:5])}")

            # an output that has not crossed its thresholds in the window fails its measures too, and
            # a point of the CCS grid has settled only once its output has crossed the last level
            if self._unsettled(n, values, folder) or any(name.startswith("ct") for name in missed):
                late.append(point.point)
            elif missed:
                raise spice.SpiceError(f"{folder}: {self.describe(point.point)}: measure {', '.join(missed[:5])} "
                                       f"failed in a settled window")
            else:
                measured.update(self._measured(n, point, values, folder))
        if len(sections) > len(self.points) or spice.DONE_MARK not in sections[-1]:
            raise spice.SpiceError(f"{folder}: {self.describe(self.points[-1].point)}: the log ends before "
                                   f"{spice.DONE_MARK}")
        return measured, late

    def _unsettled(self, n, values, folder):
        vdd = self.cell.corner.vdd
        for k, state in enumerate(self.states):
            for edge in EDGES:
                name = f"vo{k}{edge[0]}_{n}"
                if name not in values:
                    raise spice.SpiceError(f"{folder}: {self.describe(self.points[n].point)}: "
                                           f"no output level {name}")
                rail = vdd if self.output_edge(state, edge) == "rise" else 0.0
                if abs(values[name] - rail) > SETTLE_FRACTION * vdd:
                    return True
        return False

    def _measured(self, n, point, values, folder):
        derate = self.cell.header.slew_derate
        result = {}
        for k, state in enumerate(self.states):
            by_output = {self.output_edge(state, edge): f"{k}{edge[0]}" for edge in EDGES}
            rising, falling = by_output["rise"], by_output["fall"]
            result[(state, point.slew, point.load)] = Measured(
                delay_rise=values[f"d{rising}_{n}"], delay_fall=values[f"d{falling}_{n}"],
                slew_rise=values[f"s{rising}_{n}"] / derate, slew_fall=values[f"s{falling}_{n}"] / derate,
                charge_input_rise=values[f"qi{k}r_{n}"], charge_input_fall=-values[f"qi{k}f_{n}"],
                supply_rise=values[f"qs{rising}_{n}"], supply_fall=values[f"qs{falling}_{n}"],
                swing_rise=values[f"vo{rising}_{n}"] - values[f"vz{rising}_{n}"], window=point.window,
                **({"current_rise": self._vector(n, point, k, rising, values, folder),
                    "current_fall": self._vector(n, point, k, falling, values, folder)} if point.currents else {}),
            )
        return result

    def _vector(self, n, point, k, name, values, folder):
        """The output current of instance name at the CURRENT_LEVELS, which must start at its rail, run
        forward in time and keep the driving sign throughout, since OpenSTA builds its waveform from it."""
        vdd = self.cell.corner.vdd
        edge = EDGES[0] if name.endswith("r") else EDGES[1]
        output = self.output_edge(self.states[k], edge)
        rail = 0.0 if output == "rise" else vdd
        where = f"{folder}: {self.describe(point.point)}: instance {name}"
        if abs(values[f"vz{name}_{n}"] - rail) > 0.5 * CURRENT_LEVELS[0] * vdd:
            raise spice.SpiceError(f"{where} starts at {values[f'vz{name}_{n}']:.6g} V, off its rail {rail:g} V")
        times = [values[f"ct{name}_{n}_{j}"] for j in range(len(CURRENT_LEVELS))]
        currents = [values[f"ci{name}_{n}_{j}"] for j in range(len(CURRENT_LEVELS))]
        sign = 1.0 if output == "rise" else -1.0

        # Under a slow input the output's last levels are reached as the input ends its edge, with a
        # current at the solver's noise, so the vector ends where the current has decayed to
        # SETTLED_CURRENT of its peak; OpenSTA takes its last sample as the far rail.
        peak = max(sign * current for current in currents)
        while len(times) > MIN_CURRENT_SAMPLES and sign * currents[-1] < SETTLED_CURRENT * peak:
            times.pop()
            currents.pop()
        if any(b <= a for a, b in zip(times, times[1:])) or any(sign * current <= 0 for current in currents):
            raise spice.SpiceError(f"{where}: its output current is not one {output} edge at the CCS levels")
        return Vector(point.reference_time(edge, self.cell.header), tuple(times), tuple(currents))


def state_groups(states, most=STATES_PER_RUN):
    """The side states in order, cut into as few runs' worth as hold at most `most` each, of sizes
    that differ by one at most."""
    states = list(states)
    count = max(1, math.ceil(len(states) / most))
    size, extra = divmod(len(states), count)
    groups, start = [], 0
    for k in range(count):
        end = start + size + (1 if k < extra else 0)
        groups.append(states[start:end])
        start = end
    return groups


def cut(cell, points, states=None, run_cost=RUN_COST):
    """Runs that hold every point for every side state, longest first.

    The states are cut into groups of at most STATES_PER_RUN, and each group's points into runs of
    about run_cost each, with about equal costs.
    """
    runs = [run for group in state_groups(states or cell.all_states())
            for run in _cut_points(cell, points, group, run_cost)]
    return sorted(runs, key=lambda run: -run.cost)


def _cut_points(cell, points, states, run_cost):
    """Runs of one group of states, of about run_cost each, that hold the points between them.

    The points are sorted by cost before they are dealt, each to the run that costs least so far, so
    the runs are the same in whatever order the points come.
    """
    states = list(states)
    pins = list(dict.fromkeys(state.pin for state in states))
    costs = {point: 2 * len(states) * Transient(cell, pins, *point).time_steps for point in dict.fromkeys(points)}
    order = sorted(costs, key=lambda point: (-costs[point], point))
    count = min(len(order), max(1, math.ceil(sum(costs.values()) / run_cost)))
    shares, totals = [[] for _ in range(count)], [0.0] * count
    for point in order:
        least = min(range(count), key=lambda i: (totals[i], i))
        shares[least].append(point)
        totals[least] += costs[point]
    return [TransitionRun(cell, share, states) for share in shares if share]


class LeakageRun:
    """Operating points of the cell in every input state, with the supply's current and that of
    each input held high."""

    instance_transients = 0
    cost = 0.0
    # an operating point's deck carries no rusage, so its time is not counted
    setup_seconds = transient_seconds = 0.0

    def __init__(self, cell):
        self.cell = cell
        self.states = cell.function.input_states()
        instances, measures = [], []
        for k, state in enumerate(self.states):
            nets = {cell.function.output: f"out{k}", "VDD": f"vdd{k}", "VSS": "0"}
            for pin, value in state.items():
                nets[pin] = f"in{k}{pin}"
                instances.append(f"vsin{k}{pin} {'vdd' if value else '0'} in{k}{pin} 0")
            instances.append(f"vsdd{k} vdd vdd{k} 0")
            instances.append(f"x{k} {' '.join(nets[port] for port in cell.kit.ports(cell.name))} {cell.name}")
            high = [pin for pin, value in state.items() if value]
            total = " + ".join([f"i(vsdd{k})"] + [f"i(vsin{k}{pin})" for pin in high])
            measures += [f"let is{k} = i(vsdd{k})", f"let il{k} = {total}", f"print is{k} il{k}"]
        corner = cell.corner
        self.deck = spice.render(
            "leakage", cell=cell.name, corner=corner.name, models=cell.kit.models, section=corner.section,
            cells=cell.kit.cell_netlist, temp=spice_number(corner.temp), vdd=spice_number(corner.vdd),
            instances="\n".join(instances), measures="\n".join(measures), done=spice.DONE_MARK)
        expect = [f"{kind}{k}" for kind in ("is", "il") for k in range(len(self.states))]
        self.run = spice.Run(self.deck, cell.kit, root=cell.spice_root, expect=expect)

    def read(self):
        """The run's values, and no unsettled point, as an operating point has no window."""
        return self.run.execute(), []

    def leakage(self, values):
        """Leakage power of every state, with its when, and the supply's current keyed by the state."""
        groups, supply = [], {}
        for k, state in enumerate(self.states):
            watts = self.cell.corner.vdd * values[f"il{k}"]
            if watts <= 0:
                raise spice.SpiceError(f"{self.run.folder}: leakage of state {k} is {watts} W")
            when = "&".join(pin if value else f"!{pin}" for pin, value in state.items())
            groups.append(model.Leakage(when, watts / self.cell.header.leakage_power_unit))
            supply[tuple(sorted(state.items()))] = values[f"is{k}"]
        return groups, supply


@dataclass
class Stats:
    runs: int = 0
    simulated: int = 0
    instances: int = 0
    instances_simulated: int = 0
    instance_steps: float = 0.0  # instances times stop time over maximum step, summed over the runs
    setup_seconds: float = 0.0  # ngspice's elapsed time to load and parse, from the transition runs' logs
    transient_seconds: float = 0.0  # and over their transients

    def add(self, plans):
        for plan in plans:
            self.runs += 1
            self.instances += plan.instance_transients
            self.instance_steps += plan.cost
            if not plan.run.cached():
                self.simulated += 1
                self.instances_simulated += plan.instance_transients

    def time(self, plan):
        """Add a read transition run's set-up and transient seconds, as its log gives them."""
        self.setup_seconds += plan.setup_seconds
        self.transient_seconds += plan.transient_seconds


def execute(plans, jobs, stats):
    """What each plan read, in order; see execute_all."""
    return execute_all([(plans, stats)], jobs)[0]


def execute_all(batches, jobs):
    """What each plan of each (plans, stats) batch read, by batch and in order, all batches' runs in
    one pool, longest first.

    A point whose outputs had not settled is run again, in a run of its own with its window doubled,
    at most WINDOW_DOUBLINGS times. A transition run gives a dict of Measured by (side state, slew,
    load), which holds the values of its retried points too, each from the window in which it settled.
    """
    found = [[None] * len(plans) for plans, _ in batches]
    pending = [(b, i, plan) for b, (plans, _) in enumerate(batches) for i, plan in enumerate(plans)]
    for doubling in range(WINDOW_DOUBLINGS + 1):
        for b, (_, stats) in enumerate(batches):
            stats.add(plan for c, _, plan in pending if c == b)
        order = sorted(pending, key=lambda item: -item[2].cost)
        spice.simulate_all([plan.run for _, _, plan in order], jobs=jobs)
        late = []
        for b, i, plan in pending:
            values, unsettled = plan.read()
            batches[b][1].time(plan)
            found[b][i] = values if found[b][i] is None else {**found[b][i], **values}
            late += [(b, i, plan, point) for point in unsettled]
        if not late:
            return found
        if doubling == WINDOW_DOUBLINGS:
            _, _, plan, point = late[0]
            raise spice.SpiceError(f"{plan.run.folder}: {plan.describe(point)}: output not settled after "
                                   f"{WINDOW_DOUBLINGS} window doublings")
        pending = [(b, i, plan.retry(point)) for b, i, plan, point in late]
    return found
