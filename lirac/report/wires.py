"""The wire check in the report: its figures, the t50 / Elmore histogram, the histogram of D2M's and
Elmore's errors against the exact t50, and the counterexamples."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from lirac.report.summary import _count
from lirac.report.tables import ReportError, _number, _read_csv
from lirac.wire.check import COLUMNS, D2M_PCT, GATE_PCT, NEARER_PCT

FIGURES = ("elmore_moment_error_pct", "t50_over_elmore_count", "worst", "t50_over_elmore_least",
           "t50_over_elmore_most", "d2m_error_pct", "d2m_worst", "d2m_nearer_pct", "d2m_over_bound_count")


@dataclass
class Sink:
    kind: str
    tree: str
    sink: str
    estimate: str
    error_pct: float
    ratio: float
    elmore_t50_error_pct: float  # Elmore against the exact t50
    d2m_error_pct: float  # D2M against the exact t50


@dataclass
class WireCheck:
    run_id: str
    figures: dict
    counterexamples: list
    misses: list
    sinks: list
    d2m_over_bound: list

    @property
    def ratios(self):
        return [sink.ratio for sink in self.sinks if sink.estimate == "elmore"]


def read_wires(folder):
    """run.json and sinks.csv of `lirac wires`; a missing file, key or column fails."""
    folder = Path(folder)
    run, table = folder / "run.json", folder / "sinks.csv"
    for path in (run, table):
        if not path.is_file():
            raise ReportError(f"{path} does not exist; run lirac wires first")
    try:
        report = json.loads(run.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{run} cannot be read: {error}") from error
    if not isinstance(report, dict):
        raise ReportError(f"{run} is not a table")
    for key in ("run_id", "figures", "counterexamples", "misses", "d2m_over_bound"):
        if key not in report:
            raise ReportError(f"{run} has no {key}")
    missing = [key for key in FIGURES if key not in report["figures"]]
    if missing:
        raise ReportError(f"{run} has no figure {missing[0]}")

    sinks = []
    for where, row in _read_csv(table, COLUMNS):
        elmore, t50 = (_number(row[column], where, column) for column in ("elmore_ps", "t50_ps"))
        if not t50 > 0:
            raise ReportError(f"{where}: t50_ps is {row['t50_ps']}; a sink's t50 must be above zero")
        sinks.append(Sink(row["kind"], row["tree"], row["sink"], row["estimate"],
                          _number(row["error_pct"], where, "error_pct"),
                          _number(row["t50_over_elmore"], where, "t50_over_elmore"), 100.0 * (elmore - t50) / t50,
                          _number(row["d2m_error_pct"], where, "d2m_error_pct")))
    return WireCheck(report["run_id"], report["figures"], report["counterexamples"], report["misses"], sinks,
                     report["d2m_over_bound"])


def summary_lines(check, image, error_image):
    found = check.figures
    trees = len({sink.tree for sink in check.sinks if sink.kind == "tree"})
    ladders = len({sink.tree for sink in check.sinks if sink.kind == "ladder"})
    lines = ["## Wire check", "",
             f"From `lirac wires`, run {check.run_id}: {_count(trees, 'tree')} and {_count(ladders, 'ladder')}, "
             f"{_count(len(check.ratios), 'sink')}. The first moment is ngspice's integral of v(root) − v(sink).",
             "",
             "| Figure | Value | Limit |", "|---|---|---|",
             f"| elmore_moment_error_pct | {found['elmore_moment_error_pct']:+.4f}% | {GATE_PCT:g}% |",
             f"| t50_over_elmore_count | {found['t50_over_elmore_count']} | 0 |",
             f"| d2m_over_bound_count | {found['d2m_over_bound_count']} | 0 |",
             f"| d2m_error_pct (stretch) | {found['d2m_error_pct']:+.4f}% | {D2M_PCT:g}% |",
             f"| d2m_nearer_pct (stretch) | {found['d2m_nearer_pct']:.2f}% | at least {NEARER_PCT:g}% |", "",
             f"Worst item: {found['worst']}.", "",
             f"The exact t50 over Elmore runs from {found['t50_over_elmore_least']:.4f} to "
             f"{found['t50_over_elmore_most']:.4f} over the sinks.", "",
             f"![t50 over Elmore]({image})", "",
             f"D2M, ln 2 m1² / √m2 from the first two moments, lies up to {found['d2m_error_pct']:+.2f}% from the "
             f"exact t50, and is nearer it than Elmore at {found['d2m_nearer_pct']:.2f}% of the sinks. Its worst "
             f"sink: {found['d2m_worst']}. No sink's D2M may exceed √2 ln 2 = 0.980 of its Elmore delay.", "",
             f"![D2M and Elmore against the exact t50]({error_image})", ""]
    if check.d2m_over_bound:
        lines += ["Sinks whose D2M exceeds 0.980 Elmore:", ""] + [f"- {line}" for line in check.d2m_over_bound] + [""]
    if check.counterexamples:
        lines += ["Sinks whose exact t50 exceeds Elmore:", ""] + [f"- {line}" for line in check.counterexamples]
    else:
        lines.append("No sink has an exact t50 above its Elmore delay.")
    lines.append("")
    if check.misses:
        lines += [f"Items past {GATE_PCT:g}%:", ""] + [f"- {line}" for line in check.misses] + [""]
    return lines


def plot_t50_errors(path, check, run_id):
    """One histogram of D2M's and Elmore's errors against the exact t50 over the sinks."""
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    from lirac.report.plots import _save

    sinks = [sink for sink in check.sinks if sink.estimate == "elmore"]
    d2m = [sink.d2m_error_pct for sink in sinks]
    elmore = [sink.elmore_t50_error_pct for sink in sinks]
    low, high = min(d2m + elmore + [0.0]), max(d2m + elmore + [0.0])
    figure = Figure(figsize=(7.5, 3.4), layout="constrained")
    axis = figure.subplots()
    axis.hist([d2m, elmore], bins=40, range=(low, high), label=["D2M", "Elmore"], color=["tab:green", "tab:blue"])
    axis.axvline(0.0, color="tab:gray", linestyle=":", linewidth=1)
    axis.set_xlabel("(estimate − exact t50) / exact t50 at each sink (%)")
    axis.set_ylabel(f"sinks ({len(sinks)})")
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.legend()
    _save(figure, path, "D2M and Elmore against the exact t50 over the wire check's trees and ladders", run_id)


def plot_ratios(path, check, run_id):
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    from lirac.report.plots import _save

    ratios = check.ratios
    figure = Figure(figsize=(7.5, 3.4), layout="constrained")
    axis = figure.subplots()
    axis.hist(ratios, bins=40, range=(0.0, max(1.05, max(ratios) * 1.02)), color="tab:blue")
    axis.axvline(1.0, color="tab:red", linestyle="--", linewidth=1)
    axis.axvline(math.log(2), color="tab:gray", linestyle=":", linewidth=1)
    axis.set_xlabel("exact t50 / Elmore delay at each sink (one RC: ln 2, dotted; bound 1, dashed)")
    axis.set_ylabel(f"sinks ({len(ratios)})")
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    _save(figure, path, "t50 over Elmore over the wire check's trees and ladders", run_id)
