"""A path's results against ngspice: the figures, the misses and the tables written."""

import csv
import json
from dataclasses import dataclass, field

from lirac import spice
from lirac.paths import generate, playback, timing
from lirac.paths.runs import D2M, KIT, OWN, PI, PRIMA, SDF
from lirac.wire import estimate

GATE_PCT = 10.0
ESTIMATES_FILE = "wire_estimate.csv"


@dataclass
class EdgeResult:
    edge: str
    ngspice: float  # in-to-out delay, seconds
    sta: dict  # OpenSTA run -> in-to-out delay, seconds
    stages: dict  # OpenSTA run -> [(pin, ngspice arrival, OpenSTA arrival, ngspice slew, OpenSTA slew)]

    def error_pct(self, run=OWN):
        if run not in self.sta:
            return None
        return 100.0 * (self.sta[run] - self.ngspice) / self.ngspice

    def change_pct(self, run, base=OWN):
        """run's delay against base's, in percent of base's; None where either did not time the path."""
        if run not in self.sta or base not in self.sta:
            return None
        return 100.0 * (self.sta[run] - self.sta[base]) / self.sta[base]

    def worst_stage(self, run=OWN):
        """The stage whose own delay, cell and the net after it, differs most from ngspice in a run:
        its number, instance and difference in seconds."""
        stages = self.stages[run]
        worst, number = 0.0, None
        for k in range(1, len(stages) - 1, 2):
            spice_step = stages[k + 2][1] - stages[k][1]
            sta_step = stages[k + 2][2] - stages[k][2]
            if number is None or abs(sta_step - spice_step) > abs(worst):
                worst, number = sta_step - spice_step, (k - 1) // 2
        return number, stages[1 + 2 * number][0].split("/")[0], worst

    def parts(self, run):
        """Each stage's cell part (input pin to output pin) and wire part (output pin to the next input
        pin or out) in a run, against ngspice: (stage number, part, ngspice s, OpenSTA s, error %), the
        error None where ngspice's part is not above zero. Empty where the run did not time the path."""
        if run not in self.stages:
            return []
        stages = self.stages[run]
        found = []
        for number in range((len(stages) - 2) // 2):
            for part, (start, end) in (("cell", (1 + 2 * number, 2 + 2 * number)),
                                       ("wire", (2 + 2 * number, 3 + 2 * number))):
                spice_part = stages[end][1] - stages[start][1]
                sta_part = stages[end][2] - stages[start][2]
                error = 100.0 * (sta_part - spice_part) / spice_part if spice_part > 0 else None
                found.append((number, part, spice_part, sta_part, error))
        return found

    def cell_delay(self, run, number):
        """Input pin to output pin of stage number in a run: (ngspice, OpenSTA) delay and output slew, seconds."""
        stages = self.stages[run]
        start, end = stages[1 + 2 * number], stages[2 + 2 * number]
        return (end[1] - start[1], end[2] - start[2]), (end[3], end[4])


@dataclass
class PathResult:
    path: generate.Path
    edges: dict = field(default_factory=dict)
    own_reason: str = ""
    wires: list = field(default_factory=list)  # estimate.Row of every net and sink
    playback: list = field(default_factory=list)  # playback.Row of every stage and edge


def edge_result(path, edge, crossings, found):
    """One edge of in: arrivals and slews read in the run that starts with that edge (its crossings),
    each pin at the edge generate.pin_edges gives it, beside every OpenSTA run's report in found
    (run -> pin -> (arrival, slew))."""
    def crossing(pin, key):
        value = crossings.get(pin, {}).get(key)
        if value is None:
            raise spice.SpiceError(f"{path.name}: the run from in {edge} has no {key} crossing at {pin}")
        return value

    pins = path.pins()
    edges = generate.pin_edges(path, edge)
    start = crossing("in", edge)
    arrival = {pin: crossing(pin, pin_edge) - start for pin, pin_edge in zip(pins, edges)}
    slew = {pin: crossing(pin, f"slew_{pin_edge}") for pin, pin_edge in zip(pins, edges)}
    stages = {run_name: [(pin, arrival[pin], found[run_name][pin][0], slew[pin], found[run_name][pin][1])
                         for pin in pins]
              for run_name in (timing.GATED, SDF, OWN, PI, PRIMA) if run_name in found}
    return EdgeResult(edge, arrival["out"], {name: report["out"][0] for name, report in found.items()}, stages)


def wire_rows(group, corner_name, path, trees, timed, prima_timed, header, crossings, nets=None):
    """The wire-estimate rows of the first nets of a path (all by default), with OpenSTA's wire delays of
    each table calculator from the run timed, which reads Lirac's own Liberty, and prima's from the prima
    run of that Liberty."""
    runs = {name: prima_timed if name == PRIMA else timed for name in estimate.CALCULATORS}
    wires = {name: timing.read_wires(run.wires(name), header.time_unit, f"{run.folder}/wires.{name}.txt")
             for name, run in runs.items()}
    return [row for net, tree in list(zip(path.nets, trees))[:nets]
            for row in estimate.rows(group, corner_name, path.name, net, tree, crossings, wires)]


def describe(path):
    parts = []
    for stage in path.stages:
        sides = ",".join(f"{pin}={value}" for pin, value in stage.sides)
        parts.append(f"{stage.cell.removeprefix('sg13g2_')} {stage.pin}" + (f" ({sides})" if sides else ""))
    return ", ".join(parts)


# The gate and the pi run read our own Liberty; every other run reads the kit's shipped Liberty.
RUN_NAMES = {"path_error_pct": OWN, "kit_path_error_pct": KIT, "case_only_path_error_pct": timing.CASE_ONLY,
             "two_pole_path_error_pct": "dmp_ceff_two_pole", "arnoldi_path_error_pct": "arnoldi",
             "sdf_path_error_pct": SDF, "sdf_d2m_path_error_pct": D2M, "pi_path_error_pct": PI,
             "prima_path_error_pct": PRIMA}


def worst(errors):
    """The error of largest magnitude, with its sign; None when there is none."""
    errors = [error for error in errors if error is not None]
    if not errors:
        return None
    return max(errors, key=abs)


def figures(results):
    """Worst error of each run over every path and edge of one corner, and of the pi played back."""
    found = {figure: worst(edge.error_pct(name) for result in results for edge in result.edges.values())
             for figure, name in RUN_NAMES.items()}
    found["pi_change_pct"] = worst(edge.change_pct(PI) for result in results for edge in result.edges.values())
    found["prima_stage_error_pct"] = worst(part[-1] for result in results for edge in result.edges.values()
                                           for part in edge.parts(PRIMA))
    played = [row for result in results for row in result.playback]
    for figure, attribute in (("pi_playback_delay_error_pct", "delay_error_pct"),
                              ("pi_playback_slew_error_pct", "slew_error_pct")):
        row = playback.worst(played, attribute)
        found[figure] = None if row is None else getattr(row, attribute)
    # nets whose pi misses the playback limit, 5% or 2 ps
    found["pi_playback_miss_count"] = len(playback.misses(played)) if played else None
    return found


def misses(results, corner, limit=GATE_PCT, run=OWN):
    """A line for every path edge of a run beyond the limit, with its worst stage."""
    lines = []
    for result in results:
        for edge_name, edge in result.edges.items():
            error = edge.error_pct(run)
            if error is not None and abs(error) > limit:
                _, stage, difference = edge.worst_stage(run)
                lines.append(f"{result.path.name} {corner} input {edge_name}: {error:+.2f}% "
                             f"(worst stage {stage}, {difference * 1e12:+.1f} ps): {describe(result.path)}")
    return lines


def kit_misses(results, corner, limit=GATE_PCT):
    """Every path edge that the shipped Liberty times beyond the limit, with the stage that differs most
    from ngspice, and that stage's cell delay and output slew from ngspice, the shipped and our own tables."""
    found = []
    for result in results:
        for edge_name, edge in result.edges.items():
            error = edge.error_pct(KIT)
            if abs(error) <= limit:
                continue
            number, instance, difference = edge.worst_stage(KIT)
            stage = result.path.stages[number]
            (spice_delay, kit_delay), (spice_slew, kit_slew) = edge.cell_delay(KIT, number)
            own_delay = own_slew = None
            if OWN in edge.stages:
                (_, own_delay), (_, own_slew) = edge.cell_delay(OWN, number)
            found.append({"path": result.path.name, "corner": corner, "edge": edge_name,
                          "error_pct": round(error, 3), "own_error_pct": _rounded(edge.error_pct(OWN)),
                          "stages": describe(result.path), "worst_stage": instance, "cell": stage.cell,
                          "pin": stage.pin, "stage_ps": round(difference * 1e12, 2),
                          "ngspice_ps": round(spice_delay * 1e12, 2), "kit_ps": round(kit_delay * 1e12, 2),
                          "own_ps": _rounded(own_delay, 1e12),
                          "ngspice_slew_ps": round(spice_slew * 1e12, 2), "kit_slew_ps": round(kit_slew * 1e12, 2),
                          "own_slew_ps": _rounded(own_slew, 1e12)})
    return found


def kit_slew_misses(results, corner, pins, limit=GATE_PCT):
    """Every cell output of pins[path name] whose slew from the shipped Liberty lies beyond the limit of
    ngspice's."""
    found = []
    for result in results:
        for edge_name, edge in result.edges.items():
            for number, stage in enumerate(result.path.stages):
                pin = f"{stage.instance}/{stage.output}"
                if pin not in pins.get(result.path.name, ()):
                    continue
                _, (spice_slew, kit_slew) = edge.cell_delay(KIT, number)
                error = 100.0 * (kit_slew - spice_slew) / spice_slew
                if abs(error) <= limit:
                    continue
                own_slew = edge.cell_delay(OWN, number)[1][1] if OWN in edge.stages else None
                found.append({"path": result.path.name, "pin": pin, "corner": corner, "edge": edge_name,
                              "cell": stage.cell, "related_pin": stage.pin, "error_pct": round(error, 3),
                              "ngspice_slew_ps": round(spice_slew * 1e12, 2),
                              "kit_slew_ps": round(kit_slew * 1e12, 2), "own_slew_ps": _rounded(own_slew, 1e12)})
    return found


def _rounded(value, scale=1.0):
    return None if value is None else round(value * scale, 3 if scale == 1.0 else 2)


def describe_kit_miss(miss):
    own = "not timed" if miss["own_error_pct"] is None else f"{miss['own_error_pct']:+.2f}%"
    stage = (f"{miss['worst_stage']} {miss['cell'].removeprefix('sg13g2_')} {miss['pin']}: ngspice "
             f"{miss['ngspice_ps']:.1f} ps, shipped {miss['kit_ps']:.1f} ps")
    if miss["own_ps"] is not None:
        stage += f", own {miss['own_ps']:.1f} ps"
    return (f"{miss['path']} {miss['corner']} input {miss['edge']}: shipped {miss['error_pct']:+.2f}%, "
            f"own {own}; worst stage {stage}")


COLUMNS = ["path", "corner", "edge", "stages", "ngspice_ps", "sta_ps", "error_pct", "kit_sta_ps", "kit_error_pct",
           "case_only_error_pct", "two_pole_error_pct", "arnoldi_error_pct", "sdf_error_pct", "d2m_error_pct",
           "pi_error_pct", "prima_error_pct", "worst_stage", "worst_stage_ps", "kit_worst_stage", "kit_worst_stage_ps",
           "own_liberty_reason"]


def rows(results, corner):
    """correlation.csv; the own-Liberty columns are empty where that run did not time the path."""
    table = []
    for result in results:
        for edge_name, edge in result.edges.items():
            def pct(name):
                value = edge.error_pct(name)
                return "" if value is None else f"{value:.3f}"

            def stage(name):
                if name not in edge.stages:
                    return "", ""
                _, where, difference = edge.worst_stage(name)
                return where, f"{difference * 1e12:+.2f}"

            own = edge.sta.get(OWN)
            table.append({"path": result.path.name, "corner": corner, "edge": edge_name,
                          "stages": describe(result.path), "ngspice_ps": f"{edge.ngspice * 1e12:.2f}",
                          "sta_ps": "" if own is None else f"{own * 1e12:.2f}", "error_pct": pct(OWN),
                          "kit_sta_ps": f"{edge.sta[KIT] * 1e12:.2f}", "kit_error_pct": pct(KIT),
                          "case_only_error_pct": pct(timing.CASE_ONLY),
                          "two_pole_error_pct": pct("dmp_ceff_two_pole"), "arnoldi_error_pct": pct("arnoldi"),
                          "sdf_error_pct": pct(SDF), "d2m_error_pct": pct(D2M), "pi_error_pct": pct(PI),
                          "prima_error_pct": pct(PRIMA),
                          **dict(zip(("worst_stage", "worst_stage_ps"), stage(OWN))),
                          **dict(zip(("kit_worst_stage", "kit_worst_stage_ps"), stage(KIT))),
                          "own_liberty_reason": result.own_reason})
    return table


def write_tables(folder, corner, results):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "correlation.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows(results, corner))
    stages = {result.path.name: {edge_name: {run: [{"pin": pin, "ngspice_ps": a * 1e12, "sta_ps": b * 1e12,
                                                    "ngspice_slew_ps": c * 1e12, "sta_slew_ps": d * 1e12}
                                                   for pin, a, b, c, d in table]
                                             for run, table in edge.stages.items()}
                                 for edge_name, edge in result.edges.items()}
              for result in results}
    (folder / "stages.json").write_text(json.dumps(stages, indent=1))
    # A wires.csv of an earlier build held the path set's rows alone, and is dropped so that it is not read.
    (folder / "wires.csv").unlink(missing_ok=True)
    playback.write(folder / "pi_playback.csv", [row for result in results for row in result.playback])


def write_estimates(folder, results, sweep_rows):
    """wire_estimate.csv: every sink of the path set's nets and of the length sweep."""
    folder.mkdir(parents=True, exist_ok=True)
    estimate.write(folder / ESTIMATES_FILE, [row for result in results for row in result.wires] + list(sweep_rows))
