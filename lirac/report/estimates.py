"""The wire-estimate report: every estimate of a net's delay beside the quantity it estimates, over the
path set's nets and the length sweep."""

import dataclasses

from lirac.paths.figures import ESTIMATES_FILE
from lirac.report.summary import _count, _table
from lirac.report.tables import ReportError, _number, corner_rows
from lirac.wire import estimate

TEXT = ("corner", "group", "path", "net", "layer", "driver_cell", "driver", "sink")
NUMBERS = tuple(item.name for item in dataclasses.fields(estimate.Row) if item.name not in TEXT)
IN_PATH = "ngspice wire delay in the path, each edge"
REFERENCES = {
    "line": "exact t50 of the bare line",
    "loaded": "exact t50 of the line into the pin",
    "line_path": IN_PATH,
    "loaded_path": IN_PATH,
    "elmore": IN_PATH,
    "d2m": IN_PATH,
    **{f"sta_{name}": "ngspice wire delay in the path, the same edge" for name in estimate.CALCULATORS},
}
ESTIMATE_NAMES = {
    "line": "0.38 r c L²",
    "loaded": "0.38 R_w C_w + 0.69 R_w C_L",
    "line_path": "0.38 r c L²",
    "loaded_path": "0.38 R_w C_w + 0.69 R_w C_L",
    "elmore": "Elmore with the pins",
    "d2m": "D2M with the pins",
    **{f"sta_{name}": f"OpenSTA {name}" for name in estimate.CALCULATORS},
}
SHORT_NAMES = {
    "line": "rcL² / line",
    "loaded": "loaded / line",
    "line_path": "rcL² / path",
    "loaded_path": "loaded / path",
    "elmore": "Elmore / path",
    "d2m": "D2M / path",
    "sta_dmp_ceff_elmore": "dmp_ceff_elmore / path",
    "sta_dmp_ceff_two_pole": "dmp_ceff_two_pole / path",
    "sta_arnoldi": "arnoldi / path",
    "sta_prima": "prima / path",
}


def read_estimates(folder, corners):
    """{corner: [estimate.Row]} from wire_estimate.csv of each corner folder of lirac paths."""
    found = {corner: [] for corner in corners}
    for corner, where, row in corner_rows(folder, corners, ESTIMATES_FILE, estimate.COLUMNS, TEXT):
        if row["group"] not in (estimate.PATHS, estimate.SWEEP):
            raise ReportError(f"{where}: group is {row['group']!r}, not {estimate.PATHS} or {estimate.SWEEP}")
        item = estimate.Row(**{column: row[column] for column in TEXT},
                            **{column: _number(row[column], where, column) for column in NUMBERS})
        try:
            unsafe = [name for name in estimate.ESTIMATES if estimate.margin(item, name).unsafe]
        except estimate.EstimateError as error:
            raise ReportError(f"{where}: {error}") from None
        if row["unsafe"].split() != unsafe:
            raise ReportError(f"{where}: unsafe reads {row['unsafe']!r} where the delays give {' '.join(unsafe)!r}")
        found[corner].append(item)
    for corner, rows in found.items():
        for group in (estimate.PATHS, estimate.SWEEP):
            if not any(row.group == group for row in rows):
                raise ReportError(f"{folder}/{corner}/{ESTIMATES_FILE} holds no row of the {group}")
    return found


def write(path, corners):
    """wire_estimate.csv of the report: every corner's rows in one table."""
    estimate.write(path, [row for rows in corners.values() for row in rows])


def _where(row):
    return f"{row.path} {row.net} {row.sink}"


def _shortest(row, name):
    if row is None:
        return "none"
    found = estimate.margin(row, name)
    return f"{row.length_um:g} µm, {row.driver_cell.removeprefix('sg13g2_')} ({found.pct:+.2f}%, {found.ps:+.3f} ps)"


def _least_table(rows):
    table = []
    for name in estimate.ESTIMATES:
        margins = [(estimate.margin(row, name), row) for row in rows]
        least, row = min(margins, key=lambda item: item[0].pct)
        unsafe = sum(found.unsafe for found, _ in margins)
        table.append([ESTIMATE_NAMES[name], REFERENCES[name], unsafe, f"{least.pct:+.2f}", f"{least.ps:+.3f}",
                      f"{_where(row)}, {row.layer} {row.length_um:g} µm"])
    return _table(["Estimate", "Against", "Unsafe rows", "Least margin (%)", "Its margin (ps)", "At"], table)


