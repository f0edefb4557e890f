"""The Markdown text of summary.md."""

import statistics

from lirac.paths.figures import GATE_PCT
from lirac.report.tables import D2M, GATED, KIT, PI, PRIMA, REFERENCE_PCT, RUNS, SDF

WORST_ARCS = 10

SETTINGS = {
    GATED: "our own characterised Liberty of the corner, SPEF, case analysis, arcs disabled by constants switched "
           "off, dmp_ceff_elmore",
    KIT: "as gated, with the kit's shipped Liberty in place of our own (reported, each miss on signoff/pending)",
    "case_only_error_pct": "shipped Liberty, SPEF, case analysis alone",
    "two_pole_error_pct": "as the shipped Liberty run, with the dmp_ceff_two_pole delay calculator",
    "arnoldi_error_pct": "as the shipped Liberty run, with the arnoldi delay calculator",
    SDF: "as the shipped Liberty run, with our Elmore wire delays read from SDF (reported, not gated)",
    D2M: "as the shipped Liberty run, with our D2M wire delays read from SDF (reported, not gated)",
    PI: "as gated, with the reduced SPEF of our pi models and Elmore delays in place of the detailed one, set again "
        "for both edges by set_pi_model and set_elmore (gated at 10% as well)",
    PRIMA: "as gated, with our own Liberty's CCS current tables and OpenSTA's prima calculator, checked to have "
           "timed every stage itself (gated at 10% as well)",
}
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
STAGE_HEADER = ["Stage", "Cell ngspice (ps)", "Cell shipped (ps)", "Cell own (ps)", "Wire ngspice (ps)",
                "Wire shipped (ps)", "Wire own (ps)", "Slew ngspice (ps)", "Slew shipped (ps)", "Slew own (ps)"]


def _cell(value):
    return str(value).replace("|", "\\|")


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(_cell(value) for value in row) + " |" for row in rows]
    return lines


def _signed(value):
    return f"{value:+.2f}"


def _own(value):
    return "not timed" if value is None else _signed(value)


def _count(number, word, plural=None):
    return f"{number} {word if number == 1 else plural or word + 's'}"


