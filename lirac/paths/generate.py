"""The seeded path set: stages drawn from the cells, and an RC net after every stage."""

import math
import pathlib
import re
import tomllib
from dataclasses import dataclass

import numpy as np

from lirac.load import LOAD_CELL, LOAD_PIN
from lirac.wire import tree as rc


class GenerationError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    sides: tuple  # ((pin, 0 or 1), ...)
    sense: str  # positive_unate or negative_unate under these sides


@dataclass(frozen=True)
class Tap:
    instance: str  # "" for the port out
    pin: str
    cell: str  # "" for the port


@dataclass(frozen=True)
class Net:
    """A net's drawn geometry; the RC tree is built from it, so every view reads the same R and C."""

    name: str
    driver: Tap
    sinks: tuple  # the path's own sink first, then load inverters
    layer: rc.Layer
    length_um: float
    section_um: float
    shares: tuple = ()  # trunk and branch lengths of a branched net; empty for a ladder
    taps: tuple = ()  # where the third and fourth branch start

    @property
    def branched(self):
        return bool(self.shares)

    def tree(self, capacitance_of):
        """The RC tree, with each sink's pin capacitance in farads from capacitance_of(tap)."""
        sinks = [rc.Sink(tap.instance, tap.pin, capacitance_of(tap)) for tap in self.sinks]
        if not self.branched:
            return rc.ladder(self.name, self.layer, self.length_um, self.section_um, sinks[0])
        return rc.branched(self.name, self.layer, self.length_um, self.section_um, sinks, self.shares, self.taps)


@dataclass(frozen=True)
class Path:
    name: str
    stages: tuple
    nets: tuple  # nets[k] is driven by stages[k]; the last one ends at the port out
    input_slew: float  # header time unit
    load: float  # header capacitance unit

    def pins(self):
        """Pins from in to out, as OpenSTA names them."""
        names = ["in"]
        for stage in self.stages:
            names += [f"{stage.instance}/{stage.pin}", f"{stage.instance}/{stage.output}"]
        return names + ["out"]

    def side_ports(self):
        return [(f"{stage.instance}_{pin}", value) for stage in self.stages for pin, value in stage.sides]

    def loads(self):
        """Load inverters, as (instance, net driving it)."""
        return [(tap.instance, net.name) for net in self.nets for tap in net.sinks if tap.instance.startswith("l")]

    def cells(self):
        return {stage.cell for stage in self.stages} | ({LOAD_CELL} if self.loads() else set())


def stage_output_edge(stage, input_edge):
    """The edge a stage's output makes when its related pin makes input_edge."""
    if stage.sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def pin_edges(path, input_edge):
    """Edge of every pin of path.pins() when in makes input_edge."""
    edges = [input_edge]
    edge = input_edge
    for stage in path.stages:
        edges.append(edge)
        edge = stage_output_edge(stage, edge)
        edges.append(edge)
    return edges + [edge]


def required_stages(functions):
    """(cell, pin, side state) that the set must hold: every related pin once, and every side
    state of a pin whose states differ in sense (xor2_1 A and B, mux2_1 S)."""
    required = []
    for cell, function in functions.items():
        for pin in function.inputs:
            states = function.side_states(pin)
            if len({state.sense for state in states}) > 1:
                required += [(cell, pin, state) for state in states]
            else:
                required.append((cell, pin, None))
    return required


def log_uniform(rng, least, most):
    return float(math.exp(rng.uniform(math.log(least), math.log(most))))


