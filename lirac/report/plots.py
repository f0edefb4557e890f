"""Histograms of the report, drawn off screen with Agg."""

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from lirac.paths.figures import GATE_PCT
from lirac.report.tables import REFERENCE_PCT, RUNS


def _bins(values, bound, count=40):
    """Edges over the values and the bound on both sides, so the bound lines always show."""
    low = min(min(values, default=0.0), -bound)
    high = max(max(values, default=0.0), bound)
    margin = 0.05 * (high - low)
    return np.linspace(low - margin, high + margin, count + 1)


def _save(figure, path, title, run_id):
    figure.suptitle(f"{title}\nrun {run_id}", fontsize=10)
    FigureCanvasAgg(figure)
    figure.savefig(path, dpi=110, metadata={"Title": f"{title}, run {run_id}"})


def path_errors(path, corner, edges, run_id):
    columns = list(RUNS)
    values = {column: [edge.errors[column] for edge in edges if edge.errors[column] is not None] for column in columns}
    bins = _bins([value for found in values.values() for value in found], GATE_PCT)

    figure = Figure(figsize=(7.5, 1.7 * len(columns) + 1.2), layout="constrained")
    axes = figure.subplots(len(columns), 1, sharex=True)
    for axis, column in zip(axes, columns):
        found = values[column]
        axis.hist(found, bins=bins, color="tab:blue")
        for bound in (-GATE_PCT, GATE_PCT):
            axis.axvline(bound, color="tab:red", linestyle="--", linewidth=1)
        axis.set_ylabel("edges")
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.set_title(f"{RUNS[column]} ({len(found)} path edges)", fontsize=9, loc="left")
        if not found:
            axis.text(0.5, 0.5, "no path timed", transform=axis.transAxes, ha="center", va="center")
    axes[-1].set_xlabel("path delay error, (OpenSTA - ngspice) / ngspice (%)")
    _save(figure, path, f"Path delay error against ngspice at {corner}, gate {GATE_PCT:g}% dashed", run_id)


def arc_errors(path, corner, entries, arcs, run_id):
    delays = [entry.error_pct for entry in entries if entry.judged and entry.table.startswith("cell_")]
    slews = [entry.error_pct for entry in entries if entry.judged and not entry.table.startswith("cell_")]
    medians = [arc.median_abs_pct for arc in arcs]

    figure = Figure(figsize=(11, 4.2), layout="constrained")
    left, right = figure.subplots(1, 2)
    left.hist([delays, slews], bins=_bins(delays + slews, 1.0), stacked=True, color=["tab:blue", "tab:orange"],
              label=[f"delay ({len(delays)})", f"slew ({len(slews)})"])
    left.set_title("every delay and slew entry", fontsize=9, loc="left")
    left.set_xlabel("entry error, (own - kit) / kit (%)")
    left.set_ylabel("table entries")
    left.yaxis.set_major_locator(MaxNLocator(integer=True))
    left.legend(fontsize=8)

    top = max(max(medians), REFERENCE_PCT) * 1.05
    right.hist(medians, bins=np.linspace(0.0, top, 41), color="tab:green")
    right.axvline(REFERENCE_PCT, color="tab:red", linestyle="--", linewidth=1)
    right.set_title(f"median of each arc table, bar {REFERENCE_PCT:g}% dashed", fontsize=9, loc="left")
    right.set_xlabel("median error magnitude of the table's entries (%)")
    right.set_ylabel(f"arc tables ({len(arcs)})")
    right.yaxis.set_major_locator(MaxNLocator(integer=True))
    _save(figure, path, f"Delay and slew error against the kit's tables at {corner}", run_id)
