"""ngspice runs of the paths: the deck, with the same R and C as the SPEF, and each pin's crossings."""

from lirac import spice
from lirac.cells import waveform
from lirac.cells.transition import SETTLE_FRACTION, spice_number, step_for_edge
from lirac.load import LOAD_OUTPUT
from lirac.paths.timing import EDGES

LEAD_TIME = 20e-12
SETTLE_FACTOR = 2.0
DOUBLINGS = 3


def estimate(reports):
    """Longest in-to-out delay and the longest and shortest slew on the path, in seconds, from the
    gated OpenSTA reports of both input edges (pin -> (arrival, slew))."""
    slews = [slew for report in reports for pin, (_, slew) in report.items() if pin != "in"]
    return max(report["out"][0] for report in reports), max(slews), min(slews)


def spice_node(name):
    return name.replace("/", "_").replace(":", "_").replace(".", "_")


def edge_measures(name, node, header, vdd, driver, levels_at):
    """Both crossings and both 20-80% slews of a node, at the header's thresholds (the output ones
    at a driver pin), and its level at each time of levels_at, as windows a and b."""
    rise = (header.output_rise if driver else header.input_rise) * vdd
    fall = (header.output_fall if driver else header.input_fall) * vdd
    lines = [f"meas tran t{name}r when v({node})={spice_number(rise)} rise=1",
             f"meas tran t{name}f when v({node})={spice_number(fall)} fall=1",
             f"meas tran s{name}r trig v({node}) val={spice_number(header.slew_lower_rise * vdd)} rise=1 "
             f"targ v({node}) val={spice_number(header.slew_upper_rise * vdd)} rise=1",
             f"meas tran s{name}f trig v({node}) val={spice_number(header.slew_upper_fall * vdd)} fall=1 "
             f"targ v({node}) val={spice_number(header.slew_lower_fall * vdd)} fall=1"]
    for window, at in zip("ab", levels_at):
        lines.append(f"meas tran v{name}{window} find v({node}) at={spice_number(at)}")
    return lines


def run_name(path_name, first):
    return f"{path_name}.{first}"