class Generator:
    """Draws the study's path set; legal(path) returns the reasons a draw is not a legal design."""

    def __init__(self, study, functions, legal):
        if study.paths is None or study.wires is None:
            raise GenerationError(f"{study.path}: the study has no [paths] and [wires] to draw from")
        self.plan = study.paths
        self.wires = study.wires
        self.functions = {cell: functions[cell] for cell in study.cells}
        self.legal = legal
        self.rng = np.random.default_rng(self.plan.seed)

    def generate(self):
        required = required_stages(self.functions)
        order = self.rng.permutation(len(required))
        shares = [[] for _ in range(self.plan.count)]
        for slot, k in enumerate(order):
            shares[slot % self.plan.count].append(required[k])
        most = self.plan.stages[1]
        if max(len(items) for items in shares) > most:
            raise GenerationError(f"{len(required)} required stages do not fit in {self.plan.count} paths "
                                  f"of at most {most} stages")

        paths = []
        for number, items in enumerate(shares):
            name = f"p{number:02d}"
            reasons = []
            for _ in range(self.plan.redraws + 1):
                path = self.draw(name, items)
                reasons = self.legal(path)
                if not reasons:
                    break
            else:
                raise GenerationError(f"path {name}: no legal draw in {self.plan.redraws + 1} tries; "
                                      f"the last was refused for {'; '.join(reasons)}")
            paths.append(path)
        return paths

    def draw(self, name, items):
        rng, plan = self.rng, self.plan
        least, most = plan.stages
        count = max(int(rng.integers(least, most + 1)), len(items))
        slots = dict(zip((int(k) for k in rng.choice(count, size=len(items), replace=False)), items))

        stages = []
        for k in range(count):
            cell, pin, state = slots.get(k, (None, None, None))
            if cell is None:
                cell = str(rng.choice(sorted(self.functions)))
            function = self.functions[cell]
            if pin is None:
                pin = str(rng.choice(list(function.inputs)))
            if state is None:
                states = function.side_states(pin)
                state = states[int(rng.integers(len(states)))]
            stages.append(Stage(f"u{k}", cell, pin, function.output, state.values, state.sense))

        nets = []
        for k, stage in enumerate(stages):
            last = k == count - 1
            own = Tap("", "out", "") if last else Tap(stages[k + 1].instance, stages[k + 1].pin, stages[k + 1].cell)
            branched = rng.random() < plan.branched_share
            extra = int(rng.integers(1, 4)) if branched else 0
            sinks = (own,) + tuple(Tap(f"l{k}_{j}", LOAD_PIN, LOAD_CELL) for j in range(extra))
            layer = self.wires.layers[int(rng.integers(len(self.wires.layers)))]
            length = round(log_uniform(rng, *plan.length_um), 1)
            drawn_shares, taps = (), ()
            if branched:
                drawn_shares = tuple(round(float(v), 4) for v in rng.uniform(0.5, 1.5, size=1 + len(sinks)))
                taps = tuple(int(rng.integers(3 + j)) for j in range(len(sinks) - 2))
            nets.append(Net("out" if last else f"n{k + 1}", Tap(stage.instance, stage.output, stage.cell), sinks,
                            layer, length, self.wires.section_um, drawn_shares, taps))

        slew = round(log_uniform(rng, *plan.input_slew), 4)
        load = round(log_uniform(rng, *plan.load), 5)
        return Path(name, tuple(stages), tuple(nets), slew, load)


# Hand-drawn cases

@dataclass(frozen=True)
class Case:
    """A path drawn by hand in a case file, timed and simulated at each of its corners."""

    file: str
    corners: tuple
    path: Path
    slews: tuple = ()  # cell output pins whose slew the shipped Liberty must give within 10% of ngspice


_CASE_KEYS = {"corner", "corners", "input_slew", "load", "stage", "net", "slews"}
_NET_KEYS = {"layer", "length_um", "shares", "taps"}


