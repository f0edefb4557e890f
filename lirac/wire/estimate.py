"""The wire-estimate report: every estimate of a path net's delay beside the quantity it estimates."""

import csv
from dataclasses import asdict, dataclass, fields

import networkx as nx

from lirac.wire import elmore, exact, reduce
from lirac.wire import tree as rc

# A ladder with each section's C at its far end reads slow (I2), so the references are pi lines
# of at least this many sections.
LINE_SECTIONS = 10

EDGES = ("rise", "fall")


class EstimateError(ValueError):
    pass


@dataclass
class Row:
    """One sink of one path net at one corner; times in ps, the pin in fF."""

    corner: str
    path: str
    net: str
    layer: str
    driver: str
    sink: str
    length_um: float
    pin_ff: float
    line_t50_ps: float
    line_exact_ps: float
    loaded_t50_ps: float
    loaded_exact_ps: float
    elmore_ps: float
    d2m_ps: float
    ngspice_rise_ps: float
    ngspice_fall_ps: float
    sta_rise_ps: float
    sta_fall_ps: float


# estimate -> [(reference column, estimate column)]
ESTIMATES = {
    "line": [("line_exact_ps", "line_t50_ps")],
    "loaded": [("loaded_exact_ps", "loaded_t50_ps")],
    "elmore": [("ngspice_rise_ps", "elmore_ps"), ("ngspice_fall_ps", "elmore_ps")],
    "d2m": [("ngspice_rise_ps", "d2m_ps"), ("ngspice_fall_ps", "d2m_ps")],
    "sta": [("ngspice_rise_ps", "sta_rise_ps"), ("ngspice_fall_ps", "sta_fall_ps")],
}


@dataclass(frozen=True)
class Margin:
    ps: float
    pct: float
    against: str

    @property
    def unsafe(self):
        return self.ps < 0


def margin(row, estimate):
    """The least margin of an estimate over its references, in ps and in % of that reference.

    An estimate below its reference is unsafe. Of two references the one that leaves the smaller
    relative margin is taken.
    """
    found = []
    for reference, column in ESTIMATES[estimate]:
        value, against = getattr(row, column), getattr(row, reference)
        if not against > 0:
            raise EstimateError(f"{row.path} {row.net} {row.sink} at {row.corner}: {reference} is {against} ps; "
                                f"a delay must be above zero")
        found.append(Margin(value - against, 100.0 * (value - against) / against, reference))
    return min(found, key=lambda item: item.pct)


def sink_lengths(tree, layer):
    """Driver-to-sink wire length in µm of every sink, from the resistance on its way."""
    resistance = {tree.root: 0.0}
    for parent, child in nx.dfs_edges(tree.graph, tree.root):
        resistance[child] = resistance[parent] + tree.graph.edges[parent, child]["resistance"]
    return {sink.name: resistance[node] / layer.ohm_per_um for node, sink in tree.sinks.items()}


def line_t50(layer, length_um, load, section_um):
    """Exact t50 in seconds of a uniform line into load farads, as pi sections no longer than section_um."""
    sections = max(LINE_SECTIONS, int(-(-length_um // section_um)))
    line = rc.line("line", layer, length_um, sections, rc.Sink("", "end", load))
    return exact.solve(line).t50(next(iter(line.sinks)))


def rows(corner, path, net, tree, crossings, sta_wires):
    """The net's rows: crossings maps each pin to its rising and falling times in ngspice, each from
    the run in which the pin makes that edge first (simulate.pin_crossings), and sta_wires each
    (driver, sink) pair to OpenSTA's wire delay by edge, all in seconds."""
    layer = net.layer
    driver = f"{net.driver.instance}/{net.driver.pin}"
    lengths = sink_lengths(tree, layer)
    elmores = elmore.sink_delays(tree)
    d2ms = reduce.sink_d2m(tree)
    found = []
    for sink in tree.sinks.values():
        length = lengths[sink.name]
        if (driver, sink.name) not in sta_wires:
            raise EstimateError(f"{path} {net.name} at {corner}: OpenSTA reported no wire {driver} -> {sink.name}")
        for pin in (driver, sink.name):
            if pin not in crossings:
                raise EstimateError(f"{path} {net.name} at {corner}: ngspice measured no crossing at {pin}")
        spice = {edge: crossings[sink.name][edge] - crossings[driver][edge] for edge in EDGES}
        sta = sta_wires[(driver, sink.name)]
        r, c = layer.ohm_per_um, layer.ff_per_um * 1e-15
        found.append(Row(
            corner, path, net.name, layer.name, driver, sink.name, round(length, 3), sink.capacitance * 1e15,
            elmore.line_t50(r, c, length) * 1e12, line_t50(layer, length, 0.0, net.section_um) * 1e12,
            elmore.loaded_line_t50(r * length, c * length, sink.capacitance) * 1e12,
            line_t50(layer, length, sink.capacitance, net.section_um) * 1e12,
            elmores[sink.name] * 1e12, d2ms[sink.name] * 1e12, spice["rise"] * 1e12, spice["fall"] * 1e12,
            sta["rise"] * 1e12, sta["fall"] * 1e12))
    return found


COLUMNS = [item.name for item in fields(Row)] + [f"{estimate}_margin_pct" for estimate in ESTIMATES] + ["unsafe"]


def write(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in table:
            margins = {estimate: margin(row, estimate) for estimate in ESTIMATES}
            values = {key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in asdict(row).items()}
            values.update({f"{estimate}_margin_pct": f"{found.pct:.4f}" for estimate, found in margins.items()})
            values["unsafe"] = " ".join(estimate for estimate, found in margins.items() if found.unsafe)
            writer.writerow(values)


def shortest_unsafe(table):
    """{layer: {estimate: the row of least length where the estimate is unsafe, or None}}."""
    found = {}
    for row in table:
        layer = found.setdefault(row.layer, {estimate: None for estimate in ESTIMATES})
        for estimate in ESTIMATES:
            if margin(row, estimate).unsafe and (layer[estimate] is None or row.length_um < layer[estimate].length_um):
                layer[estimate] = row
    return found
