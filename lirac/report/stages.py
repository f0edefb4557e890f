"""Each own-Liberty path error split into its stages' cell parts (input pin to output pin) and wire parts
(output pin to the next input pin or out), each against ngspice."""

import csv
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from lirac.paths.runs import OWN
from lirac.paths.runs import PRIMA as PRIMA_RUN
from lirac.report.summary import EDGE_WORDS, _count, _signed, _table
from lirac.report.tables import PRIMA, ReportError, read_stages, stage_cells

# correlation.csv keeps two decimals of each delay, so the parts may differ from its error by one rounding
# of each of the two delays.
ROUNDING_PS = 0.011
PARTS = ("cell", "wire")


@dataclass(frozen=True)
class Part:
    path: str
    corner: str
    edge: str
    stage: str
    cell: str
    pin: str
    part: str  # cell or wire
    ngspice_ps: float
    sta_ps: float
    ngspice_slew_ps: float  # at the part's first pin: the cell's input or the cell's output
    sta_slew_ps: float

    @property
    def error_ps(self):
        return self.sta_ps - self.ngspice_ps

    @property
    def error_pct(self):
        return 100.0 * self.error_ps / self.ngspice_ps if self.ngspice_ps > 0 else None


COLUMNS = [item.name for item in fields(Part)] + ["error_ps", "error_pct"]


def parts_of(edge, stages):
    """The parts of one PathEdge of correlation.csv from one run's stages of stages.json."""
    cells = stage_cells(edge.stages, f"{edge.path} {edge.corner} {edge.edge}")
    if [pin for _, pin in cells] != [stage.pin for stage in stages]:
        raise ReportError(f"{edge.path} {edge.corner} {edge.edge}: the stages {edge.stages!r} are not those of "
                          "stages.json")
    parts = []
    for (cell, _), stage in zip(cells, stages):
        for name, slew in zip(PARTS, (stage.input_slew_ps, stage.slew_ps)):
            spice, sta = getattr(stage, f"{name}_ps")
            parts.append(Part(edge.path, edge.corner, edge.edge, stage.instance, cell, stage.pin, name, spice, sta,
                              *slew))
    return parts


def split(edge, stages):
    """The parts of one PathEdge from its own-Liberty stages, which must add up to its error."""
    parts = parts_of(edge, stages)
    difference = edge.sta_ps - edge.ngspice_ps
    total = sum(part.error_ps for part in parts)
    if abs(total - difference) > ROUNDING_PS:
        raise ReportError(f"{edge.path} {edge.corner} {edge.edge}: the stages' parts add up to {total:+.3f} ps, "
                          f"where correlation.csv gives {difference:+.3f} ps")
    return parts


def worst(parts):
    """The part of largest error in ps, with its sign; None when there is none."""
    return max(parts, key=lambda part: abs(part.error_ps), default=None)


def read_split(folder, edges):
    """{corner: {(path, edge): [Part]}} of every path edge that our own Liberty timed."""
    found = {}
    for corner, corner_edges in edges.items():
        table = read_stages(Path(folder) / corner / "stages.json")
        found[corner] = {}
        for edge in corner_edges:
            if edge.sta_ps is None:
                continue
            runs = table.get(edge.path, {}).get(edge.edge, {})
            if OWN not in runs:
                raise ReportError(f"{folder}/{corner}/stages.json holds no {OWN} run of {edge.path} "
                                  f"{edge.edge}, which correlation.csv times")
            found[corner][(edge.path, edge.edge)] = split(edge, runs[OWN])
    return found


def write(path, corners):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for edges in corners.values():
            for parts in edges.values():
                for part in parts:
                    values = asdict(part)
                    values.update(ngspice_ps=f"{part.ngspice_ps:.3f}", sta_ps=f"{part.sta_ps:.3f}",
                                  ngspice_slew_ps=f"{part.ngspice_slew_ps:.3f}", sta_slew_ps=f"{part.sta_slew_ps:.3f}",
                                  error_ps=f"{part.error_ps:+.3f}",
                                  error_pct="" if part.error_pct is None else f"{part.error_pct:+.3f}")
                    writer.writerow(values)


def _pct(part):
    return "n/a" if part.error_pct is None else f"{part.error_pct:+.2f}"


def _name(part):
    return f"{part.stage} {part.cell} {part.pin} {part.part}"


