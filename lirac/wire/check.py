"""The wire check: Elmore delays against the first moment that ngspice measures on the same trees."""

import csv
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lirac import spice
from lirac.cells.transition import spice_number
from lirac.kit import Kit
from lirac.wire import elmore, exact, reduce
from lirac.wire.tree import Sink, branched, l_section_ladder

BUILD_WIRES = Path("build/wires")
# the stretch rows of D2M: its worst error against the exact t50, and the share of sinks at which it
# should lie nearer that t50 than Elmore
D2M_PCT = 10.0
NEARER_PCT = 50.0
GATE_PCT = 1.0

# The source edge cancels in the integral of v(root) - v(node), so the ramp only has to be short
# against the window; 1 ps keeps the uncancelled integral visibly wrong on short nets (R3).
RAMP = 1e-12
# window in dominant time constants; the response is then within e^-25 of the rail
SETTLE = 25
SETTLED = 1 - 1e-6
POINTS = 4000


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class LadderSpec:
    """A ladder as the study draws it: the closed form reads these values, never the tree (N2)."""

    name: str
    layer: object
    length_um: float
    section_um: float
    load: float  # farads

    @property
    def sections(self):
        return max(1, math.ceil(self.length_um / self.section_um))

    @property
    def resistance(self):
        return self.layer.ohm_per_um * self.length_um / self.sections

    @property
    def capacitance(self):
        return self.layer.ff_per_um * 1e-15 * self.length_um / self.sections

    def tree(self):
        return l_section_ladder(self.name, self.sections, self.resistance, self.capacitance,
                                Sink("", "end", self.load))

    def closed_form(self):
        return elmore.ladder(self.sections, self.resistance, self.capacitance, self.load)


def _layer_and_length(rng, wires):
    """A layer of the study, and a length drawn log-uniform over the check's range."""
    layer = wires.layers[int(rng.integers(len(wires.layers)))]
    least, most = wires.check.length_um
    return layer, float(np.exp(rng.uniform(np.log(least), np.log(most))))


@dataclass(frozen=True)
class Drawn:
    tree: object
    layer: str
    length_um: float
    ladder: LadderSpec = None

    @property
    def kind(self):
        return "tree" if self.ladder is None else "ladder"


def draw_trees(wires):
    """The check's branched trees: 2 to 4 sinks of drawn pin capacitance on a drawn layer and length."""
    check = wires.check
    rng = np.random.default_rng(check.tree_seed)
    trees = []
    for k in range(check.trees):
        layer, length = _layer_and_length(rng, wires)
        count = int(rng.integers(2, 5))
        sinks = [Sink("", f"s{j}", float(rng.uniform(*check.pin_ff)) * 1e-15) for j in range(count)]
        shares = tuple(float(share) for share in rng.uniform(0.2, 1.0, size=count + 1))
        taps = tuple(int(rng.integers(0, j + 3)) for j in range(count - 2))
        tree = branched(f"t{k:02d}", layer, length, wires.section_um, sinks, shares, taps)
        trees.append(Drawn(tree, layer.name, length))
    return trees


def draw_ladders(wires):
    rng = np.random.default_rng(wires.check.ladder_seed)
    ladders = []
    for k in range(wires.check.ladders):
        layer, length = _layer_and_length(rng, wires)
        load = float(rng.uniform(*wires.check.pin_ff)) * 1e-15
        ladder = LadderSpec(f"l{k:02d}", layer, length, wires.section_um, load)
        ladders.append(Drawn(ladder.tree(), layer.name, length, ladder))
    return ladders


def spice_node(name):
    return str(name).replace(".", "_").replace("/", "_")