def _case_number(file, table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise GenerationError(f"{file}: {where}{key} must be a number above zero, not {value!r}")
    return float(value)


def _case_tables(file, data, key):
    tables = data.get(key)
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise GenerationError(f"{file}: the case needs at least one [[{key}]]")
    return tables


def _case_corners(file, data, study):
    if ("corner" in data) == ("corners" in data):
        raise GenerationError(f"{file}: the case needs exactly one of corner and corners")
    corners = [data["corner"]] if "corner" in data else data["corners"]
    if not isinstance(corners, list) or not corners:
        raise GenerationError(f"{file}: corners must be a list of the study's corners, not {corners!r}")
    for corner in corners:
        if corner not in study.corners:
            raise GenerationError(f"{file}: corner {corner!r} is not one of the study's "
                                  f"{', '.join(study.corners)}")
        if corners.count(corner) > 1:
            raise GenerationError(f"{file}: corner {corner!r} is listed twice")
    return tuple(corners)


def _case_stage(file, number, table, functions):
    where = f"stage {number + 1}: "
    unknown = set(table) - {"cell", "pin", "sides"}
    if unknown:
        raise GenerationError(f"{file}: {where}unknown keys {', '.join(sorted(unknown))}")
    cell = table.get("cell")
    if cell not in functions:
        raise GenerationError(f"{file}: {where}cell {cell!r} is not one of the study's cells")
    function = functions[cell]
    pin = table.get("pin")
    if pin not in function.inputs:
        raise GenerationError(f"{file}: {where}{cell} has no input pin {pin!r}")
    states = function.side_states(pin)
    sides = table.get("sides")
    if sides is None and len(states) == 1:
        state = states[0]
    else:
        found = [state for state in states if isinstance(sides, dict) and dict(state.values) == sides]
        if not found:
            choices = " or ".join("{" + ", ".join(f"{name} = {value}" for name, value in state.values) + "}"
                                  for state in states)
            raise GenerationError(f"{file}: {where}sides of {cell} {pin} must be one of {choices}, not {sides!r}")
        state = found[0]
    return Stage(f"u{number}", cell, pin, function.output, state.values, state.sense)


def _case_branches(file, table, where):
    """The shares and taps of a branched net, as rc.branched takes them; both empty for a ladder."""
    shares = table.get("shares")
    taps = table.get("taps", [])
    if shares is None:
        if "taps" in table:
            raise GenerationError(f"{file}: {where}taps are given without shares")
        return (), ()
    if not isinstance(shares, list) or not 3 <= len(shares) <= 5:
        raise GenerationError(f"{file}: {where}shares must list the trunk and 2 to 4 branches, not {shares!r}")
    for share in shares:
        if isinstance(share, bool) or not isinstance(share, (int, float)) or not share > 0:
            raise GenerationError(f"{file}: {where}every share must be a number above zero, not {share!r}")

    # Branch j + 2 may start at the branch point (0) or at the middle of any earlier branch.
    if not isinstance(taps, list) or len(taps) != len(shares) - 3:
        raise GenerationError(f"{file}: {where}{len(shares)} shares need {len(shares) - 3} taps, not {taps!r}")
    for j, tap in enumerate(taps):
        if isinstance(tap, bool) or not isinstance(tap, int) or not 0 <= tap <= j + 2:
            raise GenerationError(f"{file}: {where}tap {j + 1} must be a whole number from 0 to {j + 2}, "
                                  f"not {tap!r}")
    return tuple(float(share) for share in shares), tuple(taps)


def read_case(file, study, functions):
    """The case in a TOML file: its corners, input slew, load, stages and the net after each stage."""
    try:
        data = tomllib.loads(pathlib.Path(file).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GenerationError(f"{file}: the case cannot be read: {error}") from error
    unknown = set(data) - _CASE_KEYS
    if unknown:
        raise GenerationError(f"{file}: unknown keys {', '.join(sorted(unknown))}")
    name = pathlib.Path(file).stem
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise GenerationError(f"{file}: the file's name {name!r} cannot name a Verilog module")
    corners = _case_corners(file, data, study)
    input_slew = _case_number(file, data, "input_slew", "")
    load = _case_number(file, data, "load", "")

    stages = [_case_stage(file, number, table, functions)
              for number, table in enumerate(_case_tables(file, data, "stage"))]
    tables = _case_tables(file, data, "net")
    if len(tables) != len(stages):
        raise GenerationError(f"{file}: {len(tables)} nets for {len(stages)} stages; each stage drives one net")

    layers = {layer.name: layer for layer in study.wires.layers}
    nets = []
    for k, (stage, table) in enumerate(zip(stages, tables)):
        last = k == len(stages) - 1
        net_name = "out" if last else f"n{k + 1}"
        where = f"net {k + 1} ({net_name}): "
        unknown = set(table) - _NET_KEYS
        if unknown:
            raise GenerationError(f"{file}: {where}unknown keys {', '.join(sorted(unknown))}")
        if table.get("layer") not in layers:
            raise GenerationError(f"{file}: {where}layer {table.get('layer')!r} is not one of the study's "
                                  f"{', '.join(layers)}")
        length = _case_number(file, table, "length_um", where)
        shares, taps = _case_branches(file, table, where)

        # load inverters as the generator names them
        own = Tap("", "out", "") if last else Tap(stages[k + 1].instance, stages[k + 1].pin, stages[k + 1].cell)
        loads = tuple(Tap(f"l{k}_{j}", LOAD_PIN, LOAD_CELL) for j in range(max(len(shares) - 2, 0)))
        nets.append(Net(net_name, Tap(stage.instance, stage.output, stage.cell), (own,) + loads,
                        layers[table["layer"]], length, study.wires.section_um, shares, taps))
    outputs = [f"{stage.instance}/{stage.output}" for stage in stages]
    slews = data.get("slews", [])
    if not isinstance(slews, list) or any(pin not in outputs for pin in slews) or len(set(slews)) != len(slews):
        raise GenerationError(f"{file}: slews must list cell outputs of the path once each "
                              f"({', '.join(outputs)}), not {slews!r}")
    return Case(str(file), corners, Path(name, tuple(stages), tuple(nets), input_slew, load), tuple(slews))


# The wire-estimate report's length sweep

@dataclass(frozen=True)
class SweepPoint:
    layer: str
    driver: str
    length_um: float
    path: Path


def _single_stage(cell, instance, functions):
    function = functions[cell]
    pin = function.inputs[0]
    states = function.side_states(pin)
    if len(states) != 1:
        raise GenerationError(f"the sweep's cell {cell} has {len(states)} side states of {pin}; it needs a cell "
                              f"whose first input times alone")
    return Stage(instance, cell, pin, function.output, states[0].values, states[0].sense)


def sweep_name(layer, driver, number):
    return f"sweep_{layer.lower()}_{driver.removeprefix('sg13g2_')}_{number}"


def sweep_points(study, functions):
    """Every point of the study's sweep, each a path of two stages: the driver into a single ladder of the
    point's length into the sink, and the sink into tail_um of the same layer to out."""
    sweep = study.paths.sweep
    layers = {layer.name: layer for layer in study.wires.layers}
    points = []
    for layer_name, lengths in sweep.lengths:
        layer = layers[layer_name]
        for driver in sweep.drivers:
            first = _single_stage(driver, "u0", functions)
            sink = _single_stage(sweep.sink, "u1", functions)
            for number, length in enumerate(lengths):
                nets = (Net("n1", Tap("u0", first.output, driver), (Tap("u1", sink.pin, sweep.sink),), layer,
                            length, study.wires.section_um),
                        Net("out", Tap("u1", sink.output, sweep.sink), (Tap("", "out", ""),), layer, sweep.tail_um,
                            study.wires.section_um))
                path = Path(sweep_name(layer_name, driver, number), (first, sink), nets, sweep.input_slew,
                            sweep.load)
                points.append(SweepPoint(layer_name, driver, length, path))
    return points


def cut_sweep(points, legal):
    """Each layer and driver's points up to the last legal one, and the reasons of the first point cut in
    each; legal(path) gives the reasons a path is not a legal design (N6)."""
    kept, cut = [], []
    stopped = set()
    for point in sorted(points, key=lambda item: (item.layer, item.driver, item.length_um)):
        key = (point.layer, point.driver)
        if key in stopped:
            continue
        reasons = legal(point.path)
        if reasons:
            stopped.add(key)
            cut.append((point, reasons))
            continue
        kept.append(point)
    return kept, cut