def _furthest(parts, name, under=""):
    """A line naming the part of kind name furthest from ngspice in ps, and the largest in %."""
    chosen = [part for part in parts if part.part == name]
    most = worst(chosen)
    widest = max((part for part in chosen if part.error_pct is not None), key=lambda part: abs(part.error_pct),
                 default=None)
    return (f"- {under}the {name} part furthest from ngspice is {most.path} {most.edge} {_name(most)}, "
            f"{most.error_ps:+.2f} ps ({_pct(most)}% of {most.ngspice_ps:.2f} ps); the largest in % is "
            f"{widest.path} {widest.edge} {_name(widest)}, {_pct(widest)}% ({widest.error_ps:+.2f} ps)")


def summary_lines(edges, corners):
    """edges: {corner: [PathEdge]}; corners: {corner: {(path, edge): [Part]}}."""
    lines = ["## Stage split of the own-Liberty paths", "",
             "Each path edge timed with our own Liberty and the SPEF, split into each stage's cell part (input pin "
             "to output pin) and wire part (output pin to the next stage's input pin, or to out), OpenSTA against "
             "ngspice. The parts add up to the path's error. `stage_split.csv` holds every part.", ""]
    for corner, split_edges in corners.items():
        timed = [edge for edge in edges[corner] if (edge.path, edge.edge) in split_edges]
        if not timed:
            lines += [f"At {corner} our own Liberty timed no path.", ""]
            continue
        path_edge = max(timed, key=lambda edge: abs(edge.errors["error_pct"]))
        parts = split_edges[(path_edge.path, path_edge.edge)]
        behind = worst(parts)
        lines += [f"### Corner {corner}", "",
                  f"The worst own-Liberty path is {path_edge.path} with a {EDGE_WORDS[path_edge.edge]} input, "
                  f"{_signed(path_edge.errors['error_pct'])}% ({path_edge.sta_ps - path_edge.ngspice_ps:+.2f} ps of "
                  f"{path_edge.ngspice_ps:.2f} ps). The part behind it is {_name(behind)}, "
                  f"{behind.error_ps:+.2f} ps ({_pct(behind)}%).", ""]
        lines += _table(["Stage", "Part", "ngspice (ps)", "OpenSTA (ps)", "Error (ps)", "Error (%)",
                         "Slew in, ngspice (ps)", "Slew in, OpenSTA (ps)"],
                        [[f"{part.stage} {part.cell} {part.pin}", part.part, f"{part.ngspice_ps:.2f}",
                          f"{part.sta_ps:.2f}", f"{part.error_ps:+.2f}", _pct(part), f"{part.ngspice_slew_ps:.2f}",
                          f"{part.sta_slew_ps:.2f}"] for part in parts])
        lines += ["", "A cell part's slew is at its input pin and a wire part's at the driver pin, so a cell "
                  "part's error comes from its table or from the slew that reaches it.", ""]
        every = [part for found in split_edges.values() for part in found]
        lines += [f"Over the {_count(len(split_edges), 'path edge')} at {corner}:", ""]
        lines += [_furthest(every, name) for name in PARTS]
        lines.append("")
    return lines


# The stage split under prima

SLEW_PCT = 10.0
DRIVER, NET = "driver pin", "along the net"


@dataclass(frozen=True)
class SlewSplit:
    """A stage's slew at its driver pin and at its sink in ngspice and one run, in ps, and where the
    run's sink slew error was made: at the driver pin (the receivers' load) or along the net."""

    ngspice: tuple  # (driver pin, sink)
    sta: tuple

    @property
    def driver_error_ps(self):
        return self.sta[0] - self.ngspice[0]

    @property
    def net_error_ps(self):
        return (self.sta[1] - self.sta[0]) - (self.ngspice[1] - self.ngspice[0])

    @property
    def sink_error_pct(self):
        return 100.0 * (self.sta[1] - self.ngspice[1]) / self.ngspice[1]

    @property
    def made_at(self):
        return DRIVER if abs(self.driver_error_ps) >= abs(self.net_error_ps) else NET


def slew_split(stage):
    return SlewSplit((stage.slew_ps[0], stage.sink_slew_ps[0]), (stage.slew_ps[1], stage.sink_slew_ps[1]))


