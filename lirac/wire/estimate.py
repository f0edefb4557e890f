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


CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima")
PATHS = "paths"
SWEEP = "sweep"


@dataclass
class Row:
    """One sink of one net at one corner, of the path set or the length sweep; times in ps, the pin in fF.
    OpenSTA's wire delays are from the runs with Lirac's own Liberty and the SPEF, one pair per calculator,
    prima's from the prima run of the same path."""

    corner: str
    group: str
    path: str
    net: str
    layer: str
    driver_cell: str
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
    sta_dmp_ceff_elmore_rise_ps: float
    sta_dmp_ceff_elmore_fall_ps: float
    sta_dmp_ceff_two_pole_rise_ps: float
    sta_dmp_ceff_two_pole_fall_ps: float
    sta_arnoldi_rise_ps: float
    sta_arnoldi_fall_ps: float
    sta_prima_rise_ps: float
    sta_prima_fall_ps: float


# estimate -> [(reference column, estimate column)]
ESTIMATES = {
    "line": [("line_exact_ps", "line_t50_ps")],
    "loaded": [("loaded_exact_ps", "loaded_t50_ps")],
    "line_path": [("ngspice_rise_ps", "line_t50_ps"), ("ngspice_fall_ps", "line_t50_ps")],
    "loaded_path": [("ngspice_rise_ps", "loaded_t50_ps"), ("ngspice_fall_ps", "loaded_t50_ps")],
    "elmore": [("ngspice_rise_ps", "elmore_ps"), ("ngspice_fall_ps", "elmore_ps")],
    "d2m": [("ngspice_rise_ps", "d2m_ps"), ("ngspice_fall_ps", "d2m_ps")],
    **{f"sta_{name}": [("ngspice_rise_ps", f"sta_{name}_rise_ps"), ("ngspice_fall_ps", f"sta_{name}_fall_ps")]
       for name in CALCULATORS},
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


def rows(group, corner, path, net, tree, crossings, sta_wires):
    """The net's rows: crossings maps each pin to its rising and falling times in ngspice, each from
    the run in which the pin makes that edge first (simulate.pin_crossings), and sta_wires each
    calculator to OpenSTA's wire delay of each (driver, sink) pair by edge, all in seconds."""
    layer = net.layer
    driver = f"{net.driver.instance}/{net.driver.pin}"
    lengths = sink_lengths(tree, layer)
    elmores = elmore.sink_delays(tree)
    d2ms = reduce.sink_d2m(tree)
    found = []
    for sink in tree.sinks.values():
        length = lengths[sink.name]
        sta = []
        for name in CALCULATORS:
            wires = sta_wires.get(name, {})
            if (driver, sink.name) not in wires:
                raise EstimateError(f"{path} {net.name} at {corner}: OpenSTA's {name} reported no wire "
                                    f"{driver} -> {sink.name}")
            sta += [wires[(driver, sink.name)]["rise"] * 1e12, wires[(driver, sink.name)]["fall"] * 1e12]
        for pin in (driver, sink.name):
            if pin not in crossings:
                raise EstimateError(f"{path} {net.name} at {corner}: ngspice measured no crossing at {pin}")
        spice = {edge: crossings[sink.name][edge] - crossings[driver][edge] for edge in EDGES}
        r, c = layer.ohm_per_um, layer.ff_per_um * 1e-15
        found.append(Row(
            corner, group, path, net.name, layer.name, net.driver.cell, driver, sink.name, round(length, 3),
            sink.capacitance * 1e15,
            elmore.line_t50(r, c, length) * 1e12, line_t50(layer, length, 0.0, net.section_um) * 1e12,
            elmore.loaded_line_t50(r * length, c * length, sink.capacitance) * 1e12,
            line_t50(layer, length, sink.capacitance, net.section_um) * 1e12,
            elmores[sink.name] * 1e12, d2ms[sink.name] * 1e12, spice["rise"] * 1e12, spice["fall"] * 1e12, *sta))
    return found


def wire_error_pct(rows, calculator=CALCULATORS[0]):
    """The worst signed error of OpenSTA's wire delay against ngspice's in the path, over the rows and
    both edges, in %, with its row and edge; None when there is no row."""
    found = None
    for row in rows:
        for edge in EDGES:
            reference = getattr(row, f"ngspice_{edge}_ps")
            if not reference > 0:
                raise EstimateError(f"{row.path} {row.net} {row.sink} at {row.corner}: ngspice_{edge}_ps is "
                                    f"{reference} ps; a delay must be above zero")
            error = 100.0 * (getattr(row, f"sta_{calculator}_{edge}_ps") - reference) / reference
            if found is None or abs(error) > abs(found[0]):
                found = (error, row, edge)
    return found


COLUMNS = [item.name for item in fields(Row)] + [f"{estimate}_margin_pct" for estimate in ESTIMATES] + ["unsafe"]


def written(row):
    """The row as the table holds it, every delay to six significant digits."""
    return Row(**{key: (float(f"{value:.6g}") if isinstance(value, float) else value)
                  for key, value in asdict(row).items()})


def write(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in table:
            # Margins come from the digits written, so that an estimate equal to its reference there (as an
            # OpenSTA delay of four digits can be) reads the same to the report that reads the table back.
            row = written(row)
            margins = {estimate: margin(row, estimate) for estimate in ESTIMATES}
            values = {key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in asdict(row).items()}
            values.update({f"{estimate}_margin_pct": f"{found.pct:.4f}" for estimate, found in margins.items()})
            values["unsafe"] = " ".join(estimate for estimate, found in margins.items() if found.unsafe)
            writer.writerow(values)


def shortest_unsafe(table):
    """{layer: {estimate: the row of least length where the estimate is unsafe, or None}}; of two rows at the
    same length the one of least margin."""
    found = {}
    for row in table:
        layer = found.setdefault(row.layer, {estimate: None for estimate in ESTIMATES})
        for estimate in ESTIMATES:
            if not margin(row, estimate).unsafe:
                continue
            held = layer[estimate]
            if held is None or (row.length_um, margin(row, estimate).pct) < (held.length_um, margin(held, estimate).pct):
                layer[estimate] = row
    return found