class PathRun:
    """One path at one corner, from the DC operating point: in makes the first edge, the path settles,
    and in makes the opposite edge.

    Each pin of the path makes exactly one rise and one fall in the run, so every pin's rising and
    falling crossings are measured and the deck holds no expectation of which edge a pin makes first.
    The load inverters' inputs are measured too, for the wire-estimate report.
    """

    def __init__(self, path, trees, kit, corner, header, estimate, first, window_scale=1, step_scale=1.0,
                 spice_root="build/spice"):
        if first not in EDGES:
            raise ValueError(f"{path.name}: the first edge of in must be rise or fall, not {first!r}")
        self.path = path
        self.first = first
        self.kit = kit
        self.corner = corner
        self.header = header
        vdd = corner.vdd
        self.pins = path.pins()
        self.points = self.pins + [f"{tap.instance}/{tap.pin}" for net in path.nets for tap in net.sinks[1:]]

        # estimate: (longest in-to-out delay, longest and shortest slew on the path), in seconds
        delay, slowest, quickest = estimate
        unit = header.time_unit * header.slew_derate
        # in makes each edge of the driver waveform that the written Liberty declares, as signoff drives a cell
        self.edges = waveform.edges(header, path.input_slew * unit)
        duration = max(points[-1][0] for points in self.edges.values())
        self.window = window_scale * (duration + SETTLE_FACTOR * (delay + slowest))
        self.start = LEAD_TIME
        self.middle = self.start + self.window
        self.stop = self.middle + self.window
        self.max_step = step_for_edge(quickest) * step_scale

        # in, from its level before the first edge
        before, after = (0, vdd) if first == "rise" else (vdd, 0)
        back = "fall" if first == "rise" else "rise"
        wave = [(0, before), (self.start, before)]
        wave += waveform.volts(self.edges[first][1:], before, after, self.start)
        wave.append((self.middle, after))
        wave += waveform.volts(self.edges[back][1:], after, before, self.middle)
        wave.append((self.stop, before))
        self.nodes = self._nodes(trees)
        self.deck = spice.render(
            "path", path=path.name, first=first, corner=corner.name,
            slew_ns=spice_number(path.input_slew * unit * 1e9), models=kit.models, section=corner.section,
            cells=kit.cell_netlist, temp=spice_number(corner.temp),
            vdd=spice_number(vdd), input_wave=" ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in wave),
            sides="\n".join(f"vside_{port} {port} 0 {'{vdd}' if value else 0}" for port, value in path.side_ports()),
            instances="\n".join(self._instances()), nets="\n".join(self._nets(trees)),
            load=spice_number(path.load * header.capacitance_unit),
            stop=spice_number(self.stop + LEAD_TIME), max_step=spice_number(self.max_step),
            measures="\n".join(self._measures()), done=spice.DONE_MARK)
        self.run = spice.Run(self.deck, kit, root=spice_root, expect=self.expected())

    @property
    def name(self):
        return run_name(self.path.name, self.first)

    def _nodes(self, trees):
        """SPICE node of every RC node, keyed by (net, node); pins take their pin's name."""
        nodes = {}
        for net, tree in zip(self.path.nets, trees):
            for node in tree.graph:
                if node == tree.root:
                    nodes[(net.name, node)] = spice_node(f"{net.driver.instance}/{net.driver.pin}")
                elif node in tree.sinks:
                    nodes[(net.name, node)] = spice_node(tree.sinks[node].name)
                else:
                    nodes[(net.name, node)] = spice_node(f"{net.name}_{node}")
        return nodes

    def _instances(self):
        lines = []
        for k, stage in enumerate(self.path.stages):
            nets = {stage.pin: "in" if k == 0 else spice_node(f"{stage.instance}/{stage.pin}"),
                    stage.output: spice_node(f"{stage.instance}/{stage.output}"), "VDD": "vdd", "VSS": "0"}
            nets.update({pin: f"{stage.instance}_{pin}" for pin, _ in stage.sides})
            lines.append(f"x{stage.instance} {' '.join(nets[port] for port in self.kit.ports(stage.cell))} {stage.cell}")
        for net in self.path.nets:
            for tap in net.sinks[1:]:
                nets = {tap.pin: spice_node(f"{tap.instance}/{tap.pin}"), LOAD_OUTPUT: f"{tap.instance}_{LOAD_OUTPUT}",
                        "VDD": "vdd", "VSS": "0"}
                lines.append(f"x{tap.instance} {' '.join(nets[port] for port in self.kit.ports(tap.cell))} {tap.cell}")
        return lines

    def _nets(self, trees):
        lines = []
        for net, tree in zip(self.path.nets, trees):
            for k, (parent, child, ohms) in enumerate(tree.resistors(), start=1):
                lines.append(f"r_{net.name}_{k} {self.nodes[(net.name, parent)]} {self.nodes[(net.name, child)]} "
                             f"{spice_number(ohms)}")
            for k, (node, farads) in enumerate(tree.capacitors(), start=1):
                lines.append(f"c_{net.name}_{k} {self.nodes[(net.name, node)]} 0 {spice_number(farads)}")
        return lines

    def _measures(self):
        header, vdd = self.header, self.corner.vdd
        lines = []
        for k, pin in enumerate(self.points):
            driver = k % 2 == 0 and 0 < k < len(self.pins) - 1
            lines += edge_measures(k, "in" if k == 1 else spice_node(pin), header, vdd, driver,
                                   (self.middle, self.stop))
        return lines

    def expected(self):
        return [f"{kind}{k}{edge}" for k in range(len(self.points)) for kind in "ts" for edge in "rf"] + \
               [f"v{k}{window}" for k in range(len(self.points)) for window in "ab"]

    @property
    def cost(self):
        """Time points at the maximum step times cell instances, to start the longest runs first."""
        instances = len(self.path.stages) + sum(len(net.sinks) - 1 for net in self.path.nets)
        return self.stop / self.max_step * instances

    def unsettled(self, values, missed):
        """Pins that missed a crossing or had not reached a rail when the input turned or the run ended."""
        vdd = self.corner.vdd
        late = {name for name in missed}
        for k, pin in enumerate(self.points):
            for window in "ab":
                level = values.get(f"v{k}{window}")
                if level is None:
                    raise spice.SpiceError(f"{self.run.folder}: no level v{k}{window} at {pin}")
                if min(abs(level), abs(level - vdd)) > SETTLE_FRACTION * vdd:
                    late.add(f"v{k}{window}")
        return sorted(late)

    def crossings(self, values):
        """Time of every pin's rising and falling crossing, and its 20-80% slew, in seconds."""
        derate = self.header.slew_derate
        return {pin: {"rise": values[f"t{k}r"], "fall": values[f"t{k}f"],
                      "slew_rise": values[f"s{k}r"] / derate, "slew_fall": values[f"s{k}f"] / derate}
                for k, pin in enumerate(self.points)}


