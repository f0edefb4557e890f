"""ngspice runs of one cell: transitions, each edge from its own DC operating point, and leakage."""

import math
from dataclasses import dataclass

from lirac import spice
from lirac.cells import model

SETTLE_FRACTION = 0.01
WINDOW_DOUBLINGS = 3
LEAD_TIME = 20e-12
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


@dataclass(frozen=True)
class Point:
    """What the two instances of one side state measured at one slew and load, in SI units.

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


class TransitionRun:
    """One input slew driving two instances of the cell for every (side state, load).

    One instance sees a rising input and the other a falling one. Both start from the DC operating
    point at t = 0 and make their one edge at LEAD_TIME, so no edge carries the charge that an earlier
    edge left on a stack node.
    """

    def __init__(self, cell, slew, instances, window_scale=1, max_step=None):
        self.cell = cell
        self.slew = slew
        self.instances = list(instances)
        self.window_scale = window_scale
        self.pins = list(dict.fromkeys(state.pin for state, _ in self.instances))
        self.loads = sorted({load for _, load in self.instances})
        header, corner = cell.header, cell.corner
        vdd = corner.vdd

        self.ramp = {
            "rise": slew * header.time_unit * header.slew_derate / (header.slew_upper_rise - header.slew_lower_rise),
            "fall": slew * header.time_unit * header.slew_derate / (header.slew_upper_fall - header.slew_lower_fall),
        }
        settle = max(cell.shipped_settle(state.pin, slew, load) for state, load in self.instances)
        self.window = window_scale * (max(self.ramp.values()) + SETTLE_FACTOR * settle)
        self.start = LEAD_TIME
        self.stop = self.start + self.window

        # The input ramps are straight, so their crossings need no step of their own, and ngspice
        # lands on their corners as breakpoints. The step follows the quickest output edge.
        edge = min(min(cell.shipped_transitions(state.pin, slew, load)) for state, load in self.instances)
        self.max_step = step_for_edge(edge) if max_step is None else max_step
        self.cost = 2 * len(self.instances) * (self.stop + LEAD_TIME) / self.max_step

        waves = {"rise": [(0, 0), (self.start, 0), (self.start + self.ramp["rise"], vdd), (self.stop, vdd)],
                 "fall": [(0, vdd), (self.start, vdd), (self.start + self.ramp["fall"], 0), (self.stop, 0)]}
        self.deck = spice.render(
            "transition",
            cell=cell.name, pins=" ".join(self.pins), slew_ns=spice_number(slew * header.time_unit * 1e9),
            corner=corner.name, models=cell.kit.models, section=corner.section, cells=cell.kit.cell_netlist,
            temp=spice_number(corner.temp), vdd=spice_number(vdd),
            rise_wave=" ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in waves["rise"]),
            fall_wave=" ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in waves["fall"]),
            instances="\n".join(self._instance(k, edge, state, load)
                                for k, (state, load) in enumerate(self.instances) for edge in EDGES),
            stop=spice_number(self.stop + LEAD_TIME), start=0, max_step=spice_number(self.max_step),
            measures="\n".join(self._measures(k, edge, state)
                               for k, (state, _) in enumerate(self.instances) for edge in EDGES),
            done=spice.DONE_MARK,
        )
        self.run = spice.Run(self.deck, cell.kit, root=cell.spice_root, expect=self.expected())

    @property
    def transients(self):
        return 2 * len(self.instances)

    def retry(self):
        """The same run with its window doubled and its step kept."""
        return TransitionRun(self.cell, self.slew, self.instances, window_scale=2 * self.window_scale,
                             max_step=self.max_step)

    def output_edge(self, state, input_edge):
        if state.output_rises_with_input():
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def _instance(self, k, edge, state, load):
        cell, name = self.cell, f"{k}{edge[0]}"
        nets = {cell.function.output: f"out{name}", state.pin: f"in{name}", "VDD": f"vdd{name}", "VSS": "0"}
        for pin, value in state.values:
            nets[pin] = "vdd" if value else "0"
        ports = " ".join(nets[port] for port in cell.kit.ports(cell.name))
        farads = load * cell.header.capacitance_unit
        return (f"vsin{name} in_{edge} in{name} 0\nvsdd{name} vdd vdd{name} 0\n"
                f"x{name} {ports} {cell.name}\ncload{name} out{name} 0 {spice_number(farads)}")

    def _measures(self, k, edge, state):
        header, vdd = self.cell.header, self.cell.corner.vdd
        name, output = f"{k}{edge[0]}", self.output_edge(state, edge)
        input_level = (header.input_rise if edge == "rise" else header.input_fall) * vdd
        output_level = (header.output_rise if output == "rise" else header.output_fall) * vdd
        if output == "rise":
            first, second = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
        else:
            first, second = header.slew_upper_fall * vdd, header.slew_lower_fall * vdd
        span = f"from={spice_number(self.start)} to={spice_number(self.stop)}"
        return "\n".join([
            f"meas tran d{name} trig v(in_{edge}) val={spice_number(input_level)} {edge}=1 "
            f"targ v(out{name}) val={spice_number(output_level)} {output}=1",
            f"meas tran s{name} trig v(out{name}) val={spice_number(first)} {output}=1 "
            f"targ v(out{name}) val={spice_number(second)} {output}=1",
            f"meas tran qi{name} integ i(vsin{name}) {span}",
            f"meas tran qs{name} integ i(vsdd{name}) {span}",
            f"meas tran vz{name} find v(out{name}) at={spice_number(self.start)}",
            f"meas tran vo{name} find v(out{name}) at={spice_number(self.stop)}",
        ])

    def expected(self):
        return [f"{kind}{k}{edge[0]}" for k in range(len(self.instances)) for edge in EDGES
                for kind in ("d", "s", "qi", "qs", "vz", "vo")]

    def unsettled(self, values):
        """(side state, load, input edge) of every instance whose output had not reached its rail by the end."""
        vdd = self.cell.corner.vdd
        late = []
        for k, (state, load) in enumerate(self.instances):
            for edge in EDGES:
                name = f"vo{k}{edge[0]}"
                if name not in values:
                    raise spice.SpiceError(f"{self.run.folder}: no output level {name}")
                rail = vdd if self.output_edge(state, edge) == "rise" else 0.0
                if abs(values[name] - rail) > SETTLE_FRACTION * vdd:
                    late.append((state.when, load, edge))
        return late

    def points(self, values):
        """Point of every (side state, load)."""
        derate = self.cell.header.slew_derate
        result = {}
        for k, (state, load) in enumerate(self.instances):
            by_output = {self.output_edge(state, edge): f"{k}{edge[0]}" for edge in EDGES}
            rising, falling = by_output["rise"], by_output["fall"]
            result[(state, load)] = Point(
                delay_rise=values[f"d{rising}"], delay_fall=values[f"d{falling}"],
                slew_rise=values[f"s{rising}"] / derate, slew_fall=values[f"s{falling}"] / derate,
                charge_input_rise=values[f"qi{k}r"], charge_input_fall=-values[f"qi{k}f"],
                supply_rise=values[f"qs{rising}"], supply_fall=values[f"qs{falling}"],
                swing_rise=values[f"vo{rising}"] - values[f"vz{rising}"], window=self.window,
            )
        return result


class LeakageRun:
    """Operating points of the cell in every input state, with the supply's current and that of
    each input held high."""

    transients = 0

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

    def unsettled(self, values):
        return []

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

    def add(self, plans):
        for plan in plans:
            self.runs += 1
            self.instances += plan.transients
            if not plan.run.cached():
                self.simulated += 1
                self.instances_simulated += plan.transients


def execute(plans, jobs, stats):
    """(plan, values) of every plan, in order, doubling the window of a run whose outputs have not settled.

    The plan given back is the one whose run settled, so its window is the one the values belong to.
    """
    done = list(zip(plans, [None] * len(plans)))
    pending = list(range(len(plans)))
    for doubling in range(WINDOW_DOUBLINGS + 1):
        stats.add([done[i][0] for i in pending])
        outputs = spice.run_all([done[i][0].run for i in pending], jobs=jobs, with_missed=True)
        late = []
        for i, (values, missed) in zip(pending, outputs):
            plan = done[i][0]

            # an output that has not crossed its thresholds in the window fails its measures too
            if plan.unsettled(values):
                late.append(i)
            elif missed:
                raise spice.SpiceError(f"{plan.run.folder}: measure {', '.join(missed[:5])} failed "
                                       f"in a settled window")
            else:
                done[i] = (plan, values)
        if not late:
            return done
        if doubling == WINDOW_DOUBLINGS:
            plan = done[late[0]][0]
            raise spice.SpiceError(f"{plan.run.folder}: {plan.cell.name} output not settled after "
                                   f"{WINDOW_DOUBLINGS} window doublings")
        for i in late:
            done[i] = (done[i][0].retry(), None)
        pending = late
    return done