def read_prima(folder, edges):
    """{corner: {(path, edge): {run: [Stage]}}} of every path edge that prima timed, with its own-Liberty
    run beside it."""
    found = {}
    for corner, corner_edges in edges.items():
        table = read_stages(Path(folder) / corner / "stages.json")
        found[corner] = {}
        for edge in corner_edges:
            if edge.errors.get(PRIMA) is None:
                continue
            runs = table.get(edge.path, {}).get(edge.edge, {})
            missing = [run for run in (OWN, PRIMA_RUN) if run not in runs]
            if missing:
                raise ReportError(f"{folder}/{corner}/stages.json holds no {', '.join(missing)} run of {edge.path} "
                                  f"{edge.edge}, which correlation.csv times under prima")
            found[corner][(edge.path, edge.edge)] = {run: runs[run] for run in (OWN, PRIMA_RUN)}
    return found


def prima_lines(edges, corners):
    """edges: {corner: [PathEdge]}; corners: read_prima's."""
    lines = ["## Stage split under prima", "",
             "Each path edge that prima timed, with our own CCS Liberty and the SPEF, split into its stages' cell "
             "and wire parts beside the dmp_ceff_elmore split of the same Liberty. A sink's slew error is named as "
             "made at the driver pin, where the receivers' load sets the slew and no calculator of OpenSTA 3.1.0 "
             "takes more than the pin capacitance, or along the net, which prima's transient of the net carries; "
             "the larger of the two shares names it.", ""]
    names = {OWN: "dmp_ceff_elmore", PRIMA_RUN: "prima"}
    for corner, timed in corners.items():
        if not timed:
            lines += [f"At {corner} prima timed no path.", ""]
            continue
        chosen = [edge for edge in edges[corner] if (edge.path, edge.edge) in timed]
        path_edge = max(chosen, key=lambda edge: abs(edge.errors[PRIMA]))
        runs = timed[(path_edge.path, path_edge.edge)]
        lines += [f"### Corner {corner}", "",
                  f"The worst path under prima is {path_edge.path} with a {EDGE_WORDS[path_edge.edge]} input, "
                  f"{_signed(path_edge.errors[PRIMA])}%, where dmp_ceff_elmore gives "
                  f"{_signed(path_edge.errors['error_pct'])}%.", ""]
        rows = []
        for own, with_prima in zip(runs[OWN], runs[PRIMA_RUN]):
            dmp, ccs = slew_split(own), slew_split(with_prima)
            rows.append([f"{own.instance} {own.pin}", f"{own.cell_ps[0]:.2f}", f"{own.cell_ps[1]:.2f}",
                         f"{with_prima.cell_ps[1]:.2f}", f"{own.wire_ps[0]:.2f}", f"{own.wire_ps[1]:.2f}",
                         f"{with_prima.wire_ps[1]:.2f}",
                         f"{dmp.ngspice[0]:.1f} / {dmp.sta[0]:.1f} / {ccs.sta[0]:.1f}",
                         f"{dmp.ngspice[1]:.1f} / {dmp.sta[1]:.1f} / {ccs.sta[1]:.1f}",
                         f"{dmp.made_at} / {ccs.made_at}"])
        lines += _table(["Stage", "Cell ngspice (ps)", "Cell dmp (ps)", "Cell prima (ps)", "Wire ngspice (ps)",
                         "Wire dmp (ps)", "Wire prima (ps)", "Driver slew ngspice / dmp / prima (ps)",
                         "Sink slew ngspice / dmp / prima (ps)", "Sink slew error made (dmp / prima)"], rows)
        lines += ["", f"Over the {_count(len(timed), 'path edge')} at {corner}:", ""]
        for run, name in names.items():
            parts = [part for edge in chosen for part in parts_of(edge, timed[(edge.path, edge.edge)][run])]
            lines += [_furthest(parts, part, f"under {name}, ") for part in PARTS]
            splits = [slew_split(stage) for both in timed.values() for stage in both[run]]
            beyond = [split for split in splits if abs(split.sink_error_pct) > SLEW_PCT]
            at_driver = sum(split.made_at == DRIVER for split in beyond)
            lines.append(f"- under {name}, {len(beyond)} of {len(splits)} sinks have a slew error beyond "
                         f"{SLEW_PCT:g}%: {at_driver} made at the driver pin and {len(beyond) - at_driver} along "
                         f"the net")
        lines.append("")
    return lines