def simulate(items, make_run, jobs=2, counts=None):
    """Crossings of the run that make_run(item, scale) makes of every item, keyed by the run's name,
    as (run, crossings); a window too short for its edges is doubled, at most DOUBLINGS times.

    counts, where given, gets the number of runs and of those not found in the cache.
    """
    counts = {} if counts is None else counts
    counts.update(runs=0, simulated=0)
    pending = {}
    for item in items:
        run = make_run(item, 1)
        if run.name in pending:
            raise ValueError(f"two runs are named {run.name}")
        pending[run.name] = (item, run)
    scale = {name: 1 for name in pending}
    results = {}
    for doubling in range(DOUBLINGS + 1):
        # longest first, so that the pool does not wait on one long run at the end
        names = sorted(pending, key=lambda name: -pending[name][1].cost)
        counts["runs"] += len(names)
        counts["simulated"] += sum(not pending[name][1].run.cached() for name in names)
        outcomes = spice.run_all([pending[name][1].run for name in names], jobs=jobs, label="paths",
                                 with_missed=True)
        retry = {}
        for name, (values, missed) in zip(names, outcomes):
            item, run = pending[name]
            late = run.unsettled(values, missed)
            if not late:
                results[name] = (run, run.crossings(values))
                continue
            if doubling == DOUBLINGS:
                raise spice.SpiceError(f"{run.run.folder}: {name} had not settled after {DOUBLINGS} doublings "
                                       f"of its window ({', '.join(late[:4])})")
            scale[name] *= 2
            retry[name] = (item, make_run(item, scale[name]))
        pending = retry
        if not pending:
            break
    return results


def simulate_paths(paths, make_run, jobs=2, counts=None):
    """Both runs of every path, one from each edge of in: {path name: {first edge: (PathRun, crossings)}}.

    make_run(path, first, scale) makes the run.
    """
    found = simulate([(path, first) for path in paths for first in EDGES],
                     lambda item, scale: make_run(*item, scale), jobs, counts)
    return {path.name: {first: found[run_name(path.name, first)] for first in EDGES} for path in paths}


def pin_crossings(runs, where):
    """Every pin's rising crossing and slew from the run in which that pin rises first, and its falling
    ones from the run in which it falls first, out of runs {first edge of in: crossings}.

    A pin that is missing from a run, or that makes the same edge first in both runs, raises.
    """
    keys = {edge: (edge, f"slew_{edge}") for edge in EDGES}
    found = {}
    for pin in sorted({pin for crossings in runs.values() for pin in crossings}):
        chosen = {edge: [] for edge in EDGES}
        for first, crossings in runs.items():
            times = crossings.get(pin, {})
            if any(times.get(key) is None for edge in EDGES for key in keys[edge]):
                raise spice.SpiceError(f"{where}: the run from in {first} has no crossing at {pin}")
            chosen["rise" if times["rise"] < times["fall"] else "fall"].append(times)
        for edge, times in chosen.items():
            if len(times) != 1:
                raise spice.SpiceError(f"{where}: {pin} makes its {edge} first in {len(times)} runs, "
                                       f"not in exactly one")
        found[pin] = {key: chosen[edge][0][key] for edge in EDGES for key in keys[edge]}
    return found