def sweep_lines(corner, rows, image):
    sweep = sorted((row for row in rows if row.group == estimate.SWEEP),
                   key=lambda row: (row.layer, row.driver_cell, row.length_um))
    lines = [f"#### The length sweep at {corner}", "",
             f"{_count(len(sweep), 'point')}: the margin of each estimate over its reference in %, the least over "
             "the edges; below zero is unsafe.", ""]
    lines += _table(["Layer", "Driver", "Length (µm)", "ngspice rise (ps)", "ngspice fall (ps)"]
                    + [SHORT_NAMES[name] for name in estimate.ESTIMATES],
                    [[row.layer, row.driver_cell.removeprefix("sg13g2_"), f"{row.length_um:g}",
                      f"{row.ngspice_rise_ps:.4g}", f"{row.ngspice_fall_ps:.4g}"]
                     + [f"{estimate.margin(row, name).pct:+.2f}" for name in estimate.ESTIMATES] for row in sweep])
    lines += ["", f"The shortest length at which each estimate fell below its reference in the sweep at {corner}, "
              "by layer, with the driver and the margin there; none where it never did:", ""]
    shortest = estimate.shortest_unsafe(sweep)
    lines += _table(["Layer"] + [SHORT_NAMES[name] for name in estimate.ESTIMATES],
                    [[layer] + [_shortest(found[name], name) for name in estimate.ESTIMATES]
                     for layer, found in sorted(shortest.items())])
    worst = estimate.wire_error_pct(sweep)
    lines += ["", f"`sta_wire_error_pct` at {corner}: {worst[0]:+.2f}% ({worst[1].path} {worst[2]}, "
              f"{getattr(worst[1], f'sta_dmp_ceff_elmore_{worst[2]}_ps'):.4g} ps against "
              f"{getattr(worst[1], f'ngspice_{worst[2]}_ps'):.4g} ps)."]
    return lines + ["", f"![Wire estimates over their references at {corner}]({image})", ""]


def corner_lines(corner, rows, image):
    paths = [row for row in rows if row.group == estimate.PATHS]
    lines = [f"### Corner {corner}", "", "#### The path set", "",
             f"{_count(len(paths), 'sink')} on {_count(len({(row.path, row.net) for row in paths}), 'net')}, "
             f"from {min(row.length_um for row in paths):.1f} to {max(row.length_um for row in paths):.1f} µm "
             "from the driver.", ""]
    lines += _least_table(paths)
    return lines + [""] + sweep_lines(corner, rows, image)


def summary_lines(paths_folder, corners, images):
    lines = ["## Wire estimates", "",
             f"Every sink of every path net and the length sweep, from `{paths_folder}/<corner>/{ESTIMATES_FILE}` "
             f"of the same `lirac paths` run, and in `{ESTIMATES_FILE}` here. Each estimate stands beside the "
             "quantity it estimates, and a row is unsafe for an estimate that falls below its reference. The line "
             "references are the exact t50 of a uniform line of the driver-to-sink length, solved as at least "
             f"{estimate.LINE_SECTIONS} pi sections. The in-path reference is ngspice's delay from the driver pin's "
             "crossing to the sink pin's, on the SPEF's own R and C. OpenSTA's wire delays are from the run with "
             "Lirac's own Liberty and the SPEF, read with report_edges to seven digits. The margin is "
             "(estimate − reference) / reference, the least over the edges. The sweep drives one sink over a "
             "single ladder on each layer, at lengths spaced evenly in log up to the longest that is legal at ss.",
             ""]
    for corner, rows in corners.items():
        lines += corner_lines(corner, rows, images[corner])
    return lines


def plot(path, corner, rows, run_id):
    """Each estimate over its reference against length, one panel a layer, from the sweep's rows."""
    from matplotlib.figure import Figure

    from lirac.report.plots import _save

    sweep = [row for row in rows if row.group == estimate.SWEEP]
    layers = sorted({row.layer for row in sweep})
    figure = Figure(figsize=(12, 3.4 * ((len(layers) + 1) // 2) + 1.2), layout="constrained")
    axes = figure.subplots((len(layers) + 1) // 2, 2, sharex=True, squeeze=False).flatten()
    styles = {driver: style for driver, style in zip(sorted({row.driver_cell for row in sweep}), ("-", "--", ":"))}
    colours = {name: f"C{k}" for k, name in enumerate(estimate.ESTIMATES)}
    for axis, layer in zip(axes, layers):
        for driver, style in styles.items():
            chosen = sorted((row for row in sweep if row.layer == layer and row.driver_cell == driver),
                            key=lambda row: row.length_um)
            for name in estimate.ESTIMATES:
                ratios = [1.0 + estimate.margin(row, name).pct / 100.0 for row in chosen]
                axis.plot([row.length_um for row in chosen], ratios, style, marker="o", markersize=3,
                          color=colours[name], label=f"{SHORT_NAMES[name]}, {driver.removeprefix('sg13g2_')}")
        axis.axhspan(0.0, 1.0, color="tab:red", alpha=0.08, linewidth=0)
        axis.axhline(1.0, color="tab:red", linewidth=0.8)
        axis.set_xscale("log")
        axis.set_ylim(0.0, 1.45)
        axis.set_title(f"{layer}: estimate / reference (shaded: unsafe)", fontsize=9, loc="left")
        axis.set_xlabel("driver-to-sink length (µm)")
        axis.xaxis.set_tick_params(labelbottom=True)
    for axis in axes[len(layers):]:
        axis.set_visible(False)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="outside lower center", ncol=3, fontsize=7)
    _save(figure, path, f"Wire estimates of the length sweep at {corner}", run_id)

