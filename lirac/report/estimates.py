"""The wire-estimate report: every estimate of a path net's delay beside the quantity it estimates."""

import dataclasses

from lirac.report.summary import _count, _table
from lirac.report.tables import ReportError, _number, corner_rows
from lirac.wire import estimate

TEXT = ("corner", "path", "net", "layer", "driver", "sink")
NUMBERS = tuple(item.name for item in dataclasses.fields(estimate.Row) if item.name not in TEXT)
REFERENCES = {
    "line": "exact t50 of the bare line",
    "loaded": "exact t50 of the line into the pin",
    "elmore": "ngspice wire delay in the path, each edge",
    "d2m": "ngspice wire delay in the path, each edge",
    "sta": "ngspice wire delay in the path, the same edge",
}
PLOT_TITLES = {
    "line": "0.38 r c L², against the bare line",
    "loaded": "0.38 R_w C_w + 0.69 R_w C_L, against the line into the pin",
    "elmore": "Elmore with the pins, against ngspice in the path",
    "d2m": "D2M with the pins, against ngspice in the path",
    "sta": "OpenSTA from the SPEF, against ngspice in the path",
}
ESTIMATE_NAMES = {
    "line": "0.38 r c L²",
    "loaded": "0.38 R_w C_w + 0.69 R_w C_L",
    "elmore": "Elmore with the pins",
    "d2m": "D2M with the pins",
    "sta": "OpenSTA from the SPEF",
}


def read_estimates(folder, corners):
    """{corner: [estimate.Row]} from wires.csv of each corner folder of lirac paths."""
    found = {corner: [] for corner in corners}
    for corner, where, row in corner_rows(folder, corners, "wires.csv", estimate.COLUMNS, TEXT):
        item = estimate.Row(**{column: row[column] for column in TEXT},
                            **{column: _number(row[column], where, column) for column in NUMBERS})
        try:
            unsafe = [name for name in estimate.ESTIMATES if estimate.margin(item, name).unsafe]
        except estimate.EstimateError as error:
            raise ReportError(f"{where}: {error}") from None
        if row["unsafe"].split() != unsafe:
            raise ReportError(f"{where}: unsafe reads {row['unsafe']!r} where the delays give {' '.join(unsafe)!r}")
        found[corner].append(item)
    return found


def _where(row):
    return f"{row.path} {row.net} {row.sink}"


def _shortest(row, name):
    if row is None:
        return "none"
    found = estimate.margin(row, name)
    return f"{row.length_um:.1f} µm ({found.pct:+.2f}%, {found.ps:+.3f} ps)"


def corner_lines(corner, rows, image):
    lines = [f"### Corner {corner}", "",
             f"{_count(len(rows), 'sink')} on {_count(len({(row.path, row.net) for row in rows}), 'net')}, "
             f"from {min(row.length_um for row in rows):.1f} to {max(row.length_um for row in rows):.1f} µm "
             "from the driver.", ""]
    table = []
    for name in estimate.ESTIMATES:
        margins = [(estimate.margin(row, name), row) for row in rows]
        least, row = min(margins, key=lambda item: item[0].pct)
        unsafe = sum(found.unsafe for found, _ in margins)
        table.append([ESTIMATE_NAMES[name], REFERENCES[name], unsafe, f"{least.pct:+.2f}", f"{least.ps:+.3f}",
                      f"{_where(row)}, {row.layer} {row.length_um:.1f} µm"])
    lines += _table(["Estimate", "Against", "Unsafe rows", "Least margin (%)", "Its margin (ps)", "At"], table)
    lines += ["", "The shortest driver-to-sink length at which each estimate fell below its reference, by layer:", ""]
    shortest = estimate.shortest_unsafe(rows)
    lines += _table(["Layer", "Rows"] + [ESTIMATE_NAMES[name] for name in estimate.ESTIMATES],
                    [[layer, sum(row.layer == layer for row in rows)]
                     + [_shortest(found[name], name) for name in estimate.ESTIMATES]
                     for layer, found in sorted(shortest.items())])
    return lines + ["", f"![Wire estimates against their references at {corner}]({image})", ""]


def summary_lines(paths_folder, corners, images):
    lines = ["## Wire estimates", "",
             f"Every sink of every path net, from `{paths_folder}/<corner>/wires.csv` of the same `lirac paths` run. "
             "Each estimate stands beside the quantity it estimates, and a row is unsafe for an estimate that falls "
             "below its reference. The line references are the exact t50 of a uniform line of the driver-to-sink "
             f"length, solved as at least {estimate.LINE_SECTIONS} pi sections. The in-path reference is ngspice's delay "
             "from the driver pin's crossing to the sink pin's, on the SPEF's own R and C. The margin is "
             "(estimate − reference) / reference, the least over the edges.", ""]
    for corner, rows in corners.items():
        lines += corner_lines(corner, rows, images[corner])
    return lines


def plot(path, corner, rows, run_id):
    from matplotlib.figure import Figure

    from lirac.report.plots import _save

    figure = Figure(figsize=(11, 9.2), layout="constrained")
    axes = figure.subplots(3, 2, sharex=True).flatten()
    layers = sorted({row.layer for row in rows})
    for axis, name in zip(axes, estimate.ESTIMATES):
        for layer in layers:
            chosen = [row for row in rows if row.layer == layer]
            axis.scatter([row.length_um for row in chosen], [estimate.margin(row, name).pct for row in chosen],
                         s=9, label=layer)
        axis.axhline(0.0, color="tab:red", linestyle="--", linewidth=1)
        axis.set_xscale("log")
        axis.set_title(PLOT_TITLES[name], fontsize=9, loc="left")
        axis.set_ylabel("margin (%)")
    axes[0].legend(fontsize=8)
    axes[-1].set_visible(False)
    for axis in axes[3:5]:
        axis.set_xlabel("driver-to-sink length (µm)")
        axis.xaxis.set_tick_params(labelbottom=True)
    _save(figure, path, f"Wire estimates at {corner}, unsafe below the dashed line", run_id)