class TreeRun:
    """One bare tree in ngspice: a 1 V ramp at the root, each sink's pin as its own capacitor."""

    def __init__(self, tree, kit, spice_root="build/spice"):
        self.tree = tree
        self.solution = exact.solve(tree)
        self.stop = RAMP + SETTLE * self.solution.time_constants()[0]
        self.sinks = list(tree.sinks.items())
        node = {name: spice_node(name) for name in tree.graph}
        resistors = [f"r{k} {node[parent]} {node[child]} {spice_number(ohms)}"
                     for k, (parent, child, ohms) in enumerate(tree.resistors(), start=1)]
        capacitors = [f"c{k} {node[name]} 0 {spice_number(farads)}"
                      for k, (name, farads) in enumerate(tree.capacitors(), start=1)]
        pins = [f"cpin{k} {node[name]} 0 {spice_number(sink.capacitance)}"
                for k, (name, sink) in enumerate(self.sinks) if sink.capacitance > 0]
        measures = []
        for k, (name, _) in enumerate(self.sinks):
            measures += [f"let d{k} = v({node[tree.root]}) - v({node[name]})",
                         f"meas tran mu{k} integ d{k} from=0 to={spice_number(self.stop)}",
                         f"meas tran area{k} integ v({node[name]}) from=0 to={spice_number(self.stop)}",
                         f"meas tran t50_{k} trig v({node[tree.root]}) val=0.5 rise=1 "
                         f"targ v({node[name]}) val=0.5 rise=1",
                         f"meas tran end{k} find v({node[name]}) at={spice_number(self.stop)}"]
        self.deck = spice.render(
            "rc_tree", tree=tree.name, root=node[tree.root], ramp=spice_number(RAMP),
            resistors="\n".join(resistors), capacitors="\n".join(capacitors), pins="\n".join(pins),
            step=spice_number(self.stop / POINTS), stop=spice_number(self.stop * (1 + 1 / POINTS)),
            max_step=spice_number(self.stop / POINTS), measures="\n".join(measures), done=spice.DONE_MARK)
        expect = [f"{kind}{k}" for k in range(len(self.sinks)) for kind in ("mu", "area", "t50_", "end")]
        self.run = spice.Run(self.deck, kit, root=spice_root, expect=expect)

    def read(self, values):
        """Per sink: (name, first moment, uncancelled integral of 1 - v, ngspice t50), in seconds."""
        found = []
        for k, (name, sink) in enumerate(self.sinks):
            if values[f"end{k}"] < SETTLED:
                raise CheckError(f"{self.run.folder}: sink {sink.name} of {self.tree.name} reached only "
                                 f"{values[f'end{k}']:.6f} V at the end of the window")
            found.append((name, values[f"mu{k}"], self.stop - values[f"area{k}"], values[f"t50_{k}"]))
        return found


@dataclass
class Item:
    tree: str
    kind: str  # tree or ladder
    sink: str
    estimate: str  # elmore, or closed_form on a ladder
    layer: str
    length_um: float
    value: float  # seconds
    moment: float  # ngspice first moment, seconds
    elmore: float
    t50: float  # exact, seconds
    spice_t50: float
    d2m: float = None  # seconds

    @property
    def error_pct(self):
        return 100.0 * (self.value - self.moment) / self.moment

    @property
    def d2m_error_pct(self):
        """D2M against the exact step response's 50% time, which is what it estimates. The ngspice t50
        is taken from a 1 ps ramp and reads long on trees of a few tenths of a picosecond."""
        return 100.0 * (self.d2m - self.t50) / self.t50

    @property
    def ratio(self):
        return self.t50 / self.elmore


def worst(items):
    """The item of largest |error|; None for none."""
    items = list(items)
    return max(items, key=lambda item: abs(item.error_pct)) if items else None


def d2m_over_bound(items):
    """Sinks whose D2M exceeds √2 ln 2 = 0.980 of their Elmore delay. Since μ2 ≥ μ1² on every RC tree,
    D2M = ln 2 μ1² / √(μ2 / 2) can't, and such a sink is a bug (N9)."""
    return [item for item in items if item.estimate == "elmore" and item.d2m > reduce.D2M_BOUND * item.elmore]


def counterexamples(items):
    """Sinks whose exact t50 exceeds their Elmore delay, each once."""
    return [item for item in items if item.estimate == "elmore" and item.t50 > item.elmore]


def figures(items):
    if not items:
        raise CheckError("the wire check has no sink to judge")
    found = worst(items)
    sinks = [item for item in items if item.estimate == "elmore"]
    ratios = [item.ratio for item in sinks]
    d2m = max(sinks, key=lambda item: abs(item.d2m_error_pct))
    nearer = [item for item in sinks if abs(item.d2m - item.t50) < abs(item.elmore - item.t50)]
    return {"elmore_moment_error_pct": found.error_pct, "t50_over_elmore_count": len(counterexamples(items)),
            "worst": describe(found), "t50_over_elmore_least": min(ratios), "t50_over_elmore_most": max(ratios),
            "d2m_error_pct": d2m.d2m_error_pct, "d2m_worst": describe_d2m(d2m),
            "d2m_nearer_pct": 100.0 * len(nearer) / len(sinks), "d2m_over_bound_count": len(d2m_over_bound(items))}


def describe(item):
    what = "closed form" if item.estimate == "closed_form" else "Elmore"
    return (f"{item.kind} {item.tree} sink {item.sink} ({item.layer}, {item.length_um:.0f} um): {what} "
            f"{item.value * 1e12:.4g} ps against ngspice {item.moment * 1e12:.4g} ps ({item.error_pct:+.3f}%)")