def _series(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def _verb(number, singular, plural):
    return singular if number == 1 else plural


# path correlation

def worst_edge(edges, column=GATED):
    """The path edge whose error in column is largest in magnitude; None when the run timed none."""
    timed = [edge for edge in edges if edge.errors[column] is not None]
    return max(timed, key=lambda edge: abs(edge.errors[column]), default=None)


def run_rows(edges):
    rows = []
    for column, label in RUNS.items():
        errors = [edge.errors[column] for edge in edges if edge.errors[column] is not None]
        if not errors:
            rows.append([label, "none", "not timed", "", "", "", ""])
            continue
        where = worst_edge(edges, column)
        rows.append([label, len(errors), _signed(where.errors[column]), f"{where.path} {where.edge}",
                     _signed(statistics.median(errors)),
                     f"{statistics.median(abs(error) for error in errors):.2f}",
                     sum(abs(error) > GATE_PCT for error in errors)])
    return rows


def misses(edges, column=GATED):
    return [edge for edge in edges if edge.errors[column] is not None and abs(edge.errors[column]) > GATE_PCT]


def untimed(edges):
    """(path, reason) of every path that the own-Liberty run left out, once each."""
    found = {}
    for edge in edges:
        if edge.errors[GATED] is None:
            found.setdefault((edge.path, edge.own_reason), None)
    return list(found)


def path_section(corner, edges, image):
    paths = len({edge.path for edge in edges})
    lines = [f"### Corner {corner}", "",
             f"{_count(len(edges), 'path edge')} of {_count(paths, 'path')} {_verb(len(edges), 'was', 'were')} timed by "
             "OpenSTA and simulated by ngspice.", ""]
    lines += _table(["Run", "Edges", "Worst (%)", "Worst path", "Median (%)", "Median magnitude (%)",
                     f"Beyond {GATE_PCT:g}%"], run_rows(edges))
    lines += ["", f"![Path delay error at {corner}]({image})", ""]

    missed = misses(edges)
    if missed:
        lines += [f"{_count(len(missed), 'path edge')} of the gated run {_verb(len(missed), 'misses', 'miss')} the "
                  f"{GATE_PCT:g}% gate. The worst stage is the cell, with the net after it, whose delay differs most "
                  "from ngspice.", ""]
        lines += _table(["Path", "Corner", "Edge", "Error (%)", "Worst stage", "Stage (ps)", "Stages"],
                        [[edge.path, edge.corner, edge.edge, _signed(edge.errors[GATED]), edge.worst_stage,
                          _signed(edge.worst_stage_ps), edge.stages] for edge in missed])
    else:
        lines.append(f"No path edge of the gated run misses the {GATE_PCT:g}% gate.")
    lines.append("")

    shipped = misses(edges, KIT)
    if shipped:
        lines += [f"With the kit's shipped Liberty, {_count(len(shipped), 'path edge')} "
                  f"{_verb(len(shipped), 'lies', 'lie')} beyond {GATE_PCT:g}%. These do not fail the gate, but each "
                  "path stands on signoff/pending and is taken apart stage by stage in \"The kit's shipped Liberty\" "
                  "below.", ""]
        lines += _table(["Path", "Corner", "Edge", "Shipped error (%)", "Own error (%)", "Worst stage", "Stage (ps)"],
                        [[edge.path, edge.corner, edge.edge, _signed(edge.errors[KIT]), _own(edge.errors[GATED]),
                          edge.kit_worst_stage, _signed(edge.kit_worst_stage_ps)] for edge in shipped])
    else:
        lines.append(f"No path edge lies beyond {GATE_PCT:g}% with the kit's shipped Liberty.")
    lines.append("")

    beyond = misses(edges, SDF)
    if beyond:
        lines += [f"{_count(len(beyond), 'path edge')} of the SDF run {_verb(len(beyond), 'lies', 'lie')} beyond "
                  f"{GATE_PCT:g}%. The SDF run is not gated. It reads the shipped Liberty, so its error is set beside "
                  "that run's.", ""]
        lines += _table(["Path", "Corner", "Edge", "SDF error (%)", "Shipped error (%)", "Stages"],
                        [[edge.path, edge.corner, edge.edge, _signed(edge.errors[SDF]), _signed(edge.errors[KIT]),
                          edge.stages] for edge in beyond])
    else:
        lines.append(f"No path edge of the SDF run lies beyond {GATE_PCT:g}%.")
    lines.append("")

    lines += pi_lines(edges)

    left_out = untimed(edges)
    if left_out:
        lines += [f"{_count(len(left_out), 'path')} could not be timed with our own Liberty:", ""]
        lines += _table(["Path", "Reason"], left_out)
    else:
        lines.append("Every path was timed with our own Liberty as well.")
    lines.append("")
    return lines


def pi_change(edge):
    """The pi run's delay against the detailed gated run's, in percent, from their errors against ngspice."""
    return 100.0 * ((1 + edge.errors[PI] / 100) / (1 + edge.errors[GATED] / 100) - 1)


def pi_lines(edges):
    """The pi run beside the detailed one: its worst error, its misses and its largest change."""
    timed = [edge for edge in edges if edge.errors[PI] is not None and edge.errors[GATED] is not None]
    if not timed:
        return ["No path was timed with our pi models.", ""]
    pi, detailed = worst_edge(timed, PI), worst_edge(timed, GATED)
    change = max(timed, key=lambda edge: abs(pi_change(edge)))
    lines = [f"With each net reduced to our pi model and Elmore delays, the worst path edge reads "
             f"{_signed(pi.errors[PI])}% ({pi.path} {pi.edge}), against {_signed(detailed.errors[GATED])}% "
             f"({detailed.path} {detailed.edge}) with the detailed SPEF. The largest change from the detailed run is "
             f"{_signed(pi_change(change))}% ({change.path} {change.edge}).", ""]
    missed = misses(timed, PI)
    if missed:
        lines += [f"{_count(len(missed), 'path edge')} of the pi run {_verb(len(missed), 'misses', 'miss')} the "
                  f"{GATE_PCT:g}% gate:", ""]
        lines += _table(["Path", "Edge", "Pi error (%)", "Detailed error (%)"],
                        [[edge.path, edge.edge, _signed(edge.errors[PI]), _signed(edge.errors[GATED])]
                         for edge in missed]) + [""]
    return lines


def _stage_rows(found):
    rows = []
    for number, (cell, shipped) in enumerate(zip(found.cells, found.shipped)):
        own = None if found.own is None else found.own[number]
        row = [f"{shipped.instance} {cell} {shipped.pin}"]
        for attribute in ("cell_ps", "wire_ps", "slew_ps"):
            spice, sta = getattr(shipped, attribute)
            row += [f"{spice:.2f}", f"{sta:.2f}", "not timed" if own is None else f"{getattr(own, attribute)[1]:.2f}"]
        rows.append(row)
    return rows


def _kit_edge(found):
    miss = found.miss
    edge = EDGE_WORDS.get(miss["edge"], miss["edge"])
    own = ("our own Liberty did not time the path" if miss["own_error_pct"] is None
           else f"our own Liberty {_signed(miss['own_error_pct'])}%")
    lines = [f"At {miss['corner']} with a {edge} input, the shipped Liberty is {_signed(miss['error_pct'])}% from "
             f"ngspice and {own}. Stage {miss['worst_stage']} ({miss['cell'].removeprefix('sg13g2_')} {miss['pin']}), "
             "its cell with the net after "
             f"it, is furthest from ngspice, by {_signed(miss['stage_ps'])} ps.", ""]
    return lines + _table(STAGE_HEADER, _stage_rows(found)) + [""]


def kit_section(kit):
    lines = ["## The kit's shipped Liberty", "",
             "The shipped Liberty is the one the PDK ships for each corner, and every run but the gated one reads it. "
             f"Each path on which its tables miss ngspice by more than {GATE_PCT:g}% stands on signoff/pending as a "
             "`kit:path:<path>` row until it passes, and each cell output whose slew misses stands there as a "
             "`kit:slew:<path>:<pin>` row.", ""]
    if kit.edges:
        paths = {}
        for found in kit.edges:
            paths.setdefault(found.miss["path"], []).append(found)
        lines += [f"The shipped Liberty misses on {_count(len(kit.edges), 'path edge')} of "
                  f"{_count(len(paths), 'path')}, from `run.json` of lirac paths. Each is taken apart by stage from "
                  "`stages.json` below. The cell delay runs from the input pin to the output pin, the wire delay from "
                  "the output pin to the next stage's input pin (or out), and the slew is the output pin's.", ""]
        for name, found in paths.items():
            lines += [f"### {'Case' if name in kit.cases else 'Path'} {name}", "",
                      f"The path runs through {found[0].miss['stages']}.", ""]
            for item in found:
                lines += _kit_edge(item)
    else:
        lines += [f"The shipped Liberty met {GATE_PCT:g}% on every path edge.", ""]

    slews = kit.slew_misses
    if slews:
        lines += [f"{_count(len(slews), 'cell output slew')} of the shipped Liberty "
                  f"{_verb(len(slews), 'lies', 'lie')} beyond {GATE_PCT:g}% of ngspice's:", ""]
        lines += _table(["Path", "Pin", "Cell", "From pin", "Corner", "Edge", "Error (%)", "ngspice (ps)",
                         "Shipped (ps)", "Own (ps)"],
                        [[miss["path"], miss["pin"], miss["cell"].removeprefix("sg13g2_"), miss["related_pin"],
                          miss["corner"], miss["edge"], _signed(miss["error_pct"]), f"{miss['ngspice_slew_ps']:.2f}",
                          f"{miss['kit_slew_ps']:.2f}",
                          "not timed" if miss["own_slew_ps"] is None else f"{miss['own_slew_ps']:.2f}"]
                         for miss in slews])
    else:
        lines.append(f"Every cell output slew of the shipped Liberty lies within {GATE_PCT:g}% of ngspice's.")
    return lines + [""]


def case_section(paths_folder, edges):
    lines = ["## Cases", ""]
    if not edges:
        return lines + ["The run held no hand-drawn case.", ""]
    lines += ["A case is a path drawn by hand in a case file and run at the corners it names, in "
              f"`{paths_folder}/cases/<corner>/correlation.csv`. Cases are not gated. The gated run reads our own "
              "Liberty and the others the shipped one. The gated and shipped runs work their wire delays out from "
              "the SPEF, the SDF run reads our Elmore delays and the D2M SDF run our D2M delays.", ""]
    lines += _table(["Case", "Corner", "Edge", "ngspice (ps)", "Gated error (%)", "Shipped error (%)", "SDF error (%)",
                     "D2M SDF error (%)", "Stages"],
                    [[edge.path, edge.corner, edge.edge, f"{edge.ngspice_ps:.2f}", _own(edge.errors[GATED]),
                      _signed(edge.errors[KIT]), _signed(edge.errors[SDF]), _signed(edge.errors[D2M]), edge.stages]
                     for edge in edges])
    return lines + [""]


# arcs against the kit

def _arc_rows(arcs):
    return [[arc.cell, arc.arc, arc.table, len(arc.errors), f"{arc.median_abs_pct:.2f}", _signed(arc.worst_pct)]
            for arc in arcs]


def arc_section(corner, entries, arcs, signoff, image):
    judged = [entry.error_pct for entry in entries if entry.judged]
    median = statistics.median(abs(error) for error in judged)
    lines = [f"### Corner {corner}", "",
             f"The {_count(len(judged), 'delay and slew entry', 'delay and slew entries')} of "
             f"{_count(len(arcs), 'arc table')} {_verb(len(judged), 'lies', 'lie')} "
             f"{median:.2f}% from the kit's at the median, against a bar of {REFERENCE_PCT:g}%."]
    figures = signoff["figures"][corner]
    if figures:
        lines.append("signoff's figures: " + ", ".join(f"{name} = {value:.2f}" for name, value in sorted(figures.items()))
                     + ".")
    lines.append("")
    lines += _table(["signoff item", "Status", "Text"], signoff["items"][corner])
    lines.append("")

    constraints = [entry.error_pct for entry in entries if not entry.judged]
    if constraints:
        lines += [f"The {_count(len(constraints), 'constraint entry', 'constraint entries')} (setup, hold and the "
                  f"like) {_verb(len(constraints), 'lies', 'lie')} "
                  f"{statistics.median(abs(error) for error in constraints):.2f}% from the kit's at the median. They are "
                  "not judged, because characterisers define constraints differently.", ""]

    ranked = sorted(arcs, key=lambda arc: arc.median_abs_pct, reverse=True)
    lines += ["The arc tables furthest from the kit's, by the median magnitude of their entries, are:", ""]
    lines += _table(["Cell", "Arc", "Table", "Entries", "Median magnitude (%)", "Worst entry (%)"],
                    _arc_rows(ranked[:WORST_ARCS]))
    lines.append("")

    beyond = [arc for arc in ranked if arc.median_abs_pct > REFERENCE_PCT]
    if beyond:
        lines += [f"{_count(len(beyond), 'arc table')} {_verb(len(beyond), 'lies', 'lie')} beyond {REFERENCE_PCT:g}% "
                  "at the median:", ""]
        lines += _table(["Cell", "Arc", "Table", "Entries", "Median magnitude (%)", "Worst entry (%)"], _arc_rows(beyond))
    else:
        lines.append(f"No arc table lies beyond {REFERENCE_PCT:g}% at the median.")
    lines += ["", f"![Arc error against the kit at {corner}]({image})", ""]
    return lines


def text(run_id, paths_folder, signoff_folder, corners, signoff, images, cases, kit):
    lines = [f"# Correlation report, run {run_id}", "",
             f"Run `{run_id}` compares OpenSTA path delays with ngspice, and our Liberty tables with the kit's own, at "
             f"{_series(list(corners))}. Path errors are (OpenSTA - ngspice) / ngspice of the in-to-out delay of each path "
             f"edge, read from `{paths_folder}/<corner>/correlation.csv`. The gated run reads the Liberty we wrote for "
             f"the corner, and a path edge misses when its error there is beyond {GATE_PCT:g}% in magnitude. The other "
             "runs read the kit's shipped Liberty. Arc errors are (own - kit) / kit of every delay and slew entry in "
             f"`{signoff_folder}/models/reference.<corner>.csv`, and signoff's reference check holds their median "
             f"magnitude to {REFERENCE_PCT:g}% at each corner.", "",
             "The OpenSTA runs are:", ""]
    lines += _table(["Run", "Setting"], [[label, SETTINGS[column]] for column, label in RUNS.items()])
    lines += ["", "## Path correlation", ""]
    for corner, found in corners.items():
        lines += path_section(corner, found["edges"], images[corner]["paths"])
    lines += kit_section(kit)
    lines += case_section(paths_folder, cases)
    lines += ["## Arcs against the kit", "",
              f"signoff's reference check in `{signoff_folder}/report.json` ended with status {signoff['status']}.", ""]
    if signoff["general"]:
        lines += _table(["signoff item", "Status", "Text"], signoff["general"])
        lines.append("")
    for corner, found in corners.items():
        lines += arc_section(corner, found["entries"], found["arcs"], signoff, images[corner]["arcs"])
    return "\n".join(lines).rstrip() + "\n"