def describe_d2m(item):
    return (f"{item.kind} {item.tree} sink {item.sink} ({item.layer}, {item.length_um:.0f} um): D2M "
            f"{item.d2m * 1e12:.4g} ps against exact t50 {item.t50 * 1e12:.4g} ps ({item.d2m_error_pct:+.3f}%)")


def items_of(drawn, run, values):
    tree = drawn.tree
    delay = elmore.delays(tree)
    moments = reduce.transfer_moments(tree)
    items = []
    for node, moment, _, spice_t50 in run.read(values):
        common = dict(tree=tree.name, kind=drawn.kind, sink=tree.sinks[node].name, layer=drawn.layer,
                      length_um=drawn.length_um, moment=moment, elmore=delay[node], t50=run.solution.t50(node),
                      spice_t50=spice_t50, d2m=reduce.d2m(*moments[node]))
        items.append(Item(estimate="elmore", value=delay[node], **common))
        if drawn.ladder is not None:
            items.append(Item(estimate="closed_form", value=drawn.ladder.closed_form(), **common))
    return items


def check(wires, kit, jobs=2, spice_root="build/spice", cost=None):
    """Every item of the study's tree set: each tree sink by Elmore, each ladder also by its closed form."""
    if wires is None or wires.check is None:
        raise CheckError("the study has no [wires.check] table")
    drawn = draw_trees(wires) + draw_ladders(wires)
    runs = [TreeRun(one.tree, kit, spice_root) for one in drawn]
    fresh = sum(not run.run.cached() for run in runs)

    # largest trees first, so that the pool does not wait on one long run at the end
    order = sorted(range(len(runs)), key=lambda k: -len(runs[k].tree.graph))
    values = [None] * len(runs)
    for k, found in zip(order, spice.run_all([runs[k].run for k in order], jobs, label="ngspice RC trees")):
        values[k] = found
    if cost is not None:
        cost["ngspice_runs"] = cost.get("ngspice_runs", 0) + len(runs)
        cost["ngspice_simulated"] = cost.get("ngspice_simulated", 0) + fresh
    items = []
    for one, run, found in zip(drawn, runs, values):
        items += items_of(one, run, found)
    return items


COLUMNS = ["kind", "tree", "sink", "layer", "length_um", "estimate", "estimate_ps", "moment_ps", "error_pct",
           "elmore_ps", "t50_ps", "t50_over_elmore", "spice_t50_ps", "d2m_ps", "d2m_error_pct"]


def rows(items):
    return [{"kind": item.kind, "tree": item.tree, "sink": item.sink, "layer": item.layer,
             "length_um": f"{item.length_um:.1f}", "estimate": item.estimate,
             "estimate_ps": f"{item.value * 1e12:.6g}", "moment_ps": f"{item.moment * 1e12:.6g}",
             "error_pct": f"{item.error_pct:.4f}", "elmore_ps": f"{item.elmore * 1e12:.6g}",
             "t50_ps": f"{item.t50 * 1e12:.6g}", "t50_over_elmore": f"{item.ratio:.5f}",
             "spice_t50_ps": f"{item.spice_t50 * 1e12:.6g}", "d2m_ps": f"{item.d2m * 1e12:.6g}",
             "d2m_error_pct": f"{item.d2m_error_pct:.4f}"} for item in items]


def write_tables(folder, items, report):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "sinks.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows(items))
    (folder / "run.json").write_text(json.dumps(report, indent=1))


def run_study(study, jobs=2, run_id="", out=BUILD_WIRES, spice_root="build/spice"):
    """The study's wire check; writes sinks.csv and run.json with the figures, counterexamples and cost."""
    started = time.monotonic()
    kit = Kit(study.kit)
    cost = {}
    items = check(study.wires, kit, jobs, spice_root, cost)
    found = figures(items)
    report = {"run_id": run_id, "study": str(study.path), "trees": study.wires.check.trees,
              "ladders": study.wires.check.ladders, "items": len(items), "figures": found,
              "counterexamples": [describe_counterexample(item) for item in counterexamples(items)],
              "d2m_over_bound": [describe_d2m(item) + f", Elmore {item.elmore * 1e12:.4g} ps"
                                 for item in d2m_over_bound(items)],
              "misses": [describe(item) for item in items if abs(item.error_pct) > GATE_PCT],
              "seconds": round(time.monotonic() - started, 1), "cost": cost}
    write_tables(out, items, report)
    return report


def describe_counterexample(item):
    return (f"{item.kind} {item.tree} sink {item.sink}: exact t50 {item.t50 * 1e12:.4g} ps above Elmore "
            f"{item.elmore * 1e12:.4g} ps")
